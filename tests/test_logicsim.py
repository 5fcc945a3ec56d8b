import re
from pathlib import Path

import pytest

from tests.tools import require
from voltlaunch import logicsim, ports
from voltlaunch.logicsim import LogicSimError

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "logic" / "test_logicsim"


@pytest.fixture(autouse=True)
def tools():
    require("iverilog")
    require("vvp")


def threshold(first_one, rising=True):
    """cmp_q of 0 below code first_one and 1 from it on, or the reverse."""
    return [int((code >= first_one) == rising) for code in range(logicsim.CODES)]


def stored_presets():
    text = (ROOT / "rtl" / "tx_presets.svh").read_text()
    values = dict(re.findall(r"localparam logic \[4:0\] (\w+) = 5'd(\d+);", text))
    return {which: tuple(int(values[f"{which.upper()}_{tap}"]) for tap in ("PRE", "MAIN", "POST", "CANCEL"))
            for which in ("short", "long")}


# pull-up too strong from code 300 on, pull-down too weak up to code 120
def test_calibrate_known_codes():
    result = logicsim.calibrate(threshold(300), threshold(121, rising=False), BUILD / "known")
    assert result == {"pu": 299, "pd": 120, "done": 1, "fail": 0, "decisions": 18}


def test_calibrate_tables_in_both_orders():
    first = logicsim.calibrate(threshold(100), threshold(401, rising=False), BUILD / "order_a")
    second = logicsim.calibrate(threshold(400), threshold(101, rising=False), BUILD / "order_b")
    assert (first["pu"], first["pd"]) == (99, 400)
    assert (second["pu"], second["pd"]) == (399, 100)
    assert first["fail"] == second["fail"] == 0


def test_calibrate_pullup_only():
    result = logicsim.calibrate(threshold(57), None, BUILD / "pullup_only")
    assert (result["pu"], result["done"], result["fail"]) == (56, 1, 0)


def test_calibrate_ends_of_range_fail():
    strong = logicsim.calibrate([0] * logicsim.CODES, None, BUILD / "too_weak")
    weak = logicsim.calibrate([1] * logicsim.CODES, None, BUILD / "too_strong")
    assert (strong["pu"], strong["fail"]) == (511, 1)
    assert (weak["pu"], weak["fail"]) == (0, 1)
    assert weak["decisions"] == 10


def test_calibrate_code_zero_in_range():
    result = logicsim.calibrate(threshold(1), threshold(1, rising=False), BUILD / "zero")
    assert (result["pu"], result["pd"], result["fail"]) == (0, 0, 0)


def test_calibrate_refuses_bad_table():
    with pytest.raises(LogicSimError):
        logicsim.calibrate([0] * 511, None, BUILD / "short_table")
    with pytest.raises(LogicSimError):
        logicsim.calibrate([2] * 512, None, BUILD / "bad_value")


@pytest.mark.parametrize("which", ["short", "long"])
def test_preset_selects_stored(which):
    result = logicsim.preset_selects(which, BUILD / which)
    counts = stored_presets()[which]
    assert result["counts"] == counts
    assert result["sum_ok"] == 1
    assert result["sel_b"] == [1 - bit for bit in result["sel"]]

    pre, main, post, cancel = counts
    on = {tap: sum(result["sel"][ports.select_index(segment, tap)] for segment in range(ports.SEGMENTS))
          for tap in ports.TAPS}
    assert on == {"PRE_T": 0, "PRE_C": pre, "MAIN_T": main + cancel, "MAIN_C": cancel,
                  "POST_T": 0, "POST_C": post}
    for segment in range(ports.SEGMENTS):
        assert sum(result["sel"][ports.select_index(segment, tap)] for tap in ports.TAPS) == 1


def test_preset_selects_ffe_off():
    result = logicsim.preset_selects("ffe_off", BUILD / "ffe_off")
    assert result["counts"] == (0, 10, 0, 7)
    assert sum(result["sel"][ports.select_index(segment, "MAIN_T")] for segment in range(24)) == 17
    assert sum(result["sel"][ports.select_index(segment, "MAIN_C")] for segment in range(24)) == 7


def test_preset_selects_unknown_name():
    with pytest.raises(LogicSimError):
        logicsim.preset_selects("medium", BUILD / "medium")


GOOD_CAL = "pu = 12\npd = 34\ndone = 1\nfail = 0\ndecisions = 18\ncontrol_errors = 0\nstep = 2\n"


def test_parse_calibration():
    assert logicsim.parse_calibration(GOOD_CAL)["pd"] == 34


@pytest.mark.parametrize("text", [
    GOOD_CAL.replace("pu = 12", "pu = 1x2"),
    GOOD_CAL.replace("done = 1\n", ""),
    GOOD_CAL.replace("fail = 0", "fail = 2"),
    GOOD_CAL + "pd = 35\n",
    GOOD_CAL.replace("control_errors = 0", "control_errors = 3"),
    "",
])
def test_parse_calibration_refuses(text):
    with pytest.raises(LogicSimError):
        logicsim.parse_calibration(text)


def test_parse_selects_refuses_garbled_bus():
    text = ("counts = 0 15 9 0\nsum_ok = 1\nsettled = 1\n"
            f"sel = {'0' * 143}\nsel_b = {'1' * 144}\n")
    with pytest.raises(LogicSimError):
        logicsim.parse_selects(text)


def test_missing_simulator(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(LogicSimError):
        logicsim.calibrate([0] * 512, None, BUILD / "no_tool")


def test_compile_error(monkeypatch, tmp_path):
    broken = tmp_path / "tx_cal.sv"
    broken.write_text("module tx_cal (input logic clk);\n  assign x =\nendmodule\n")
    monkeypatch.setattr(logicsim, "CAL_SOURCES", [logicsim.TB / "tx_cal_bench.sv", broken])
    with pytest.raises(LogicSimError):
        logicsim.calibrate([0] * 512, None, BUILD / "broken")
