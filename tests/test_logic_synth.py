from pathlib import Path

import pytest

from tests.tools import require
from voltlaunch import logicbench
from voltlaunch.logicbench import BenchError
from voltlaunch.logicsim import LogicSimError

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "logic" / "test_synth"

STAT = """
=== tx_ctrl ===
       12 cells
        4   $_DFF_PN0_
        8   $_AND_
Found and reported 0 problems.
End of script.
"""


def test_tx_ctrl_synthesises_without_latch():
    require("yosys")
    log = logicbench.synthesise(BUILD / "tx_ctrl")
    assert logicbench.synth_problems(log) == []
    assert "$_DFF_PN0_" in log


def test_latch_probe_is_reported():
    require("yosys")
    log = logicbench.synthesise(BUILD / "probe", [ROOT / "tests/cases/latch_probe.sv"], "latch_probe")
    assert logicbench.synth_problems(log)


def test_stat_without_problems():
    assert logicbench.synth_problems(STAT) == []


@pytest.mark.parametrize("log", [
    STAT.replace("$_AND_", "$_DLATCH_P_"),
    STAT.replace("4   $_DFF_PN0_", "4   $dlatch"),
    STAT.replace("0 problems", "2 problems"),
    STAT.replace("End of script.", ""),
    STAT.replace("Found and reported 0 problems.", ""),
    STAT + "ERROR: Module `tx_seq' not found\n",
])
def test_bad_logs_are_reported(log):
    assert logicbench.synth_problems(log)


def test_missing_yosys(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(LogicSimError):
        logicbench.synthesise(BUILD / "no_tool")


def test_syntax_error_fails(tmp_path):
    require("yosys")
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken (input logic a, output logic b);\n  assign b = a\nendmodule\n")
    with pytest.raises(BenchError):
        logicbench.synthesise(tmp_path, [broken], "broken")
