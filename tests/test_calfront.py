import numpy as np
import pytest

from voltlaunch import calfront


def write(path, text):
    path.write_text(text)
    return path


# dV/dI from a DC table

def test_slope_of_a_resistor_pulling_up():
    volts = np.linspace(0.6, 1.3, 71)
    current = (1.8 - volts) / 52.0
    assert calfront.slopes(volts, current, [0.7, 0.8, 1.0, 1.1]) == pytest.approx([52.0] * 4, rel=1e-9)


def test_slope_of_a_resistor_pulling_down():
    volts = np.linspace(0.6, 1.3, 71)
    current = -volts / 47.0
    assert calfront.slopes(volts, current, [0.7, 1.1]) == pytest.approx([47.0, 47.0], rel=1e-9)


def test_slope_is_differential_not_static():
    # a source of 40 ohm behind a 0.2 V offset reads 40 ohm as dV/dI, about 46 ohm as V/I
    volts = np.linspace(0.6, 1.3, 141)
    current = (1.6 - volts) / 40.0
    slope = calfront.slopes(volts, current, [0.9])[0]
    assert slope == pytest.approx(40.0, rel=1e-9)
    assert (1.8 - 0.9) / ((1.6 - 0.9) / 40.0) == pytest.approx(51.4, rel=1e-2)


def test_slope_follows_a_curved_table():
    volts = np.linspace(0.6, 1.3, 141)
    current = -(volts / 50.0 + 0.02 * volts ** 2)
    slope = calfront.slopes(volts, current, [1.1], half=0.005)[0]
    assert slope == pytest.approx(1 / (1 / 50.0 + 0.04 * 1.1), rel=1e-3)


def test_slope_refuses_a_level_outside_the_table():
    volts = np.linspace(0.7, 1.1, 41)
    with pytest.raises(calfront.CalError):
        calfront.slopes(volts, -volts / 50, [1.1])


def test_slope_refuses_a_rising_current():
    volts = np.linspace(0.6, 1.3, 71)
    with pytest.raises(calfront.CalError):
        calfront.slopes(volts, volts / 50, [0.9])


def test_slope_refuses_unordered_or_short_tables():
    with pytest.raises(calfront.CalError):
        calfront.slopes([0.9, 0.8, 1.0], [0.0, 0.1, -0.1], [0.9], half=0.05)
    with pytest.raises(calfront.CalError):
        calfront.slopes([0.8, 1.0], [0.0, -0.004], [0.9], half=0.05)
    with pytest.raises(calfront.CalError):
        calfront.slopes([0.8, 0.9, 1.0], [0.0, np.nan, -0.004], [0.9], half=0.05)


# worst from 50 ohm

@pytest.mark.parametrize("values, worst", [
    ([48.0, 53.5], 53.5),
    ([53.5, 48.0], 53.5),
    ([46.0, 52.0], 46.0),
    ([52.0, 46.0], 46.0),
    ([50.5, 49.0, 51.2, 50.0], 51.2),
    ([50.0, 51.2, 49.0, 50.5], 51.2),
])
def test_worst_from_target_in_both_orders(values, worst):
    assert calfront.worst_from(values) == worst


def test_worst_from_nothing_fails():
    with pytest.raises(calfront.CalError):
        calfront.worst_from([])




def loop_table(vdd, pu, pd, done=1, fail=0, busy=0):
    row = {"cal_busy": busy, "cal_done": done, "cal_fail": fail, "cmp_clk": 0, "valid": 0, "q": 0,
           "xcal.inp": 0.5, "xcal.inn": 0.5}
    for bit in range(calfront.BITS):
        row[f"pub{bit}"] = 1 - ((pu >> bit) & 1)
        row[f"pd{bit}"] = (pd >> bit) & 1
    last = [1e-6] + [vdd * row[name] if name in row and not name.startswith("xcal") else row[name]
                     for name in calfront.LOOP_VECTORS]
    first = [0.0] + [0.0] * len(calfront.LOOP_VECTORS)
    return np.array([first, last])


def test_loop_result_reads_codes_and_flags():
    out = calfront.loop_result(loop_table(1.8, 301, 190), 1.8)
    assert (out["pu"], out["pd"], out["done"], out["fail"], out["busy"]) == (301, 190, 1, 0, 0)
    assert out["done_ns"] == pytest.approx(1000.0)


def test_loop_result_pull_up_lines_are_active_low():
    out = calfront.loop_result(loop_table(1.8, 1, 256), 1.8)
    assert (out["pu"], out["pd"]) == (1, 256)


def test_loop_result_refuses_a_line_between_rails():
    table = loop_table(1.8, 301, 190)
    table[-1, 1 + calfront.LOOP_VECTORS.index("pd3")] = 0.9
    with pytest.raises(calfront.CalError):
        calfront.loop_result(table, 1.8)


def test_loop_result_refuses_a_short_row():
    with pytest.raises(calfront.CalError):
        calfront.loop_result(loop_table(1.8, 301, 190)[:, :-1], 1.8)



# comparator offset on a ramp

def ramp_table(offsets_v, vdd=1.8, strobes=40, step=0.5e-3):
    """A strobe every 20 ns, the input difference rising `step` a strobe from -10 mV."""
    time_s = np.arange(0, strobes * 20e-9, 0.25e-9)
    phase = (time_s % 20e-9) / 20e-9
    clock = np.where((phase >= 0.5) & (phase < 0.99), vdd, 0.0)
    difference = -10e-3 + step * time_s / 20e-9
    inn = np.full_like(time_s, 0.94)
    inp = inn + difference
    columns = [time_s, inp, inn, clock]
    for offset in offsets_v:
        # each Q takes the decision of the strobe that last rose
        decided = np.floor(time_s / 20e-9 - 0.5)
        at_rise = -10e-3 + step * (decided + 0.5)
        columns.append(np.where(at_rise > offset, vdd, 0.0))
    return np.column_stack(columns)


def test_offsets_of_known_comparators():
    known = [2.1e-3, -3.4e-3, 0.0]
    found = calfront.offsets(ramp_table(known), 3, 1.8)
    assert found == pytest.approx(known, abs=0.3e-3)


def test_offset_sign_follows_the_input():
    found = calfront.offsets(ramp_table([4e-3, -4e-3]), 2, 1.8)
    assert found[0] > 3e-3 and found[1] < -3e-3


def test_offset_outside_the_ramp_fails():
    with pytest.raises(calfront.CalError):
        calfront.offsets(ramp_table([15e-3]), 1, 1.8)


def test_offset_with_a_missing_column_fails():
    with pytest.raises(calfront.CalError):
        calfront.offsets(ramp_table([1e-3, 2e-3])[:, :-1], 2, 1.8)


def test_offset_with_a_second_flip_fails():
    table = ramp_table([1e-3])
    table[-200:, 4] = 0.0
    with pytest.raises(calfront.CalError):
        calfront.offsets(table, 1, 1.8)


def test_offset_counts_through_one_dither():
    table = ramp_table([1e-3])
    clean = calfront.offsets(table, 1, 1.8)[0]
    flip = np.argmax(table[:, 4] > 0.9)
    # the strobe before the threshold answers 1 and the one after it 0
    start = table[flip, 0]
    table[(table[:, 0] >= start - 20e-9) & (table[:, 0] < start), 4] = 1.8
    table[(table[:, 0] >= start) & (table[:, 0] < start + 20e-9), 4] = 0.0
    assert calfront.offsets(table, 1, 1.8)[0] == pytest.approx(clean, abs=1e-9)


# mismatch samples

def test_sample_header_turns_mismatch_on_with_its_seed():
    text = calfront.sample_header("tt", 3)
    assert ".param MC_MM_SWITCH=1" in text and ".param MC_MM_SWITCH=0" not in text
    assert ".option seed=3" in text and ".option seed=1" not in text


def test_sample_header_of_an_unknown_corner_fails():
    with pytest.raises(Exception):
        calfront.sample_header("nokit", 1)


def test_mismatch_table_picks_the_worst_leg_per_corner():
    results = {
        ("tt", 1): {"pu_code": 220, "pd_code": 224, "rout_pu_ohm": 50.4, "rout_pd_ohm": 48.9, "rout_ohm": 48.9},
        ("tt", 2): {"pu_code": 222, "pd_code": 221, "rout_pu_ohm": 51.6, "rout_pd_ohm": 50.2, "rout_ohm": 51.6},
        ("ss", 1): {"pu_code": 450, "pd_code": 460, "rout_pu_ohm": 49.0, "rout_pd_ohm": 47.5, "rout_ohm": 47.5},
    }
    table = calfront.mismatch_table(results)
    assert "Worst leg at tt: 51.60 ohm." in table
    assert "Worst leg at ss: 47.50 ohm." in table


def test_mismatch_needs_its_markers(tmp_path):
    doc = write(tmp_path / "doc.md", "# Calibration\n")
    with pytest.raises(calfront.CalError):
        calfront.write_mismatch(doc, "| table |", "make cal-mismatch")
    doc.write_text(f"# Calibration\n{calfront.MISMATCH_BEGIN}\nold\n{calfront.MISMATCH_END}\nend\n")
    calfront.write_mismatch(doc, "| table |", "make cal-mismatch")
    text = doc.read_text()
    assert "| table |" in text and "old" not in text and text.endswith("end\n")
