import shutil
import subprocess
from pathlib import Path

import pytest

from voltlaunch import flowbench, runs
from voltlaunch.runs import BenchError

CASES = Path(__file__).resolve().parent / "cases"


def copy_with(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


# Corner slack

def test_worst_setup_at_slow_and_hold_at_fast():
    slacks = flowbench.corner_slacks(CASES / "flow_slack_slow_setup.rpt")
    assert flowbench.worst(slacks, "setup") == pytest.approx(-0.214)
    assert flowbench.worst(slacks, "hold") == pytest.approx(0.1098)
    assert slacks["fast"]["setup"] == pytest.approx(1.0139)


def test_worst_setup_at_fast_and_hold_at_slow():
    slacks = flowbench.corner_slacks(CASES / "flow_slack_fast_setup.rpt")
    assert flowbench.worst(slacks, "setup") == pytest.approx(0.0803)
    assert flowbench.worst(slacks, "hold") == pytest.approx(-0.031)


def test_garbled_slack_line_fails():
    with pytest.raises(BenchError, match="unreadable line"):
        flowbench.corner_slacks(CASES / "flow_slack_garbled.rpt")


def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(BenchError, match="no corner slack report"):
        flowbench.corner_slacks(tmp_path / "6_corner_slack.rpt")


def test_missing_corner_fails(tmp_path):
    path = copy_with(tmp_path, "flow_slack_slow_setup.rpt", "fast hold 0.1098\n", "")
    with pytest.raises(BenchError, match="no fast hold"):
        flowbench.corner_slacks(path)


def test_unconstrained_corner_fails(tmp_path):
    path = copy_with(tmp_path, "flow_slack_slow_setup.rpt", "fast setup 1.0139",
                     "fast setup 1000000000000000019884624838656.0000")
    with pytest.raises(BenchError, match="no constrained path"):
        flowbench.corner_slacks(path)


# Routing

def test_last_violation_count_is_taken():
    assert flowbench.route_violations(CASES / "flow_route.log") == 3


def test_route_log_without_count_fails(tmp_path):
    path = copy_with(tmp_path, "flow_route.log", "Number of violations", "Number of shapes")
    with pytest.raises(BenchError, match="no violation count"):
        flowbench.route_violations(path)


def test_unfinished_route_fails(tmp_path):
    path = copy_with(tmp_path, "flow_route.log", "[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(BenchError, match="did not finish"):
        flowbench.route_violations(path)


# Derate and metrics

def test_derate_of_cells_and_nets():
    flowbench.check_derate(CASES / "flow_final.sdc")
    found = flowbench.derates("set_timing_derate -cell_delay -late 1.0500\n")
    assert found == {("cell_delay", "late"): 1.05}


@pytest.mark.parametrize("old, new", [
    ("set_timing_derate -late 1.0500\n", ""),
    ("-early 0.9500", "-early 1.0500"),
    ("-late 1.0500", "-cell_delay -late 1.0500"),
])
def test_missing_derate_fails(tmp_path, old, new):
    with pytest.raises(BenchError):
        flowbench.check_derate(copy_with(tmp_path, "flow_final.sdc", old, new))


def test_garbled_derate_fails(tmp_path):
    with pytest.raises(BenchError, match="unreadable derate"):
        flowbench.check_derate(copy_with(tmp_path, "flow_final.sdc", "-late 1.0500", "-late 1.05.00"))


def test_final_metrics():
    assert flowbench.final_metrics(CASES / "flow_report.json") == {"cells": 4190, "area_um2": 32105.8}


def test_metrics_without_area_fail(tmp_path):
    path = copy_with(tmp_path, "flow_report.json", "__area__stdcell", "__area__macro")
    with pytest.raises(BenchError, match="unreadable final metrics"):
        flowbench.final_metrics(path)


# The whole bench

def flow_tree(tmp_path):
    for folder, case, name in [("reports", "flow_slack_fast_setup.rpt", "6_corner_slack.rpt"),
                               ("logs", "flow_route.log", "5_2_route.log"),
                               ("logs", "flow_report.json", "6_report.json"),
                               ("results", "flow_final.sdc", "6_final.sdc")]:
        target = tmp_path / folder / flowbench.DESIGN / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, target)
    return tmp_path


def test_figures_from_a_flow_tree(tmp_path):
    out = flowbench.figures(flow_tree(tmp_path))
    assert out["setup_slack_ns"] == pytest.approx(0.0803)
    assert out["hold_slack_ns"] == pytest.approx(-0.031)
    assert out["hold_slack_slow_ns"] == pytest.approx(-0.031)
    assert out["route_violations"] == 3
    assert out["cells"] == 4190


def test_missing_report_in_tree_fails(tmp_path):
    (flow_tree(tmp_path) / "logs" / flowbench.DESIGN / "5_2_route.log").unlink()
    with pytest.raises(BenchError, match="no detailed route log"):
        flowbench.figures(tmp_path)


@pytest.mark.parametrize("error", [
    BenchError("make exited 2, see flow.log"),
    subprocess.TimeoutExpired(["make"], 2400),
])
def test_failed_or_timed_out_flow_fails_the_bench(monkeypatch, tmp_path, capsys, error):
    def run_flow(directory):
        raise error

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(flowbench, "run_flow", run_flow)
    assert flowbench.main() == 1
    captured = capsys.readouterr()
    assert "bench flow failed" in captured.err
    assert "setup_slack_ns" not in captured.out


def test_flow_without_flow_scripts_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    with pytest.raises(BenchError, match="no OpenROAD flow"):
        flowbench.run_flow(tmp_path / "work")


def test_make_failure_is_an_error(monkeypatch, tmp_path):
    calls = []

    def run(command, cwd, log, timeout):
        calls.append(command)
        raise runs.BenchError(f"{command[0]} exited 2, see {log}")

    flow_home = tmp_path / "orfs"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("all:\n")
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    monkeypatch.setenv("VOLTLAUNCH_LEDGER", str(tmp_path / "ledger"))
    monkeypatch.setattr(flowbench.runs, "run", run)
    monkeypatch.setattr(flowbench.shutil, "which", lambda name: f"/usr/bin/{name}")
    with pytest.raises(BenchError, match="make exited 2"):
        flowbench.run_flow(tmp_path / "work")
    assert f"WORK_HOME={tmp_path / 'work'}" in calls[0]
