import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from voltlaunch import measure
from voltlaunch.measure import (
    _eye_width, ac_rms, align_and_compare, arrival_time, energy_per_bit,
    eye_opening, latency_ui, read_wrdata, sample_bits)

CASES = Path(__file__).parent / "cases"
UI = 400e-12
PS = 1e-12


def prbs7(count, seed=0x7F):
    state = seed
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits, dtype=np.int8)


def nrz(bits, amplitude, rise, fall, late_fall=0.0, t0=0.0):
    """Piecewise-linear NRZ with linear edges starting at each boundary.

    A falling edge that ends a run of two or more equal bits starts
    late_fall later.
    """
    level = np.where(bits == 1, amplitude, -amplitude)
    times = [t0]
    values = [level[0]]
    for n in range(1, bits.size):
        if bits[n] == bits[n - 1]:
            continue
        start = t0 + n * UI
        if bits[n] == 0 and n >= 2 and bits[n - 2] == bits[n - 1]:
            start += late_fall
        times += [start, start + (rise if bits[n] else fall)]
        values += [level[n - 1], level[n]]
    times.append(t0 + bits.size * UI)
    values.append(level[-1])
    return np.array(times), np.array(values)


def dense(times, values, per_ui=64):
    grid = np.arange(times[0], times[-1], UI / per_ui)
    grid = np.union1d(grid, times)
    return grid, np.interp(grid, times, values)


# wrdata

@pytest.fixture
def probe(tmp_path):
    shutil.copy(CASES / "wrdata_probe.cir", tmp_path)
    subprocess.run(["ngspice", "-b", "wrdata_probe.cir"], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    return tmp_path / "probe.txt"


def test_wrdata_reads_ngspice_output(probe):
    data = read_wrdata(probe, ["v(in)", "v(out)", "i(vdd)"])
    assert set(data) == {"time", "v(in)", "v(out)", "i(vdd)"}
    assert data["time"][-1] == pytest.approx(2e-9)
    assert np.all(np.diff(data["time"]) > 0)
    assert data["v(in)"].max() == pytest.approx(1.8)
    assert np.allclose(data["i(vdd)"], -2e-3)


def rewrite(path, edit):
    lines = path.read_text().splitlines()
    edit(lines)
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines.__setitem__(0, lines[0].replace("v(out)", "v(x)")), "header"),
    (lambda lines: lines.__setitem__(5, " ".join(lines[5].split()[:-1])), "columns"),
    (lambda lines: lines.__setitem__(5, lines[5].replace(lines[5].split()[2], "nan")), "NaN"),
    (lambda lines: lines.__setitem__(5, lines[5].replace(lines[5].split()[1], "1.2.3")), "unparsed"),
    (lambda lines: lines.__setitem__(6, lines[4]), "time does not increase"),
    (lambda lines: lines.__delitem__(slice(2, None)), "at least two"),
    (lambda lines: lines.__setitem__(7, ""), "blank line"),
])
def test_wrdata_rejects_garbled_files(probe, edit, message):
    rewrite(probe, edit)
    with pytest.raises(ValueError, match=message):
        read_wrdata(probe, ["v(in)", "v(out)", "i(vdd)"])


def test_wrdata_rejects_wrong_names_and_missing_file(probe, tmp_path):
    with pytest.raises(ValueError, match="header"):
        read_wrdata(probe, ["v(in)", "v(out)"])
    with pytest.raises(ValueError, match="whitespace"):
        read_wrdata(probe, ["v(in) - v(out)"])
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", ["v(in)"])


# sampling and alignment

def test_sample_bits_at_known_times():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([-1.0, 1.0, 1.0, -1.0, 1.0])
    assert list(sample_bits(t, v, 0.75, 1.0, 4)) == [1, 1, 0, 1]
    assert list(sample_bits(t, v, 0.25, 1.0, 4)) == [0, 1, 1, 0]
    assert list(sample_bits(t, v, 0.75, 1.0, 4, threshold=0.6)) == [0, 1, 0, 0]


def test_sample_bits_rejects_times_outside():
    t = np.linspace(0.0, 4.0, 9)
    with pytest.raises(ValueError, match="outside"):
        sample_bits(t, np.sin(t), 0.5, 1.0, 5)
    with pytest.raises(ValueError, match="outside"):
        sample_bits(t, np.sin(t), -0.1, 1.0, 2)
    with pytest.raises(ValueError, match="count"):
        sample_bits(t, np.sin(t), 0.5, 1.0, 0)


def test_align_finds_known_offset():
    sent = prbs7(200)
    assert align_and_compare(sent, sent[17:137], 30) == (17, 0, 120)
    assert align_and_compare(sent, sent[0:120], 30) == (0, 0, 120)


def test_align_counts_an_injected_error():
    sent = prbs7(200)
    received = sent[9:109].copy()
    received[40] ^= 1
    assert align_and_compare(sent, received, 20) == (9, 1, 100)


def test_align_never_inverts_polarity():
    sent = prbs7(200)
    offset, errors, compared = align_and_compare(sent, 1 - sent[9:109], 20)
    assert compared == 100
    assert errors >= 25


def test_align_rejects_short_or_garbled_input():
    sent = prbs7(200)
    with pytest.raises(ValueError, match="at least 32"):
        align_and_compare(sent, sent[:10], 5)
    with pytest.raises(ValueError, match="sent holds"):
        align_and_compare(sent[:110], sent[:100], 20)
    with pytest.raises(ValueError, match="other than 0 and 1"):
        align_and_compare(sent, 2 * sent[:100], 5)
    with pytest.raises(ValueError, match="constant"):
        align_and_compare(np.zeros(200, dtype=int), np.zeros(100, dtype=int), 5)


# eye

def test_eye_width_takes_the_widest_run():
    short_first = np.array([-1, 1, -1, -1, 1, 1, 1, -1], dtype=float)
    assert _eye_width(short_first) == pytest.approx(3 / 8)
    assert _eye_width(short_first[::-1]) == pytest.approx(3 / 8)
    assert _eye_width(np.array([1, 1, -1, -1, -1, -1, -1, 1], dtype=float)) == pytest.approx(3 / 8)
    assert _eye_width(np.array([3, -1, -1, -1, -1, -1, -1, -1], dtype=float)) == pytest.approx(1.5 / 8)


# Rise 100 ps and fall 60 ps, with falls that end a run 40 ps late: the eye
# closes from the early crossing at 1 / (1/100 + 1/60) = 37.5 ps to where the
# late fall meets the rise, at (1 + 40/60) / (1/100 + 1/60) = 62.5 ps.
# Swapping the edges moves the second crossing to 52.5 ps.
EYE_CASES = [
    (100 * PS, 60 * PS, 1 - 25 / 400),
    (60 * PS, 100 * PS, 1 - 15 / 400),
]


@pytest.mark.parametrize("rise, fall, width", EYE_CASES)
@pytest.mark.parametrize("skew", [-13 * PS, 0.45 * UI])
def test_eye_of_linear_edges(rise, fall, width, skew):
    bits = prbs7(140)
    t, v = dense(*nrz(bits, 0.3, rise, fall, late_fall=40 * PS))
    t_ref = skew
    eye = eye_opening(t, v, UI, t_ref, 2 * UI, 130 * UI, bits=bits)
    assert eye.height == pytest.approx(0.6, rel=1e-9)
    assert eye.width == pytest.approx(width, rel=1e-9)
    assert eye.bits == 127

    decided = eye_opening(t, v, UI, t_ref, 2 * UI, 130 * UI)
    assert decided.height == pytest.approx(0.6, rel=1e-9)
    assert decided.width == pytest.approx(width, rel=1e-9)


def test_eye_with_inverted_bits_is_closed():
    bits = prbs7(140)
    t, v = dense(*nrz(bits, 0.3, 100 * PS, 60 * PS, late_fall=40 * PS))
    eye = eye_opening(t, v, UI, 0.0, 2 * UI, 130 * UI, bits=1 - bits)
    assert eye.height < -0.5
    assert eye.width == 0.0


def test_closed_eye_of_slow_channel():
    bits = prbs7(140)
    tau = 2 * UI
    t = np.arange(0, bits.size * 64) * UI / 64
    target = np.where(bits[(t / UI).astype(int)] == 1, 0.3, -0.3)
    v = np.empty_like(t)
    v[0] = -0.3
    decay = math.exp(-(UI / 64) / tau)
    for k in range(1, t.size):
        v[k] = target[k - 1] + (v[k - 1] - target[k - 1]) * decay
    eye = eye_opening(t, v, UI, 0.0, 10 * UI, 135 * UI, bits=bits)
    assert eye.height < 0
    assert eye.width == 0.0


def test_eye_on_uneven_grid_matches_uniform():
    bits = prbs7(140)
    knots = nrz(bits, 0.3, 100 * PS, 60 * PS, late_fall=40 * PS)
    rng = np.random.default_rng(7)
    uneven = np.union1d(knots[0], rng.uniform(knots[0][0], knots[0][-1], 20000))
    v = np.interp(uneven, *knots)
    eye = eye_opening(uneven, v, UI, -13 * PS, 2 * UI, 130 * UI, bits=bits)
    assert eye.height == pytest.approx(0.6, rel=1e-9)
    assert eye.width == pytest.approx(EYE_CASES[0][2], rel=1e-9)


def test_eye_rejects_bad_input():
    bits = prbs7(40)
    t, v = dense(*nrz(bits, 0.3, 100 * PS, 60 * PS))
    with pytest.raises(ValueError, match="outside"):
        eye_opening(t, v, UI, 0.0, 2 * UI, 50 * UI, bits=bits)
    with pytest.raises(ValueError, match="needs bits"):
        eye_opening(t, v, UI, 0.0, 2 * UI, 30 * UI, bits=bits[:20])
    with pytest.raises(ValueError, match="no whole UI"):
        eye_opening(t, v, UI, 0.0, 2.2 * UI, 2.9 * UI, bits=bits)
    v[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        eye_opening(t, v, UI, 0.0, 2 * UI, 30 * UI, bits=bits)


# crossings, noise, energy, latency

def test_arrival_time_interpolates_and_picks_direction():
    t = np.array([0.0, 1.0, 2.0, 4.0, 5.0])
    v = np.array([-1.0, 1.0, 1.0, -3.0, -3.0])
    assert arrival_time(t, v, 0.0) == pytest.approx(0.5)
    assert arrival_time(t, v, 0.7) == pytest.approx(2.5)
    assert arrival_time(t, v, 0.0, rising=False) == pytest.approx(2.5)
    assert arrival_time(t, v, 0.0, level=-2.0, rising=False) == pytest.approx(3.5)
    with pytest.raises(ValueError, match="no rising crossing"):
        arrival_time(t, v, 0.7, rising=True)
    with pytest.raises(ValueError, match="outside"):
        arrival_time(t, v, 6.0)


def uneven_sine(amplitude, offset):
    # four times denser on the positive half cycles
    rng = np.random.default_rng(3)
    t = np.sort(rng.uniform(0, 5e-9, 20000))
    t = t[(np.sin(2 * np.pi * 1e9 * t) > 0) | (rng.uniform(size=t.size) < 0.25)]
    return t, offset + amplitude * np.sin(2 * np.pi * 1e9 * t)


def test_ac_rms_of_sine_on_uneven_grid():
    t, v = uneven_sine(0.02, 0.9)
    assert ac_rms(t, v, 0.5e-9, 4.5e-9) == pytest.approx(0.02 / math.sqrt(2), rel=1e-3)


def test_ac_rms_of_dc_is_zero():
    t = np.array([0.0, 0.3e-9, 1e-9, 1.1e-9, 4e-9])
    assert ac_rms(t, np.full(t.size, 0.9), 0.2e-9, 3e-9) == pytest.approx(0.0, abs=1e-15)


def test_ac_rms_rejects_interval_outside():
    t, v = uneven_sine(0.02, 0.9)
    with pytest.raises(ValueError, match="outside"):
        ac_rms(t, v, 1e-9, 6e-9)
    with pytest.raises(ValueError, match="empty interval"):
        ac_rms(t, v, 2e-9, 1e-9)


def test_difference_ac_rms_of_delayed_sine_on_its_own_grid():
    t_a, v_a = uneven_sine(0.02, 0.9)
    t_b = np.linspace(0, 5e-9, 7001)
    v_b = 0.9 + 0.02 * np.sin(2 * np.pi * 1e9 * (t_b - 50e-12))
    # sin(x) - sin(x - d) has amplitude 2 sin(d/2)
    expected = 2 * math.sin(math.pi * 1e9 * 50e-12) * 0.02 / math.sqrt(2)
    assert measure.difference_ac_rms(t_a, v_a, t_b, v_b, 0.5e-9, 4.5e-9) == pytest.approx(expected, rel=2e-3)
    assert measure.difference_ac_rms(t_b, v_b, t_a, v_a, 0.5e-9, 4.5e-9) == pytest.approx(expected, rel=2e-3)


def test_slope_ac_rms_of_sine_and_ramp():
    t, v = uneven_sine(0.02, 0.9)
    # d/dt of A sin(wt) has RMS A w / sqrt(2); a ramp added changes only the mean slope
    expected = 0.02 * 2 * math.pi * 1e9 / math.sqrt(2)
    assert measure.slope_ac_rms(t, v, 0.5e-9, 4.5e-9) == pytest.approx(expected, rel=2e-3)
    assert measure.slope_ac_rms(t, v + 3e7 * t, 0.5e-9, 4.5e-9) == pytest.approx(expected, rel=2e-3)
    assert measure.slope_ac_rms(t, np.full(t.size, 0.9), 0.5e-9, 4.5e-9) == pytest.approx(0.0, abs=1e-6)
    with pytest.raises(ValueError, match="outside"):
        measure.slope_ac_rms(t, v, 1e-9, 6e-9)


def test_difference_ac_rms_ignores_an_offset():
    t, v = uneven_sine(0.02, 0.9)
    assert measure.difference_ac_rms(t, v, t, v + 0.3, 0.5e-9, 4.5e-9) == pytest.approx(0.0, abs=1e-9)


def test_difference_ac_rms_rejects_short_or_garbled_input():
    t, v = uneven_sine(0.02, 0.9)
    short = t < 3e-9
    with pytest.raises(ValueError, match="outside"):
        measure.difference_ac_rms(t, v, t[short], v[short], 0.5e-9, 4.5e-9)
    broken = v.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        measure.difference_ac_rms(t, v, t, broken, 0.5e-9, 4.5e-9)


def square_current(high, low, period=1e-9, cycles=10, edge=1e-12):
    times, values = [0.0], [high]
    for k in range(cycles):
        start = k * period
        times += [start + period / 2, start + period / 2 + edge, start + period, start + period + edge]
        values += [high, low, low, high]
    return np.array(times), np.array(values)


def test_energy_per_bit_of_square_current():
    t, i = square_current(-20e-3, 0.0)
    # 20 mA for half of each 1 ns period over 8 periods at 1.8 V, 20 bits
    expected = 1.8 * 20e-3 * 0.5e-9 * 8 / 20
    assert energy_per_bit(t, i, 1.8, 0.25e-9, 8.25e-9, 20) == pytest.approx(expected, rel=1e-6)

    t, i = square_current(-20e-3, 5e-3)
    expected = 1.8 * (20e-3 - 5e-3) * 0.5e-9 * 8 / 20
    assert energy_per_bit(t, i, 1.8, 0.25e-9, 8.25e-9, 20) == pytest.approx(expected, rel=1e-6)


def test_energy_per_bit_rejects_absorbing_source():
    t, i = square_current(20e-3, 0.0)
    with pytest.raises(ValueError, match="sign"):
        energy_per_bit(t, i, 1.8, 0.25e-9, 8.25e-9, 20)
    with pytest.raises(ValueError, match="bits"):
        energy_per_bit(t, -i, 1.8, 0.25e-9, 8.25e-9, 0)


def test_latency_ui():
    assert latency_ui(10e-9, 23.6e-9, UI) == pytest.approx(34.0)
    with pytest.raises(ValueError, match="before"):
        latency_ui(23.6e-9, 10e-9, UI)
    with pytest.raises(ValueError, match="ui"):
        latency_ui(0.0, 1e-9, 0.0)


def test_centre_of_fewest_picks_middle_of_longest_run():
    assert measure.centre_of_fewest([3, 0, 0, 0, 0, 0, 2, 5]) == 3
    assert measure.centre_of_fewest([0, 0, 4, 0, 0, 0, 0, 0, 0, 1]) == 5


def test_centre_of_fewest_in_both_orders_and_wrapping():
    # the clean run wraps round the UI: 6, 7, 0, 1, 2 and, reversed, 5, 6, 7, 0, 1
    assert measure.centre_of_fewest([0, 0, 0, 7, 7, 7, 0, 0]) == 0
    assert measure.centre_of_fewest([0, 0, 7, 7, 7, 0, 0, 0]) == 7
    assert measure.centre_of_fewest([5, 1, 9]) == 1
    assert measure.centre_of_fewest([9, 1, 5]) == 1


def test_centre_of_fewest_rejects_garbage():
    with pytest.raises(ValueError):
        measure.centre_of_fewest([])
    with pytest.raises(ValueError):
        measure.centre_of_fewest([1.0, float("nan")])


def test_crossings_known_edges_and_directions():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    times, sense = measure.crossings(t, v, 0.25)
    assert np.allclose(times, [0.25, 2.75])
    assert list(sense) == [1, -1]
    with pytest.raises(ValueError):
        measure.crossings(t, v[:3], 0.25)


# P/N skew

SKEW_UI = 0.4
SKEW_EDGE = 0.06


def leg_wave(bits, low, high, delay, t):
    """NRZ leg with linear edges centred delay(k, rising) after boundary k."""
    points = [(0.0, high if bits[0] else low)]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            centre = k * SKEW_UI + delay(k, bool(bits[k]))
            points += [(centre - SKEW_EDGE / 2, high if bits[k - 1] else low),
                       (centre + SKEW_EDGE / 2, high if bits[k] else low)]
    times, levels = zip(*points)
    return np.interp(t, times, levels)


SKEW_BITS = prbs7(60)
SKEW_T = np.arange(0, len(SKEW_BITS) * SKEW_UI, 0.001)


def skew_pair(n_delay, p_levels=(0.40, 1.40), n_levels=(0.46, 1.30)):
    p = leg_wave(SKEW_BITS, *p_levels, lambda k, rising: 0.0, SKEW_T)
    n = leg_wave([1 - bit for bit in SKEW_BITS], *n_levels, n_delay, SKEW_T)
    return p, n


def test_pn_skew_of_a_known_delay_and_its_sign():
    p, n = skew_pair(lambda k, rising: 0.003)
    skews = measure.pn_skews(SKEW_T, p, n, 2.0, 22.0, SKEW_UI)
    assert len(skews) >= 20
    assert skews == pytest.approx(np.full(len(skews), -0.003), abs=1e-6)
    assert measure.largest_magnitude(skews) == pytest.approx(-0.003, abs=1e-6)
    swapped = measure.pn_skews(SKEW_T, n, p, 2.0, 22.0, SKEW_UI)
    assert measure.largest_magnitude(swapped) == pytest.approx(0.003, abs=1e-6)


@pytest.mark.parametrize("rise, fall, worst", [(0.002, -0.005, 0.005), (-0.005, 0.002, 0.005),
                                               (0.005, -0.002, -0.005)])
def test_pn_skew_keeps_the_worst_of_unequal_edges(rise, fall, worst):
    # rising N edges meet falling P edges
    p, n = skew_pair(lambda k, rising: rise if rising else fall)
    skews = measure.pn_skews(SKEW_T, p, n, 2.0, 22.0, SKEW_UI)
    assert sorted(set(np.round(skews, 6))) == sorted({-rise, -fall})
    assert measure.largest_magnitude(skews) == pytest.approx(worst, abs=1e-6)


@pytest.mark.parametrize("values, worst", [([1.0, -4.0, 3.0], -4.0), ([3.0, 1.0, -4.0], -4.0),
                                           ([-1.0, 4.0, -3.0], 4.0), ([4.0, -3.0, -1.0], 4.0)])
def test_largest_magnitude_in_any_order(values, worst):
    assert measure.largest_magnitude(values) == worst


def test_pn_skew_ignores_a_glitch_short_of_the_far_band():
    p, n = skew_pair(lambda k, rising: 0.003)
    run = next(k for k in range(10, 50) if SKEW_BITS[k] == SKEW_BITS[k + 1] == 1)
    glitch = np.interp(SKEW_T, [run * SKEW_UI + 0.3, run * SKEW_UI + 0.33, run * SKEW_UI + 0.36], [0, 0.52, 0])
    skews = measure.pn_skews(SKEW_T, p - glitch, n, 2.0, 22.0, SKEW_UI)
    assert measure.largest_magnitude(skews) == pytest.approx(-0.003, abs=1e-6)
    deep = 2.2 * glitch
    with pytest.raises(ValueError, match="transitions of the other leg"):
        measure.pn_skews(SKEW_T, p - deep, n, 2.0, 22.0, SKEW_UI)


def test_pn_skew_refuses_missing_or_garbled_legs():
    p, n = skew_pair(lambda k, rising: 0.0)
    with pytest.raises(ValueError, match="does not move"):
        measure.pn_skews(SKEW_T, p, np.full_like(n, 0.9), 2.0, 22.0, SKEW_UI)
    # N misses one single-bit pulse
    single = next(k for k in range(10, 50) if SKEW_BITS[k - 1] != SKEW_BITS[k] != SKEW_BITS[k + 1])
    held = (SKEW_T > single * SKEW_UI - 0.05) & (SKEW_T < (single + 1) * SKEW_UI + 0.05)
    stuck = n.copy()
    stuck[held] = n[np.flatnonzero(held)[0] - 1]
    with pytest.raises(ValueError, match="transitions of the other leg"):
        measure.pn_skews(SKEW_T, p, stuck, 2.0, 22.0, SKEW_UI)
    broken = n.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        measure.pn_skews(SKEW_T, p, broken, 2.0, 22.0, SKEW_UI)
    with pytest.raises(ValueError):
        measure.pn_skews(SKEW_T, p, n[:-1], 2.0, 22.0, SKEW_UI)
    with pytest.raises(ValueError):
        measure.pn_skews(SKEW_T, p, n, 2.0, 40.0, SKEW_UI)
    with pytest.raises(ValueError, match="need 8"):
        measure.pn_skews(SKEW_T, p, n, 2.0, 3.0, SKEW_UI)
    with pytest.raises(ValueError):
        measure.largest_magnitude([])


def test_skew_offsets_split_edges_from_legs_in_either_leg_order():
    # N rises 2 ps late and falls 5 ps early: both legs' rising edges cross 3.5 ps after their
    # falling edges on average, and P crosses 1.5 ps after N
    p, n = skew_pair(lambda k, rising: 0.002 if rising else -0.005)
    skews, senses = measure.pn_skew_senses(SKEW_T, p, n, 2.0, 22.0, SKEW_UI)
    assert set(senses) == {1, -1}
    assert skews[senses == 1] == pytest.approx(np.full((senses == 1).sum(), 0.005), abs=1e-6)
    edge, leg = measure.skew_offsets(skews, senses)
    assert edge == pytest.approx(0.0035, abs=1e-6)
    assert leg == pytest.approx(0.0015, abs=1e-6)
    swapped = measure.skew_offsets(*measure.pn_skew_senses(SKEW_T, n, p, 2.0, 22.0, SKEW_UI))
    assert swapped == pytest.approx((0.0035, -0.0015), abs=1e-6)


def test_skew_offsets_refuse_one_sense_or_garbled_input():
    with pytest.raises(ValueError, match="rises and where it falls"):
        measure.skew_offsets([1.0, 2.0], [1, 1])
    with pytest.raises(ValueError, match="1 or -1"):
        measure.skew_offsets([1.0, 2.0], [1, 0])
    with pytest.raises(ValueError):
        measure.skew_offsets([1.0, np.nan], [1, -1])
    with pytest.raises(ValueError):
        measure.skew_offsets([1.0, 2.0, 3.0], [1, -1])
    with pytest.raises(ValueError):
        measure.skew_offsets([], [])
