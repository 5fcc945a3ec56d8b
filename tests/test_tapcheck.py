import numpy as np
import pytest

from voltlaunch import tapcheck
from voltlaunch.prbs import prbs7

VDD = 1.8
PERIOD = 800e-12
UI = PERIOD / 2
T0 = 1.6e-9
CYCLES = 40
STEP = 1e-12


def ramps(levels, start, width, edge, t):
    """Levels held for `width` each from `start`, joined by linear edges of `edge` (0-100%)."""
    bounds = start + width * np.arange(1, len(levels))
    times = np.ravel(np.column_stack((bounds - edge / 2, bounds + edge / 2)))
    values = np.ravel(np.column_stack((levels[:-1], levels[1:])))
    return np.interp(t, np.concatenate(([start], times)), np.concatenate(([levels[0]], values)))


def waveform(tmp_path, lines=None, skew=0.0, name="taps.dat"):
    """Ideal tap lines built from the retiming table, 250 ps after each clock edge."""
    t = np.arange(0, T0 + (CYCLES + 1) * PERIOD, STEP)
    s = np.array(prbs7(2 * CYCLES + 4))
    ck = ramps(np.tile([0, VDD], CYCLES + 2), T0 - PERIOD / 2, UI, 40e-12, t)
    e = ramps(VDD * np.concatenate(([0], s[0::2][:CYCLES + 1])), T0 - PERIOD + 200e-12, PERIOD, 50e-12, t)
    o = ramps(VDD * np.concatenate(([0], s[1::2][:CYCLES + 1])), T0 - PERIOD + 200e-12, PERIOD, 50e-12, t)
    columns = {"vdd": np.full_like(t, VDD), "ck": ck, "e": e, "o": o}
    n = np.arange(2 * CYCLES + 2)
    lags = dict(tapcheck.TAPS)
    lags.update(lines or {})
    for tap, lag in lags.items():
        index = n - lag
        bits = np.where(index >= 0, s[np.clip(index, 0, None)], 0)
        true = ramps(VDD * bits, T0 + 250e-12, UI, 50e-12, t)
        comp = ramps(VDD * (1 - bits), T0 + 250e-12 + skew, UI, 50e-12, t)
        columns[f"{tap}_t"], columns[f"{tap}_c"] = true, comp
    path = tmp_path / name
    header = "time " + " ".join(tapcheck.NAMES)
    table = np.column_stack([t] + [columns[name] for name in tapcheck.NAMES])
    np.savetxt(path, table, fmt="%.12e", header=header, comments="")
    return path


def test_ideal_lines_have_no_errors(tmp_path):
    figures = tapcheck.check(waveform(tmp_path, skew=3e-12))
    assert figures["input_prbs7_violations"] == 0
    assert figures["align_offset_slots"] == 0
    assert figures["tap_errors"] == 0
    assert figures["bits_compared_per_line"] > 60
    assert figures["tap_delay_ps"] == pytest.approx(250, abs=2)
    assert figures["input_delay_ps"] == pytest.approx(200, abs=2)
    assert figures["main_tc_skew_rise_ps"] == pytest.approx(-3, abs=0.1)
    assert figures["main_tc_skew_fall_ps"] == pytest.approx(-3, abs=0.1)
    assert figures["pre_tc_skew_ps_max"] == pytest.approx(3, abs=0.1)
    # 20-80% of a 50 ps linear edge
    assert figures["pre_t_rise_ps_max"] == pytest.approx(30, abs=1)
    assert figures["post_c_fall_ps_max"] == pytest.approx(30, abs=1)


def test_swapped_taps_show_errors(tmp_path):
    figures = tapcheck.check(waveform(tmp_path, lines={"pre": 3, "post": 1}))
    assert figures["tap_errors"] > 0
    assert figures["pre_errors_even"] + figures["pre_errors_odd"] > 10
    assert figures["post_errors_even"] + figures["post_errors_odd"] > 10


def test_odd_slot_fault_is_counted_in_odd_slots(tmp_path):
    path = waveform(tmp_path)
    text = path.read_text().splitlines()
    table = np.loadtxt(text[1:])
    t = table[:, 0]
    post_t = tapcheck.NAMES.index("post_t") + 1
    # post true line carries s[n] instead of s[n-3] in odd slots
    s = np.array(prbs7(2 * CYCLES + 4))
    n = np.arange(2 * CYCLES + 2)
    bits = np.where(n >= 3, s[np.clip(n - 3, 0, None)], 0)
    bits[1::2] = s[n[1::2]]
    table[:, post_t] = ramps(VDD * bits, T0 + 250e-12, UI, 50e-12, t)
    np.savetxt(path, table, fmt="%.12e", header=text[0], comments="")
    figures = tapcheck.check(path)
    assert figures["post_t_errors_even"] == 0
    assert figures["post_t_errors_odd"] > 5
    assert figures["post_c_errors_odd"] == 0
    assert tapcheck.main([str(path)]) == 1


def test_garbled_file_raises(tmp_path):
    path = waveform(tmp_path)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 2)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        tapcheck.check(path)


def test_missing_column_raises(tmp_path):
    path = waveform(tmp_path)
    lines = path.read_text().splitlines()
    lines = [" ".join(line.split()[:-1]) for line in lines]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        tapcheck.check(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        tapcheck.check(tmp_path / "absent.dat")


def test_stuck_line_raises(tmp_path):
    path = waveform(tmp_path)
    lines = path.read_text().splitlines()
    table = np.loadtxt(lines[1:])
    table[:, tapcheck.NAMES.index("main_c") + 1] = 0.0
    np.savetxt(path, table, fmt="%.12e", header=lines[0], comments="")
    with pytest.raises(tapcheck.TapCheckError):
        tapcheck.check(path)
