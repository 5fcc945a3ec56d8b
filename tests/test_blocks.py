import numpy as np
import pytest

from voltlaunch import blocks, model, ports, prbs, pulses

UI = 0.4
SWEEP = np.linspace(blocks.BAND_HZ[0], blocks.BAND_HZ[1], blocks.BAND_POINTS)


def two_leg_z(r_p, r_n, load=100.0, c_pad=0.0, freq=(1e3,), c_n=None):
    """Z of two legs to ground with a load between the pads, as the probe runs give it."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    y_p = 1 / r_p + 1j * omega * c_pad
    y_n = 1 / r_n + 1j * omega * (c_pad if c_n is None else c_n)
    g = 1 / load
    y = np.empty((omega.size, 2, 2), dtype=complex)
    y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1] = y_p + g, -g, -g, y_n + g
    z = np.linalg.inv(y)
    return (z[:, 0, 0], z[:, 1, 0]), (z[:, 0, 1], z[:, 1, 1])


# output resistance

@pytest.mark.parametrize("r_p, r_n", [(48.0, 53.0), (53.0, 48.0)])
def test_leg_resistance_of_a_known_pair(r_p, r_n):
    legs = blocks.leg_resistance(blocks.impedance_matrix(*two_leg_z(r_p, r_n)))
    assert legs[0][0] == pytest.approx(r_p, rel=1e-9)
    assert legs[1][0] == pytest.approx(r_n, rel=1e-9)


def test_leg_resistance_does_not_depend_on_the_load():
    for load in (50.0, 100.0, 1e6):
        legs = blocks.leg_resistance(blocks.impedance_matrix(*two_leg_z(47.0, 51.0, load)))
        assert legs[0][0] == pytest.approx(47.0) and legs[1][0] == pytest.approx(51.0)


def test_swapped_probe_columns_give_swapped_legs():
    injected_p, injected_n = two_leg_z(45.0, 56.0)
    legs = blocks.leg_resistance(blocks.impedance_matrix(injected_n[::-1], injected_p[::-1]))
    assert legs[0][0] == pytest.approx(56.0) and legs[1][0] == pytest.approx(45.0)


def test_garbled_impedance_data_fails():
    injected_p, injected_n = two_leg_z(50.0, 50.0)
    with pytest.raises(blocks.BenchError):
        blocks.impedance_matrix((np.array([np.nan]), injected_p[1]), injected_n)
    with pytest.raises(blocks.BenchError):
        blocks.impedance_matrix(injected_p, (injected_n[0], np.array([1.0, 2.0])))
    with pytest.raises(blocks.BenchError):
        blocks.impedance_matrix(injected_p, injected_p)


@pytest.mark.parametrize("values, worst", [
    ([47.0, 54.0], 54.0), ([54.0, 47.0], 54.0),
    ([44.0, 53.0], 44.0), ([53.0, 44.0], 44.0),
])
def test_farthest_from_fifty_in_both_orders(values, worst):
    assert blocks.farthest_from(values, 50.0) == worst


def test_farthest_from_refuses_empty_or_nan():
    with pytest.raises(blocks.BenchError):
        blocks.farthest_from([], 50.0)
    with pytest.raises(blocks.BenchError):
        blocks.farthest_from([50.0, float("nan")], 50.0)


# return loss

def test_sdd22_of_matched_legs_with_pad_capacitance():
    freq = np.array([50e6, 625e6, 1.25e9])
    r_leg, c_pad = 60.0, 200e-15
    z = blocks.impedance_matrix(*two_leg_z(r_leg, r_leg, c_pad=c_pad, freq=freq))
    leg = r_leg / (1 + 2j * np.pi * freq * r_leg * c_pad)
    expected = (2 * leg - 100) / (2 * leg + 100)
    assert np.allclose(blocks.sdd22(z), expected, rtol=1e-9, atol=1e-12)
    assert abs(blocks.sdd22(z)[0]) == pytest.approx(20 / 220, rel=1e-3)


def test_sdd22_of_unequal_legs_averages_the_single_ended_reflections():
    z = blocks.impedance_matrix(*two_leg_z(45.0, 58.0))
    expected = ((45 - 50) / 95 + (58 - 50) / 108) / 2
    assert blocks.sdd22(z)[0].real == pytest.approx(expected, rel=1e-9)


def today_sdd22(z, load_ohm=100.0, port_ohm=50.0):
    y = np.linalg.inv(z) - np.array([[1, -1], [-1, 1]]) / load_ohm
    s = np.linalg.solve(np.eye(2) + port_ohm * y, np.eye(2) - port_ohm * y)
    return (s[:, 0, 0] - s[:, 0, 1] - s[:, 1, 0] + s[:, 1, 1]) / 2


def driver_z(y_driver, load=100.0):
    """Z of a driver of admittance y_driver[f] with the load between the pads."""
    g = 1 / load
    return np.linalg.inv(np.asarray(y_driver) + np.array([[g, -g], [-g, g]]))


def transconductance_y(gm, freq=(1e8,)):
    """50 ohm legs and a current gm v(PADP) into PADN: S21 is -25 gm and S12 is zero."""
    y = np.zeros((len(freq), 2, 2), dtype=complex)
    y[:, 0, 0] = y[:, 1, 1] = 1 / 50
    y[:, 1, 0] = gm
    return y


def shunt_reflection(r, c, freq):
    y = 1 / r + 2j * np.pi * np.asarray(freq) * c
    return (1 - 50 * y) / (1 + 50 * y)


def test_sdd22_is_todays_on_an_unequal_network():
    y = transconductance_y(3e-3, freq=SWEEP)
    y[:, 0, 0] += 1 / 45 - 1 / 50 + 2j * np.pi * SWEEP * 1.1e-12
    y[:, 1, 1] += 1 / 58 - 1 / 50 + 2j * np.pi * SWEEP * 0.8e-12
    z = driver_z(y)
    assert np.allclose(blocks.sdd22(z), today_sdd22(z), rtol=1e-12, atol=1e-15)
    assert np.allclose(blocks.mixed_mode(z).sdd, today_sdd22(z), rtol=1e-12, atol=1e-15)


def test_mixed_mode_of_a_shunt_capacitor_on_padp_only():
    freq = SWEEP
    x = 2 * np.pi * freq * 50 * 1e-12
    y = np.zeros((freq.size, 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / 50 + 2j * np.pi * freq * 1e-12
    y[:, 1, 1] = 1 / 50
    terms = blocks.mixed_mode(driver_z(y))
    half = -1j * x / (2 + 1j * x) / 2
    for value in (terms.sdd, terms.scc, terms.sdc, terms.scd):
        assert np.allclose(value, half, rtol=1e-9, atol=1e-12)
    assert np.allclose(terms.s[:, 1, 1], 0, atol=1e-12) and np.allclose(terms.s[:, 0, 1], 0, atol=1e-12)
    # x = 0.3927 at 1.25 GHz, so |SCD22| = x / (2 sqrt(4 + x^2)) = 0.0963
    assert 20 * np.log10(abs(terms.scd[-1])) == pytest.approx(-20.32, abs=0.01)


def test_exchanged_pads_flip_the_conversion_terms_only():
    c_p, c_n = 1.1e-12, 0.7e-12
    y = np.zeros((SWEEP.size, 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / 45 + 2j * np.pi * SWEEP * c_p
    y[:, 1, 1] = 1 / 56 + 2j * np.pi * SWEEP * c_n
    forward = blocks.mixed_mode(driver_z(y))
    backward = blocks.mixed_mode(driver_z(y[:, ::-1, ::-1]))
    s11, s22 = shunt_reflection(45, c_p, SWEEP), shunt_reflection(56, c_n, SWEEP)
    assert np.allclose(forward.sdc, (s11 - s22) / 2, rtol=1e-9) and np.allclose(forward.scd, (s11 - s22) / 2)
    assert np.allclose(backward.sdc, -forward.sdc) and np.allclose(backward.scd, -forward.scd)
    assert np.allclose(backward.sdd, forward.sdd) and np.allclose(backward.scc, forward.scc)


def test_mixed_mode_keeps_sdc_and_scd_apart():
    gm = 2e-3
    terms = blocks.mixed_mode(driver_z(transconductance_y(gm)))
    assert terms.s[0, 1, 0] == pytest.approx(-25 * gm) and abs(terms.s[0, 0, 1]) < 1e-12
    assert terms.sdc[0] == pytest.approx(12.5 * gm) and terms.scd[0] == pytest.approx(-12.5 * gm)
    assert terms.sdd[0] == pytest.approx(12.5 * gm) and terms.scc[0] == pytest.approx(-12.5 * gm)


def test_conversion_limit_line():
    assert blocks.conversion_limit_db(50e6) == pytest.approx(-25 + 20 * 50e6 / 28.05e9)
    assert blocks.conversion_limit_db([1.25e9])[0] == pytest.approx(-24.1087, abs=1e-4)
    assert blocks.conversion_limit_db(28.05e9) == pytest.approx(-5.0)


def test_sweep_holds_both_band_edges_and_the_capacitance_point():
    for hz in (blocks.BAND_HZ[0], blocks.COMMON_BAND_HZ[0], blocks.PAD_CAP_HZ, blocks.BAND_HZ[1]):
        assert np.min(np.abs(SWEEP - hz)) <= 1e-6 * hz
    assert SWEEP[1] - SWEEP[0] == pytest.approx(20e6)


@pytest.mark.parametrize("values, worst", [
    ([-20.0, -15.0, -12.0], -12.0), ([-12.0, -15.0, -20.0], -12.0),
])
def test_worst_in_band_in_both_orders(values, worst):
    freq = [50e6, 600e6, 1.25e9]
    assert blocks.worst_in_band(freq, values) == worst


# pad capacitance


def test_pad_capacitance_of_known_legs():
    z = blocks.impedance_matrix(*two_leg_z(49.0, 52.0, c_pad=1.2e-12, c_n=0.9e-12, freq=SWEEP))
    assert blocks.pad_capacitance(SWEEP, z) == pytest.approx([1.2e-12, 0.9e-12], rel=1e-9)


def test_pad_capacitance_does_not_see_the_load_between_the_pads():
    for load in (100.0, 1e6):
        z = blocks.impedance_matrix(*two_leg_z(50.0, 50.0, load=load, c_pad=1.05e-12, freq=SWEEP))
        assert blocks.pad_capacitance(SWEEP, z) == pytest.approx([1.05e-12, 1.05e-12], rel=1e-9)


@pytest.mark.parametrize("values", [[1.1e-12, 1.3e-12, 0.9e-12], [1.3e-12, 0.9e-12, 1.1e-12]])
def test_largest_capacitance_in_both_orders(values):
    assert blocks.largest(values) == 1.3e-12


def test_pad_capacitance_refuses_garbled_sweeps():
    z = blocks.impedance_matrix(*two_leg_z(50.0, 50.0, c_pad=1e-12, freq=SWEEP))
    with pytest.raises(blocks.BenchError, match="points of the sweep"):
        blocks.pad_capacitance(SWEEP[:-1], z[:-1])
    with pytest.raises(blocks.BenchError):
        blocks.pad_capacitance(SWEEP, z[:-1])
    broken = z.copy()
    broken[-1, 0, 0] = np.nan
    with pytest.raises(blocks.BenchError):
        blocks.pad_capacitance(SWEEP, broken)
    with pytest.raises(blocks.BenchError, match="no capacitance"):
        blocks.pad_capacitance(SWEEP, np.conj(z))
    with pytest.raises(blocks.BenchError):
        blocks.largest([1e-12, float("nan")])
    with pytest.raises(blocks.BenchError):
        blocks.largest([])


def test_worst_in_band_ignores_points_outside_and_needs_the_whole_band():
    freq = [10e6, 50e6, 600e6, 1.25e9, 3e9]
    assert blocks.worst_in_band(freq, [-3.0, -20.0, -18.0, -16.0, -2.0]) == -16.0
    with pytest.raises(blocks.BenchError):
        blocks.worst_in_band([50e6, 600e6], [-20.0, -18.0])
    with pytest.raises(blocks.BenchError):
        blocks.worst_in_band([50e6, 600e6, 1.25e9], [-20.0, float("nan"), -18.0])


def test_worst_in_band_of_the_common_mode_band():
    freq = [50e6, 230e6, 250e6, 700e6, 1.25e9]
    assert blocks.worst_in_band(freq, [-1.0, -1.5, -4.0, -3.0, -3.5], blocks.COMMON_BAND_HZ) == -3.0
    assert blocks.worst_in_band(freq, [-1.0, -1.5, -3.0, -4.0, -3.5], blocks.COMMON_BAND_HZ) == -3.0
    with pytest.raises(blocks.BenchError):
        blocks.worst_in_band([50e6, 230e6, 1.25e9], [-1.0, -2.0, -3.0], blocks.COMMON_BAND_HZ)


def write_ac(path, freq, z, column):
    rows = [" frequency v(padp) v(padp) v(padn) v(padn)"]
    for f, p, n in zip(freq, z[:, 0, column], z[:, 1, column]):
        rows.append(f" {f:.12e} {p.real:.12e} {p.imag:.12e} {n.real:.12e} {n.imag:.12e}")
    path.write_text("\n".join(rows) + "\n")


def static_run(workdir, r_p=45.0, r_n=56.0, c_p=1.1e-12, c_n=0.8e-12):
    """Probe files and level lines of the static deck for two legs of known R and C."""
    log = []
    for which, state in blocks.static_states():
        name = blocks.state_name(which, state)
        log.append(f"level {name} 1.1 0.7")
        for kind, freq in (("rout", np.array([1e3])), ("sdd", SWEEP)):
            if kind == "sdd" and which != "ffe_off":
                continue
            y = np.zeros((freq.size, 2, 2), dtype=complex)
            y[:, 0, 0] = 1 / r_p + 2j * np.pi * freq * c_p
            y[:, 1, 1] = 1 / r_n + 2j * np.pi * freq * c_n
            z = driver_z(y)
            for column, pad in enumerate("pn"):
                write_ac(workdir / f"{kind}_{name}_{pad}.txt", freq, z, column)
    return "\n".join(log) + "\n"


def test_static_figures_of_known_legs(tmp_path):
    out = blocks.static_figures(static_run(tmp_path), tmp_path)
    s11, s22 = shunt_reflection(45, 1.1e-12, SWEEP), shunt_reflection(56, 0.8e-12, SWEEP)
    limit = -25 + 20 * SWEEP / 28.05e9
    common = SWEEP >= 250e6 - 1
    conversion = 20 * np.log10(np.abs(s11 - s22) / 2) - limit
    assert out["sdd22_max_db"] == pytest.approx(np.max(20 * np.log10(np.abs(s11 + s22) / 2)), abs=1e-9)
    assert out["scc22_max_db"] == pytest.approx(np.max(20 * np.log10(np.abs(s11 + s22) / 2)[common]), abs=1e-9)
    assert out["scd22_margin_db"] == pytest.approx(np.max(conversion), abs=1e-9)
    assert out["sdc22_margin_db"] == pytest.approx(np.max(conversion), abs=1e-9)
    assert out["rout_ffe_off_p_ohm"] == pytest.approx(45.0, rel=1e-6)
    assert out["pad_cap_pf"] == pytest.approx(1.1, rel=1e-6)


def test_static_figures_refuse_a_missing_or_garbled_probe_file(tmp_path):
    log = static_run(tmp_path)
    path = tmp_path / "sdd_ffe_off_000_n.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:5] + [lines[5].replace(lines[5].split()[2], "nan")] + lines[6:]) + "\n")
    with pytest.raises(blocks.BenchError):
        blocks.static_figures(log, tmp_path)
    path.write_text("\n".join(lines[:5] + [lines[5].rsplit(" ", 1)[0]] + lines[6:]) + "\n")
    with pytest.raises(blocks.BenchError):
        blocks.static_figures(log, tmp_path)
    path.unlink()
    with pytest.raises(FileNotFoundError):
        blocks.static_figures(log, tmp_path)


def test_read_ac_known_and_garbled(tmp_path):
    good = tmp_path / "ac.txt"
    good.write_text(" frequency v(padp) v(padp) v(padn) v(padn)\n"
                    " 1e3 25.0 -0.5 10.0 0.25\n 2e3 24.0 -1.0 9.0 0.5\n")
    freq, data = blocks.read_ac(good, ["v(padp)", "v(padn)"])
    assert list(freq) == [1e3, 2e3]
    assert data["v(padp)"][0] == 25.0 - 0.5j and data["v(padn)"][1] == 9.0 + 0.5j
    for text in (" frequency v(padp) v(padp)\n 1e3 1 2\n",
                 " frequency v(padp) v(padp) v(padn) v(padn)\n 1e3 1 2 3\n",
                 " frequency v(padp) v(padp) v(padn) v(padn)\n 1e3 1 2 3 nan(ind)\n",
                 " frequency v(padp) v(padp) v(padn) v(padn)\n"):
        bad = tmp_path / "bad.txt"
        bad.write_text(text)
        with pytest.raises(blocks.BenchError):
            blocks.read_ac(bad, ["v(padp)", "v(padn)"])
    with pytest.raises(FileNotFoundError):
        blocks.read_ac(tmp_path / "missing.txt", ["v(padp)"])


# launched swing

def square_runs(high, low, run_ui=8, periods=3, tau_ui=0.5, lead_ui=4.0):
    time = np.arange(0, lead_ui + 2 * run_ui * periods + 4, 1 / 64) * UI
    target = np.full(time.size, low)
    for period in range(periods):
        start = (lead_ui + 2 * run_ui * period) * UI
        target[(time >= start) & (time < start + run_ui * UI)] = high
    diff = np.empty_like(target)
    diff[0] = low
    step = time[1] - time[0]
    for k in range(1, time.size):
        diff[k] = diff[k - 1] + (target[k] - diff[k - 1]) * (1 - np.exp(-step / (tau_ui * UI)))
    return time, diff


def test_settled_swing_known_levels():
    time, diff = square_runs(0.40, -0.39)
    assert blocks.settled_swing(time, diff, 8) == pytest.approx(0.79, abs=2e-3)


def test_settled_swing_needs_both_runs():
    time, diff = square_runs(0.40, -0.39)
    with pytest.raises(blocks.BenchError):
        blocks.settled_swing(time, np.full(time.size, 0.3), 8)
    with pytest.raises(blocks.BenchError):
        blocks.settled_swing(time, diff, 4)
    with pytest.raises(ValueError):
        blocks.settled_swing(time[:-1], diff, 8)


def trapezoid(high=0.4, low=-0.38, rise=0.05, fall=0.08, periods=3, points=64):
    """Alternating high and low UIs, linear edges of the given full times (ns) from each boundary."""
    corners_t, corners_v = [0.0], [low]
    level = low
    for bit in range(2 * periods):
        target = high if bit % 2 == 0 else low
        start = (bit + 1) * UI
        corners_t += [start, start + (rise if target > level else fall)]
        corners_v += [level, target]
        level = target
    corners_t.append((2 * periods + 2) * UI)
    corners_v.append(level)
    time = np.arange(0, corners_t[-1], UI / points)
    return time, np.interp(time, corners_t, corners_v)


@pytest.mark.parametrize("levels", [(0.4, -0.38), (-0.38, 0.4)])
def test_transition_times_of_a_trapezoid(levels):
    time, diff = trapezoid()
    starts, durations, senses = blocks.transition_times(time, diff, levels)
    assert list(senses) == [1, -1] * 3
    assert durations[senses > 0] == pytest.approx([0.6 * 0.05] * 3, rel=1e-9)
    assert durations[senses < 0] == pytest.approx([0.6 * 0.08] * 3, rel=1e-9)
    assert starts[0] == pytest.approx(UI + 0.2 * 0.05, rel=1e-9)
    assert starts[1] == pytest.approx(2 * UI + 0.2 * 0.08, rel=1e-9)


def test_transition_times_ignore_a_wobble_inside_the_band():
    time = np.arange(0, 2.0, 0.001)
    diff = np.interp(time, [0, 0.5, 0.55, 0.57, 0.6, 0.65, 2.0], [-0.4, -0.4, 0.0, -0.05, 0.0, 0.4, 0.4])
    _, durations, senses = blocks.transition_times(time, diff, (0.4, -0.4))
    # 8 V/ns on both ramps: -0.24 V at 0.52 ns and +0.24 V at 0.63 ns
    lower, upper = 0.5 + 0.16 / 8, 0.6 + 0.24 / 8
    assert list(senses) == [1] and durations[0] == pytest.approx(upper - lower, rel=1e-6)


def test_transition_times_refuse_no_edge_or_garbled_input():
    time, diff = trapezoid()
    with pytest.raises(blocks.BenchError, match="no edge"):
        blocks.transition_times(time, np.full(time.size, 0.1), (0.4, -0.38))
    with pytest.raises(blocks.BenchError, match="no edge"):
        blocks.transition_times(time, 0.3 * diff, (0.4, -0.38))
    for levels in [(0.4, 0.4), (0.4, float("nan")), (0.4,)]:
        with pytest.raises(blocks.BenchError):
            blocks.transition_times(time, diff, levels)
    broken = diff.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        blocks.transition_times(time, broken, (0.4, -0.38))
    with pytest.raises(ValueError):
        blocks.transition_times(time[:-1], diff, (0.4, -0.38))


def swing_wave(run_rise, run_fall, clock_rise, clock_fall, run_level=0.4, clock_level=0.3, lead_ui=5,
               clock_high=None):
    """Differential pads for the swing pattern: runs at +-run_level, 0101 bits at +-clock_level."""
    pattern = blocks.swing_pattern()
    clock_start = 2 * blocks.SWING_RUN_UI * blocks.SWING_PERIODS
    targets = []
    for index, bit in enumerate(pattern):
        level = run_level if index < clock_start else clock_level
        if index >= clock_start and bit and clock_high and index in clock_high:
            level = clock_high[index]
        targets.append(level if bit else -level)
    corners_t, corners_v = [0.0], [-run_level]
    level = -run_level
    for index, target in enumerate(targets + [-run_level]):
        if target == level:
            continue
        start = (lead_ui + index) * UI
        clock = clock_start <= index < len(pattern)
        edge = (clock_rise if clock else run_rise) if target > level else (clock_fall if clock else run_fall)
        corners_t += [start, start + edge]
        corners_v += [level, target]
        level = target
    corners_t.append((lead_ui + len(pattern) + 6) * UI)
    corners_v.append(level)
    time = np.arange(0, corners_t[-1], UI / 64)
    diff = np.interp(time, corners_t, corners_v)
    return time, diff


def write_swing(workdir, time, diff):
    rows = [" time v(padp) v(padn)"]
    rows += [f" {t * 1e-9:.12e} {0.9 + v / 2:.12e} {0.9 - v / 2:.12e}" for t, v in zip(time, diff)]
    (workdir / "swing.txt").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("edges", [(0.06, 0.09, 0.05, 0.1), (0.1, 0.05, 0.09, 0.06)])
def test_swing_figures_of_known_edges_in_both_patterns(tmp_path, edges):
    run_rise, run_fall, clock_rise, clock_fall = edges
    write_swing(tmp_path, *swing_wave(*edges))
    out = blocks.swing_figures(tmp_path, ["v(padp)", "v(padn)"])
    assert out["swing_mvppd"] == pytest.approx(800.0, rel=1e-6)
    assert out["transition_min_ps"] == pytest.approx(600 * min(edges), rel=1e-6)
    assert out["transition_max_ps"] == pytest.approx(600 * max(edges), rel=1e-6)
    assert out["transition_rise_ps"] == pytest.approx(600 * (2 * run_rise + 6 * clock_rise) / 8, rel=1e-6)
    assert out["transition_fall_ps"] == pytest.approx(600 * (2 * run_fall + 6 * clock_fall) / 8, rel=1e-6)


def test_each_pattern_is_timed_between_its_own_levels():
    time, diff = swing_wave(0.06, 0.06, 0.06, 0.06, run_level=0.4, clock_level=0.25)
    edges = blocks.pattern_transitions(time, diff, blocks.SWING_RUN_UI)
    assert len(edges["runs"][0]) == 4 and len(edges["clock"][0]) == blocks.CLOCK_BITS - 4
    assert list(edges["runs"][1]) == [1, -1, 1, -1]
    assert np.allclose(edges["runs"][0], 0.036) and np.allclose(edges["clock"][0], 0.036)
    high, low, times, senses = blocks.clock_levels(time, diff)
    assert (high, low) == (pytest.approx(0.25), pytest.approx(-0.25))
    assert list(senses) == [1, -1] * 6


def test_swing_figures_refuse_a_short_edge_or_missing_run(tmp_path):
    time, diff = swing_wave(0.06, 0.06, 0.06, 0.06, clock_high={38: 0.05})
    with pytest.raises(blocks.BenchError):
        blocks.pattern_transitions(time, diff, blocks.SWING_RUN_UI)
    time, diff = swing_wave(0.06, 0.06, 0.06, 0.06)
    clock_start = (5 + 2 * blocks.SWING_RUN_UI * blocks.SWING_PERIODS) * UI
    with pytest.raises(blocks.BenchError):
        blocks.pattern_transitions(time, np.where(time > clock_start, -0.4, diff), blocks.SWING_RUN_UI)
    write_swing(tmp_path, time[time < clock_start + 6 * UI], diff[time < clock_start + 6 * UI])
    with pytest.raises(blocks.BenchError):
        blocks.swing_figures(tmp_path, ["v(padp)", "v(padn)"])
    (tmp_path / "swing.txt").unlink()
    with pytest.raises(FileNotFoundError):
        blocks.swing_figures(tmp_path, ["v(padp)", "v(padn)"])


# vertical closure

def two_tap_waveform(bits, main=0.3, post=0.05, points=32):
    symbols = 2 * np.asarray(bits) - 1
    previous = np.concatenate([[-1], symbols[:-1]])
    per_ui = main * symbols + post * previous
    time = np.arange(len(bits) * points) / points * UI
    return time, np.repeat(per_ui, points), per_ui


def test_mean_amplitude_and_closure_of_a_known_two_tap_eye():
    bits = prbs.prbs7(140)
    time, wave, per_ui = two_tap_waveform(bits)
    ones = np.asarray(bits[8:136], dtype=bool)
    amplitude, opening, _ = blocks.mean_amplitude(time, wave, UI, 0.0, 8, 128, bits)
    assert opening == pytest.approx(2 * (0.3 - 0.05))
    assert amplitude == pytest.approx(per_ui[8:136][ones].mean() - per_ui[8:136][~ones].mean())
    assert blocks.closure_db(amplitude, opening) == pytest.approx(20 * np.log10(amplitude / 0.5))


def test_mean_amplitude_with_bits_one_ui_off_reads_a_closed_eye():
    bits = prbs.prbs7(140)
    time, wave, _ = two_tap_waveform(bits)
    _, opening, _ = blocks.mean_amplitude(time, wave, UI, UI, 8, 128, bits)
    assert opening < 0


def test_eye_centre_is_the_middle_of_the_open_run():
    # a flat opening whose largest value sits at one end of the run, in both orders
    assert blocks.eye_centre([-1, 6.61, 6.60, 6.59, 6.60, 6.60, -1]) == 3
    assert blocks.eye_centre([-1, 6.60, 6.60, 6.59, 6.60, 6.61, -1]) == 3
    # the run may wrap round the end of the folded UI
    assert blocks.eye_centre([5, 5, -1, -1, 5, 5, 5]) == 6
    # the widest run wins over a taller narrow one
    assert blocks.eye_centre([-1, 9, -1, 2, 2, 2, -1]) == 4
    # open everywhere or nowhere: the largest opening
    assert blocks.eye_centre([1, 3, 2]) == 1
    assert blocks.eye_centre([-3, -1, -2]) == 1


def test_mean_amplitude_is_read_at_the_eye_centre():
    # an eye open at phases 8 to 23 of 32, whose levels rise through the UI, so its largest
    # opening is at phase 23 and its centre at phase 15
    bits = prbs.prbs7(140)
    points = 32
    symbols = 2 * np.asarray(bits) - 1
    fraction = np.tile(np.arange(points) / points, len(bits))
    level = np.repeat(symbols, points) * (0.3 + 0.1 * fraction)
    wave = np.where((fraction >= 0.25) & (fraction < 0.75), level, 0.0)
    time = np.arange(len(bits) * points) / points * UI
    amplitude, opening, phase = blocks.mean_amplitude(time, wave, UI, 0.0, 8, 128, bits, phases=points)
    assert phase == pytest.approx(15 / points * UI)
    assert amplitude == pytest.approx(2 * (0.3 + 0.1 * 15 / points))
    assert opening == pytest.approx(2 * (0.3 + 0.1 * 15 / points))


def test_closure_refuses_a_closed_eye():
    with pytest.raises(blocks.BenchError):
        blocks.closure_db(0.5, 0.0)
    with pytest.raises(blocks.BenchError):
        blocks.closure_db(float("nan"), 0.3)


# segment map check

def hand_levels(chosen):
    levels = {}
    for segment, line in enumerate(chosen):
        for tap in ports.TAPS:
            levels[f"S{segment}_{tap}"] = int(tap == line)
            levels[f"SB{segment}_{tap}"] = int(tap != line)
    return levels


def test_map_check_accepts_the_preset_and_refuses_others():
    preset = model.Preset(1, 17, 4, 1)
    chosen = ["MAIN_T"] * 18 + ["MAIN_C"] + ["PRE_C"] + ["POST_C"] * 4
    blocks.check_map(hand_levels(chosen), preset)
    with pytest.raises(blocks.BenchError):
        blocks.check_map(hand_levels(chosen), model.Preset(0, 18, 4, 1))
    double = hand_levels(chosen)
    double["S3_POST_T"] = 1
    with pytest.raises(blocks.BenchError):
        blocks.check_map(double, preset)


def test_level_lines_parse_and_missing_states_fail():
    names = [blocks.state_name(*state) for state in blocks.static_states()]
    text = "\n".join(f"level {name} 1.1 0.7" for name in names)
    levels = blocks.parse_levels("noise\n" + text)
    assert levels[names[0]] == (1.1, 0.7)
    with pytest.raises(blocks.BenchError):
        blocks.parse_levels("\n".join(text.splitlines()[1:]))
    with pytest.raises(blocks.BenchError):
        blocks.parse_levels(text + f"\nlevel {names[0]} 1.1 0.7")


def test_static_states_cover_ffe_off_and_every_long_level():
    states = blocks.static_states()
    assert ("ffe_off", (0, 1, 0)) in states and ("ffe_off", (0, 0, 0)) in states
    assert sum(1 for which, _ in states if which == "long") == 8


def test_eye_pattern_is_long_enough_to_fold():
    assert len(blocks.eye_pattern()) >= blocks.EYE_FIRST + 254 + model.TRAILING_BITS
    assert len(blocks.eye_pattern()) % 2 == 0
    assert pulses.split_streams(blocks.swing_pattern())[0][:4] == [1, 1, 1, 1]
    assert blocks.swing_pattern()[32:36] == [1, 0, 1, 0] and len(blocks.swing_pattern()) == 48


# far-end alignment and eye

def nrz(bits, latency_ns, amplitude=0.3, edge_ns=0.08):
    """Far-end NRZ of the bits, bit 0 leaving latency_ns after word 0's launch, lows around it."""
    start = pulses.launch_ns(0) + latency_ns
    time_ns = np.arange(0, pulses.launch_ns(0) + (len(bits) + blocks.MAX_FLIGHT_UI + 1) * UI, UI / 64)
    levels = np.concatenate([[-1.0], 2 * np.asarray(bits, dtype=float) - 1, [-1.0]])
    index = np.clip(np.floor((time_ns - start) / UI).astype(int) + 1, 0, len(levels) - 1)
    square = amplitude * levels[index]
    kernel = np.ones(int(edge_ns / (UI / 64)))
    return time_ns, np.convolve(square, kernel / kernel.sum(), mode="same")


def test_far_end_eye_finds_the_latency_and_a_clean_eye():
    sent = blocks.eye_pattern()
    time_ns, far = nrz(sent, 5 * UI + 0.13)
    eye, errors, compared, amplitude, t_sample = blocks.far_end_eye(time_ns, far, sent)
    assert errors == 0 and compared == len(sent)
    assert eye.bits == blocks.EYE_FOLDED
    assert eye.height == pytest.approx(0.6, abs=0.01)
    assert amplitude == pytest.approx(0.6, abs=0.01)
    # the best sample of bit 0 lies inside its UI, away from both edges
    assert 0.1 * UI < t_sample - pulses.launch_ns(0) - (5 * UI + 0.13) < 0.9 * UI


def test_far_end_eye_of_inverted_data_counts_errors():
    sent = blocks.eye_pattern()
    time_ns, far = nrz(sent, 4 * UI)
    _, errors, _, _, _ = blocks.far_end_eye(time_ns, -far, sent)
    assert errors > 50


def test_static_deck_probes_every_state_at_both_pads(tmp_path, monkeypatch):
    from tests.test_pulses import fake_levels
    monkeypatch.setattr(pulses, "LEVEL_DIR", fake_levels(tmp_path))
    off = hand_levels(["MAIN_T"] * 17 + ["MAIN_C"] * 7)
    long = hand_levels(["MAIN_T"] * 15 + ["POST_C"] * 9)
    text = blocks.static_deck("tt", tmp_path / "h", [tmp_path / "c"], 1.8, {"pu": 320, "pd": 296},
                              {"ffe_off": off, "long": long})
    control = text[text.index(".control"):]
    for which, state in blocks.static_states():
        name = blocks.state_name(which, state)
        assert f"echo level {name} " in control
        for pad in ("p", "n"):
            assert f"wrdata rout_{name}_{pad}.txt v(padp) v(padn)" in control
            assert (f"wrdata sdd_{name}_{pad}.txt" in control) == (which == "ffe_off")
    # the long preset's selects replace the FFE-off ones before its first state
    first_long = control.index("echo level long_000")
    assert control.rindex("alter vsel_S20_POST_C dc = 1.8", 0, first_long) > control.index("echo level ffe_off_000")
    # the tap lines of state (pre 0, main 1, post 0) are set just before its operating point
    state = control[control.index("echo level long_001"):control.index("echo level long_010")]
    assert "alter vtap_main_t dc = 1.8" in state and "alter vtap_main_c dc = 0" in state
    assert "alter vtap_post_t dc = 0" in state and "alter vtap_pre_c dc = 1.8" in state
    assert "cpadp padp 0 2e-13" in text and "rload padp padn 100" in text


def test_static_levels_come_from_the_first_ac_operating_point_of_each_state(tmp_path, monkeypatch):
    from tests.test_pulses import fake_levels
    monkeypatch.setattr(pulses, "LEVEL_DIR", fake_levels(tmp_path))
    off = hand_levels(["MAIN_T"] * 17 + ["MAIN_C"] * 7)
    text = blocks.static_deck("ff", tmp_path / "h", [tmp_path / "c"], 1.89, {"pu": 83, "pd": 89},
                              {"ffe_off": off, "long": off})
    assert ".option keepopinfo" in text[:text.index(".control")] and "noopiter" not in text
    cold = blocks.static_deck("ff", tmp_path / "h", [tmp_path / "c"], 1.89, {"pu": 83, "pd": 89},
                              {"ffe_off": off, "long": off}, cold=True)
    head = cold[:cold.index(".control")].splitlines()
    assert ".option noopiter" in head and ".option gminsteps=0" in head and ".option bypass=0" in head
    solver = ("gminsteps", "noopiter", "bypass")
    assert [line for line in cold.splitlines() if not any(word in line for word in solver)] \
        == text.splitlines()
    control = text[text.index(".control"):].splitlines()
    assert "op" not in control
    analyses = [index for index, line in enumerate(control) if line.startswith("ac ")]
    assert len(analyses) == 2 * 4 + 8 * 2
    # ffe_off states run four ac each, the long states two, so the first ac of each state is
    # ac 1, 5, 9, 11 and so on, and its operating point is the plot of the same number
    expected = [1, 5] + [9 + 2 * k for k in range(8)]
    for (which, state), number in zip(blocks.static_states(), expected):
        name = blocks.state_name(which, state)
        echo = control.index(f"echo level {name} $&level_p $&level_n")
        assert control[echo - 2:echo] == [f"let level_p = op{number}.v(padp)",
                                          f"let level_n = op{number}.v(padn)"]
        assert sum(1 for index in analyses if index < echo) == number
        assert control[analyses[number - 1] + 1] == f"wrdata rout_{name}_p.txt v(padp) v(padn)"


def test_transient_decks_hold_qi_and_skip_the_plain_newton_start(tmp_path, monkeypatch):
    from tests.test_pulses import fake_levels
    monkeypatch.setattr(pulses, "LEVEL_DIR", fake_levels(tmp_path))
    off = hand_levels(["MAIN_T"] * 17 + ["MAIN_C"] * 7)
    text, vectors = blocks.transient_deck("swing", "swing", "ff", tmp_path / "h", [tmp_path / "c"], 1.89,
                                          {"pu": 83, "pd": 89}, off, blocks.swing_pattern(), 20.0, [])
    head = text[:text.index(".control")]
    assert ".option noopiter" in head.splitlines() and ".option klu" in head.splitlines()
    assert "v(xtaps.xre_t.qi)=1.89" in head and ".fb)" not in head and ".x)" not in head
    assert vectors == ["v(padp)", "v(padn)"]


def test_driver_decks_refuse_an_operating_point_past_source_stepping(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks.runs, "ngspice",
                        lambda deck, workdir, gb, priority: ("Note: Transient op started\n", 0))
    with pytest.raises(blocks.pulses.PulseError):
        blocks.run_deck("* deck\n", "blocks_swing", tmp_path / "swing")
    monkeypatch.setattr(blocks.runs, "ngspice",
                        lambda deck, workdir, gb, priority: ("Note: Source stepping completed\n", 0))
    assert blocks.run_deck("* deck\n", "blocks_swing", tmp_path / "swing").startswith("Note: Source")
