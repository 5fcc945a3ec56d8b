from pathlib import Path

import pytest

from tests.tools import require
from voltlaunch import logicbench
from voltlaunch.logicbench import BenchError
from voltlaunch.logicsim import LogicSimError

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "logic" / "test_logicbench"

RESULTS = """<testsuites name="results">
  <testsuite name="all" package="all">
    <testcase name="reset_values" classname="tx_ctrl_bench" />
    <testcase name="pattern_prbs7" classname="tx_ctrl_bench"><failure message="word 3" /></testcase>
    <testcase name="calibration_tt" classname="tx_ctrl_bench" />
    <testcase name="calibration_ss" classname="tx_ctrl_bench"><error message="crash" /></testcase>
  </testsuite>
</testsuites>
"""


def write(tmp_path, text):
    path = tmp_path / "results.xml"
    path.write_text(text)
    return path


def test_count_cases(tmp_path):
    cases, failures, failed = logicbench.count_cases(write(tmp_path, RESULTS))
    assert (cases, failures) == (4, 2)
    assert failed == ["pattern_prbs7", "calibration_ss"]


@pytest.mark.parametrize("text", [
    RESULTS[:120],
    "<testsuites name=\"results\"></testsuites>",
    "",
])
def test_count_cases_refuses(tmp_path, text):
    with pytest.raises(BenchError):
        logicbench.count_cases(write(tmp_path, text))


def test_declared_cases(tmp_path):
    bench = tmp_path / "bench.py"
    bench.write_text("@cocotb.test()\nasync def one(dut):\n    pass\n\n\n# @cocotb.test()\n"
                     "@cocotb.test()\nasync def two(dut):\n    pass\n")
    assert logicbench.declared_cases(bench) == 2


def test_reset_test_counts_undriven_outputs():
    require("iverilog")
    require("vvp")
    unknown = logicbench.reset_test(BUILD / "xstub", [ROOT / "tests/cases/tx_ctrl_xstub.sv"])
    assert unknown == 9


def test_bench_fails_without_simulator(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", "")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logicbench.main([]) != 0


def test_cocotb_compile_error_fails(monkeypatch, tmp_path):
    require("iverilog")
    broken = tmp_path / "broken.sv"
    broken.write_text("module tx_ctrl (input logic a);\n  assign b =\nendmodule\n")
    monkeypatch.setattr(logicbench, "SOURCES", [broken])
    with pytest.raises(BenchError):
        logicbench.cocotb_bench(tmp_path)


def test_reset_test_without_simulator(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(LogicSimError):
        logicbench.reset_test(BUILD / "no_tool")
