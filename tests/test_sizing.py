from collections import defaultdict
from pathlib import Path

import pytest

from voltlaunch import sizing

TABLES = Path(__file__).resolve().parent.parent / "doc" / "sizing"

NGSPICE_OUTPUT = """\
Note: No compatibility mode selected!

Circuit: * tt

Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
No. of Data Rows : 6532
value vdd 1.8
value inv1_4_fall 5.01819E-11
value inv1_4_rise 5.74304E-11
value s015_0.3_id_w 0.000207977
Note: Simulation executed from .control section
"""

DELAY_COLUMNS = {
    "delay_inv": ("rise_ps", "fall_ps"),
    "delay_latch": ("d_q_rise_ps", "d_q_fall_ps", "clk_q_rise_ps", "clk_q_fall_ps"),
    "delay_mux": ("clk_out_rise_ps", "clk_out_fall_ps", "data_out_rise_ps", "data_out_fall_ps"),
}


# parser

def test_parse_values_known_answer():
    values = sizing.parse_values(NGSPICE_OUTPUT)
    assert values == {
        "vdd": 1.8,
        "inv1_4_fall": 5.01819e-11,
        "inv1_4_rise": 5.74304e-11,
        "s015_0.3_id_w": 0.000207977,
    }


def test_parse_values_rejects_ngspice_error():
    text = NGSPICE_OUTPUT + "Error: measure  inv1_8_rise  trig(TARG) : out of interval\n"
    with pytest.raises(sizing.SizingError, match="out of interval"):
        sizing.parse_values(text)


def test_parse_values_rejects_failed_measure():
    text = NGSPICE_OUTPUT + " meas tran inv1_8_rise trig v(in1_8) val=0.9 fall=1 failed!\n"
    with pytest.raises(sizing.SizingError):
        sizing.parse_values(text)


def test_parse_values_rejects_empty_value():
    with pytest.raises(sizing.SizingError, match="did not parse"):
        sizing.parse_values(NGSPICE_OUTPUT + "value inv1_8_rise \n")


def test_parse_values_rejects_repeated_value():
    with pytest.raises(sizing.SizingError, match="twice"):
        sizing.parse_values(NGSPICE_OUTPUT + "value vdd 1.8\n")


def test_missing_value_raises():
    values = sizing.parse_values(NGSPICE_OUTPUT)
    with pytest.raises(sizing.SizingError, match="inv1_8_rise is missing"):
        sizing.require(values, "inv1_8_rise", "delay_inv at tt")


def test_latch_that_loses_its_state_raises():
    corner = sizing.CORNERS[0]
    values = {"vdd": 1.8}
    for fanout in sizing.FANOUTS:
        for name in ("dq_rise", "dq_fall", "cq_rise", "cq_fall"):
            values[f"latch{fanout}_{name}"] = 1e-10
        values[f"latch{fanout}_held_low"] = 0.0
        values[f"latch{fanout}_held_high"] = 1.8
    assert len(sizing.latch_rows({("delay_latch", "tt"): values}, [corner])) == len(sizing.FANOUTS)
    values["latch4_held_high"] = 0.7
    with pytest.raises(sizing.SizingError, match="lost a stored 1"):
        sizing.latch_rows({("delay_latch", "tt"): values}, [corner])


# corner header

def fake_kit(root):
    combined = root / "sky130A" / "libs.tech" / "combined"
    names = ["models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]
    for corner in sizing.CORNERS:
        names += [f"parameters_fet_{corner.fet}", f"parameters_res_{corner.res}", f"parameters_cap_{corner.cap}"]
    for name in names:
        (combined / "continuous").mkdir(parents=True, exist_ok=True)
        (combined / "continuous" / f"{name}.spice").write_text("")
    for corner in sizing.CORNERS:
        (combined / "corners" / corner.fet).mkdir(parents=True, exist_ok=True)
        (combined / "corners" / f"{corner.fet}.spice").write_text("")
        (combined / "corners" / corner.fet / "specialized_cells.spice").write_text("")
        (combined / "rescap").mkdir(parents=True, exist_ok=True)
        (combined / "rescap" / f"{corner.rescap}.spice").write_text("")
        (combined / "rescap" / f"{corner.rescap}__lin.spice").write_text("")
    return combined


def test_corner_header_slow(tmp_path):
    combined = fake_kit(tmp_path)
    slow = next(corner for corner in sizing.CORNERS if corner.name == "ss")
    lines = sizing.corner_header(slow, tmp_path).splitlines()
    assert lines[0] == "* ss"
    assert f".include {combined}/continuous/parameters_fet_ss.spice" in lines
    assert f".include {combined}/continuous/parameters_res_high.spice" in lines
    assert f".include {combined}/rescap/res_high__cap_high__lin.spice" in lines
    assert lines[-2:] == [".temp 105", ".param vdd=1.71"]


def test_corner_header_needs_every_model_file(tmp_path):
    combined = fake_kit(tmp_path)
    (combined / "continuous" / "models_fet.spice").unlink()
    with pytest.raises(sizing.SizingError, match="models_fet.spice is missing"):
        sizing.corner_header(sizing.CORNERS[0], tmp_path)


def test_corner_header_wrong_kit(tmp_path):
    with pytest.raises(sizing.SizingError, match="missing"):
        sizing.corner_header(sizing.CORNERS[0], tmp_path / "nokit")


# committed tables

def load(name):
    path = TABLES / f"{name}.csv"
    assert path.is_file(), f"{path} is missing; run make sizing"
    return sizing.read_table(path)


def test_tables_are_small_with_unique_ids():
    names = ["gmid_nfet", "gmid_pfet", "ron_nfet", "ron_pfet", "delay_inv", "delay_latch", "delay_mux"]
    ids = [row["id"] for name in names for row in load(name)]
    assert 0 < len(ids) <= 400
    assert len(ids) == len(set(ids))


@pytest.mark.parametrize("name", sorted(DELAY_COLUMNS))
def test_delay_orders_by_corner(name):
    rows = {row["id"]: row for row in load(name)}
    stems = {key.rsplit("_", 1)[0] for key in rows}
    assert len(stems) * 3 == len(rows)
    for stem in stems:
        for column in DELAY_COLUMNS[name]:
            slow, typical, fast = (float(rows[f"{stem}_{corner}"][column]) for corner in ("ss", "tt", "ff"))
            assert slow > typical > fast, f"{stem} {column}: ss {slow}, tt {typical}, ff {fast}"


@pytest.mark.parametrize("name", sorted(DELAY_COLUMNS))
def test_delay_grows_with_fanout(name):
    series = defaultdict(list)
    for row in load(name):
        series[(row["corner"], row.get("size"))].append((int(row["fanout"]), row))
    for points in series.values():
        points.sort(key=lambda point: point[0])
        for column in DELAY_COLUMNS[name]:
            delays = [float(row[column]) for _, row in points]
            assert delays == sorted(delays)


# Deep in weak inversion gm/ID is flat to within the model's bin ripple, so the fall
# is checked from the peak on, and the peak must sit below threshold.
@pytest.mark.parametrize("name", ["gmid_nfet", "gmid_pfet"])
def test_gm_id_falls_with_vgs(name):
    series = defaultdict(list)
    for row in load(name):
        series[(row["l_um"], row["corner"])].append((float(row["vgs_v"]), float(row["gm_id_per_v"])))
    assert len(series) == 12
    for key, points in series.items():
        points.sort()
        ratios = [ratio for _, ratio in points]
        peak = ratios.index(max(ratios))
        assert points[peak][0] <= 0.7, key
        tail = ratios[peak:]
        assert all(high > low for high, low in zip(tail, tail[1:])), key


@pytest.mark.parametrize("name", ["ron_nfet", "ron_pfet"])
def test_on_resistance_grows_with_length(name):
    series = defaultdict(list)
    for row in load(name):
        series[(row["corner"], row["vds_v"])].append((float(row["l_um"]), float(row["ron_w_ohm_um"])))
    for points in series.values():
        points.sort()
        resistances = [value for _, value in points]
        assert resistances == sorted(resistances)
