"""Command bench `flow`: tx_ctrl through the stock OpenROAD flow, figures from its own reports."""

import json
import os
import re
import shutil
import sys
from pathlib import Path

from voltlaunch import memory, runs

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = Path("sky130hd") / "tx_ctrl" / "base"
CORNERS = ("slow", "fast")
OUTPUTS = ("logs", "objects", "reports", "results")

# openroad peaks near 1.1 GB in detailed routing. The booking goes ahead of every waiting deck,
# because the lane benches keep the ledger full for most of a sign-off run and the flow would
# otherwise wait past its time bound.
FLOW_GB = 1.2
FLOW_PRIORITY = memory.SHORT_PRIORITY
TIMEOUT_S = 35 * 60

CORNER_LINE = re.compile(r"^(\w+) (setup|hold) (-?\d+\.\d+)$")
VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DERATE_LINE = re.compile(r"^set_timing_derate\b.*$", re.MULTILINE)
DERATE = {"early": 0.95, "late": 1.05}

# Worst slack of a corner with no constrained path (OpenSTA's infinity)
NO_PATH_NS = 1e3


def workdir():
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    return Path(signoff_dir) / "orfs" if signoff_dir else ROOT / "build" / "flow"


def corner_slacks(path):
    """{corner: {'setup': ns, 'hold': ns}} from the per-corner report of the final session."""
    path = Path(path)
    if not path.is_file():
        raise runs.BenchError(f"no corner slack report {path}")
    slacks = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        match = CORNER_LINE.match(line.strip())
        if not match:
            raise runs.BenchError(f"unreadable line in {path.name}: {line!r}")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if abs(value) >= NO_PATH_NS:
            raise runs.BenchError(f"{corner} {check} has no constrained path in {path.name}")
        if check in slacks.setdefault(corner, {}):
            raise runs.BenchError(f"{corner} {check} given twice in {path.name}")
        slacks[corner][check] = value
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if check not in slacks.get(corner, {}):
                raise runs.BenchError(f"no {corner} {check} slack in {path.name}")
    return slacks


def worst(slacks, check):
    return min(slacks[corner][check] for corner in CORNERS)


def route_violations(path):
    """Violation count of the detailed router's last iteration."""
    path = Path(path)
    if not path.is_file():
        raise runs.BenchError(f"no detailed route log {path}")
    text = path.read_text(errors="replace")
    counts = VIOLATIONS_LINE.findall(text)
    if not counts:
        raise runs.BenchError(f"no violation count in {path.name}")
    if "Complete detail routing" not in text:
        raise runs.BenchError(f"detailed routing did not finish in {path.name}")
    return int(counts[-1])


def final_metrics(path):
    """Standard-cell count and area of the finished layout from the flow's metrics."""
    path = Path(path)
    if not path.is_file():
        raise runs.BenchError(f"no final metrics {path}")
    try:
        metrics = json.loads(path.read_text())
        cells = metrics["finish__design__instance__count__stdcell"]
        area = metrics["finish__design__instance__area__stdcell"]
    except (json.JSONDecodeError, KeyError) as error:
        raise runs.BenchError(f"unreadable final metrics {path.name}: {error}") from error
    if not isinstance(cells, int) or not isinstance(area, (int, float)):
        raise runs.BenchError(f"unreadable cell count or area in {path.name}")
    return {"cells": cells, "area_um2": float(area)}


def derates(text):
    """{(kind, side): factor} of the set_timing_derate lines of an SDC written by the flow."""
    found = {}
    for line in DERATE_LINE.findall(text):
        words = line.split()[1:]
        flags = [word[1:] for word in words[:-1] if word.startswith("-")]
        if len(flags) != len(words) - 1 or not set(flags) <= {"early", "late", "cell_delay", "net_delay"}:
            raise runs.BenchError(f"unreadable derate: {line!r}")
        try:
            factor = float(words[-1])
        except ValueError as error:
            raise runs.BenchError(f"unreadable derate: {line!r}") from error
        kinds = [flag for flag in flags if flag.endswith("_delay")] or ["cell_delay", "net_delay"]
        sides = [flag for flag in flags if flag in ("early", "late")]
        if len(sides) != 1:
            raise runs.BenchError(f"unreadable derate: {line!r}")
        for kind in kinds:
            found[(kind, sides[0])] = factor
    return found


def check_derate(path):
    """The final constraints must derate cells and nets by 5%, early and late."""
    path = Path(path)
    if not path.is_file():
        raise runs.BenchError(f"no final constraints {path}")
    found = derates(path.read_text())
    for kind in ("cell_delay", "net_delay"):
        for side, factor in DERATE.items():
            if found.get((kind, side)) != factor:
                raise runs.BenchError(f"{path.name} has no {side} derate of {factor} on {kind}")


def figures(directory):
    reports = directory / "reports" / DESIGN
    logs = directory / "logs" / DESIGN
    results = directory / "results" / DESIGN
    check_derate(results / "6_final.sdc")
    slacks = corner_slacks(reports / "6_corner_slack.rpt")
    out = {
        "setup_slack_ns": worst(slacks, "setup"),
        "hold_slack_ns": worst(slacks, "hold"),
        "route_violations": route_violations(logs / "5_2_route.log"),
    }
    for corner in CORNERS:
        out[f"setup_slack_{corner}_ns"] = slacks[corner]["setup"]
        out[f"hold_slack_{corner}_ns"] = slacks[corner]["hold"]
    out.update(final_metrics(logs / "6_report.json"))
    return out


def run_flow(directory, timeout=TIMEOUT_S):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise runs.BenchError(f"no OpenROAD flow at {flow_home}")
    if shutil.which("openroad") is None:
        raise runs.BenchError("openroad is not on PATH")

    # every run starts from nothing, so no stale report is read
    directory.mkdir(parents=True, exist_ok=True)
    for name in OUTPUTS:
        shutil.rmtree(directory / name, ignore_errors=True)

    # Yosys's abc hangs under a long TMPDIR, and make exports what its command line sets
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={directory}", f"FLOW_HOME={flow_home}", "TMPDIR=/tmp"]
    with memory.booking(FLOW_GB, priority=FLOW_PRIORITY):
        runs.run(command, directory, directory / "flow.log", timeout)


def main():
    directory = workdir()

    def bench():
        run_flow(directory)
        return figures(directory)

    return runs.bench_main("flow", bench)


if __name__ == "__main__":
    sys.exit(main())
