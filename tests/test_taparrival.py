import numpy as np
import pytest

from voltlaunch import ports, pulses, taparrival

VDD = 1.8
STEP = 0.5e-12
START = 1e-9
WIDTH = 400e-12
RAMP = 50e-12


def ramp_pulse(time, delay, high_first=False, rise=RAMP, fall=RAMP):
    """A pulse from START + delay to START + WIDTH + delay, linear edges centred on those times."""
    up = np.clip((time - (START + delay - rise / 2)) / rise, 0, 1)
    down = np.clip((time - (START + WIDTH + delay - fall / 2)) / fall, 0, 1)
    pulse = VDD * (up - down)
    return VDD - pulse if high_first else pulse


def run_waves(p_delays, n_delays, entry_delays=(0.0, 0.0), slow=None):
    time = np.arange(0, 2.5e-9, STEP)
    waves = {"time": time}
    for segment in range(ports.SEGMENTS):
        rise = 2 * RAMP if slow == ("p", segment) else RAMP
        waves[f"v(xdrv.yp{segment})"] = ramp_pulse(time, p_delays[segment], rise=rise, fall=rise)
        waves[f"v(xdrv.yn{segment})"] = ramp_pulse(time, n_delays[segment], high_first=True)
    for index, line in enumerate(pulses.TAP_LINES):
        waves[f"v({line.lower()})"] = ramp_pulse(time, entry_delays[index % 2] - 100e-12, high_first=index % 2 == 1)
    return waves


def write(path, waves):
    names = ["time", *pulses.SELECTOR_VECTORS]
    columns = np.column_stack([waves[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row)
                                                       for row in columns) + "\n")


def delays(first_ps, step_ps):
    return [1e-12 * (first_ps + step_ps * segment) for segment in range(ports.SEGMENTS)]


# one run

def test_known_spread_offset_and_far_edge():
    # leg P from 10 to 33 ps, leg N from 4 to 15.5 ps: P/N offset 10 + 11.5 - (4 + 5.75) = 11.75 ps
    waves = run_waves(delays(10, 1.0), delays(4, 0.5), slow=("p", 23))
    out = taparrival.run_figures(waves, "pre", VDD)
    assert out["tap_spread_pre_t_rise_ps"] == pytest.approx(23.0, abs=0.01)
    assert out["tap_spread_pre_t_fall_ps"] == pytest.approx(23.0, abs=0.01)
    assert out["tap_spread_pre_c_fall_ps"] == pytest.approx(11.5, abs=0.01)
    assert out["tap_spread_pre_c_rise_ps"] == pytest.approx(11.5, abs=0.01)
    assert out["tap_pn_offset_pre_rise_ps"] == pytest.approx(11.75, abs=0.01)
    assert out["tap_pn_offset_pre_fall_ps"] == pytest.approx(11.75, abs=0.01)
    # the latest segment of leg P has edges twice as long: 20-80% is 0.6 of the ramp
    assert out["tap_far_segment_pre_t_rise"] == 23
    assert out["tap_far_edge_pre_t_rise_ps"] == pytest.approx(0.6 * 2 * RAMP * 1e12, abs=0.01)
    assert out["tap_far_edge_pre_c_fall_ps"] == pytest.approx(0.6 * RAMP * 1e12, abs=0.01)


def test_offset_sign_follows_the_later_leg_both_ways():
    later_p = taparrival.run_figures(run_waves(delays(8, 0), delays(5, 0)), "main", VDD)
    later_n = taparrival.run_figures(run_waves(delays(5, 0), delays(8, 0)), "main", VDD)
    assert later_p["tap_pn_offset_main_rise_ps"] == pytest.approx(3.0, abs=0.01)
    assert later_n["tap_pn_offset_main_rise_ps"] == pytest.approx(-3.0, abs=0.01)
    assert later_p["tap_spread_main_t_rise_ps"] == pytest.approx(0.0, abs=0.01)


def test_spread_within_a_leg_both_orders():
    rising = taparrival.run_figures(run_waves(delays(0, 0.25), delays(0, 0)), "post", VDD)
    falling = taparrival.run_figures(run_waves(delays(5.75, -0.25), delays(0, 0)), "post", VDD)
    assert rising["tap_spread_post_t_rise_ps"] == pytest.approx(5.75, abs=0.01)
    assert falling["tap_spread_post_t_rise_ps"] == pytest.approx(5.75, abs=0.01)
    assert rising["tap_far_segment_post_t_rise"] == 23 and falling["tap_far_segment_post_t_rise"] == 0


def test_entry_offset_of_the_true_against_the_complement_line():
    out = taparrival.run_figures(run_waves(delays(0, 0), delays(0, 0), entry_delays=(2e-12, 9e-12)), "pre", VDD)
    assert out["tap_entry_offset_pre_rise_ps"] == pytest.approx(-7.0, abs=0.01)


def test_swapped_edge_is_refused():
    waves = run_waves(delays(0, 0), delays(0, 0))
    waves["v(xdrv.yp7)"] = VDD - waves["v(xdrv.yp7)"]
    with pytest.raises(taparrival.ArrivalError, match="yp7"):
        taparrival.run_figures(waves, "pre", VDD)


def test_output_that_never_crosses_is_refused():
    waves = run_waves(delays(0, 0), delays(0, 0))
    waves["v(xdrv.yn3)"] = np.full(waves["time"].size, 0.45 * VDD)
    with pytest.raises(taparrival.ArrivalError, match="yn3"):
        taparrival.run_figures(waves, "pre", VDD)


def test_half_swing_is_refused():
    waves = run_waves(delays(0, 0), delays(0, 0))
    waves["v(xdrv.yp0)"] = 0.7 * waves["v(xdrv.yp0)"]
    with pytest.raises(taparrival.ArrivalError, match="yp0"):
        taparrival.run_figures(waves, "pre", VDD)


def test_ringing_about_the_middle_counts_once():
    time = np.arange(0, 1e-9, 1e-12)
    values = np.interp(time, [0, 300e-12, 310e-12, 315e-12, 320e-12, 400e-12, 1e-9],
                       [0, 0, 0.95, 0.85, 0.95, VDD, VDD])
    found = taparrival.edges(time, values, VDD)
    assert len(found) == 1 and found[0][0] == "rise"
    assert found[0][1] == pytest.approx(300e-12 + 0.9 / 0.95 * 10e-12, rel=1e-6)


def test_nan_and_short_inputs_are_refused():
    time = np.arange(0, 1e-9, 1e-12)
    values = np.where(time > 5e-10, VDD, 0.0)
    values[100] = np.nan
    with pytest.raises(taparrival.ArrivalError, match="NaN"):
        taparrival.edges(time, values, VDD)
    with pytest.raises(taparrival.ArrivalError, match="one length"):
        taparrival.edges(time, values[:-1], VDD)
    with pytest.raises(taparrival.ArrivalError, match="supply"):
        taparrival.edges(time, np.zeros(time.size), 0.0)


# summaries

@pytest.mark.parametrize("values, worst", [([3.0, -5.0], -5.0), ([-5.0, 3.0], -5.0), ([-3.0, 5.0], 5.0),
                                           ([5.0, -3.0], 5.0)])
def test_largest_in_size_keeps_the_sign(values, worst):
    assert taparrival.largest_in_size(values) == worst


@pytest.mark.parametrize("first, second", [(2.0, 4.5), (4.5, 2.0)])
def test_summary_takes_the_worst_in_either_order(first, second):
    out = {"tap_spread_pre_t_rise_ps": first, "tap_spread_pre_c_fall_ps": second,
           "tap_pn_offset_pre_rise_ps": -first, "tap_pn_offset_pre_fall_ps": second,
           "tap_far_edge_pre_t_rise_ps": 10 * first, "tap_far_edge_pre_c_fall_ps": 10 * second,
           "tap_far_segment_pre_t_rise": 99}
    found = taparrival.summary(out)
    assert found == {"tap_spread_max_ps": 4.5, "tap_pn_offset_max_ps": 4.5 if second > first else -4.5,
                     "tap_far_edge_max_ps": 45.0}


def test_summary_without_figures_is_refused():
    with pytest.raises(taparrival.ArrivalError, match="tap_spread_"):
        taparrival.summary({"tap_pn_offset_pre_rise_ps": 1.0})


# files

def test_figures_from_the_three_run_files(tmp_path):
    for run in taparrival.RUN_LINES:
        write(tmp_path / pulses.selector_file("short", run), run_waves(delays(10, 0.5), delays(12, 0.5)))
    out = taparrival.figures(tmp_path, VDD)
    assert out["tap_spread_max_ps"] == pytest.approx(11.5, abs=0.01)
    assert out["tap_pn_offset_max_ps"] == pytest.approx(-2.0, abs=0.01)
    assert out["tap_far_edge_max_ps"] == pytest.approx(30.0, abs=0.01)
    assert len([name for name in out if name.startswith("tap_spread_")]) == 13


def test_missing_file_is_refused(tmp_path):
    for run in ("pre", "main"):
        write(tmp_path / pulses.selector_file("short", run), run_waves(delays(0, 0), delays(0, 0)))
    with pytest.raises(taparrival.ArrivalError, match="post run"):
        taparrival.figures(tmp_path, VDD)


def test_garbled_file_is_refused(tmp_path):
    for run in taparrival.RUN_LINES:
        write(tmp_path / pulses.selector_file("short", run), run_waves(delays(0, 0), delays(0, 0)))
    path = tmp_path / pulses.selector_file("short", "main")
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0].replace("v(xdrv.yn4)", "v(xdrv.yn40)")] + lines[1:]) + "\n")
    with pytest.raises(taparrival.ArrivalError, match="main run"):
        taparrival.figures(tmp_path, VDD)
    path.write_text("\n".join(lines[:50] + ["1.0e-9 oops"] + lines[51:]) + "\n")
    with pytest.raises(taparrival.ArrivalError, match="main run"):
        taparrival.figures(tmp_path, VDD)


# the pulse deck's optional save

def test_pulse_deck_saves_the_selectors_only_when_asked(tmp_path):
    args = ("tt", "short", tmp_path / "chan_short.spice", tmp_path / "h", [tmp_path / "cells"], 1.8,
            {"pu": 300, "pd": 7})
    plain, _, _ = pulses.pulse_deck(*args)
    saved, runs, _ = pulses.pulse_deck(*args, selectors=True)
    assert "xdrv.y" not in plain and "selectors_" not in plain
    added = [line for line in saved.splitlines() if line not in plain.splitlines()]
    assert len(added) == 4 and added[0].startswith(".save v(outp) v(outn) v(xdrv.yp0) ")
    writes = [line for line in added if line.startswith("wrdata ")]
    assert [line.split()[1] for line in writes] == [pulses.selector_file("short", run) for run in runs[1:]]
    assert all(line.split()[2:] == pulses.SELECTOR_VECTORS for line in writes)
    assert pulses.SELECTOR_VECTORS[23] == "v(xdrv.yp23)" and pulses.SELECTOR_VECTORS[47] == "v(xdrv.yn23)"
    assert pulses.SELECTOR_VECTORS[48:] == ["v(pre_t)", "v(pre_c)", "v(main_t)", "v(main_c)", "v(post_t)",
                                            "v(post_c)"]


def test_saved_outputs_are_drv_out_nets():
    text = (pulses.LEVEL_DIR / "drv_out.spice").read_text().split()
    for leg in ("P", "N"):
        for segment in range(ports.SEGMENTS):
            assert text.count(f"Y{leg}{segment}") == 2
