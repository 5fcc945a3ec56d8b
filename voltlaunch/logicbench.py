"""Command bench `logic`: the Icarus reset test and the cocotb bench of tx_ctrl."""

import os
import re
import resource
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from voltlaunch.logicsim import LogicSimError, figures, integer, tool

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TB = ROOT / "tb"
SOURCES = [RTL / name for name in ("tx_ser32.sv", "tx_prbs.sv", "tx_regs.sv", "tx_segmap.sv", "tx_cal.sv",
                                   "tx_seq.sv", "tx_ctrl.sv")]
RESET_TEST = TB / "tx_ctrl_reset_test.sv"
BENCH_MODULE = "tx_ctrl_bench"
BENCH_FILE = TB / f"{BENCH_MODULE}.py"


class BenchError(RuntimeError):
    pass


def workdir():
    return Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")


def reset_test(directory, sources=SOURCES, test=RESET_TEST):
    """Compile and run the reset test; returns the count of unknown output bits."""
    directory.mkdir(parents=True, exist_ok=True)
    image = directory / "tx_ctrl_reset_test.vvp"
    image.unlink(missing_ok=True)
    built = subprocess.run([tool("iverilog"), "-g2012", "-I", str(RTL), "-s", "tx_ctrl_reset_test",
                            "-o", str(image), str(test), *map(str, sources)], capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"reset test did not compile: {built.stdout}{built.stderr}".strip())
    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True)
    log = run.stdout + run.stderr
    (directory / "reset_test.log").write_text(log)
    if run.returncode != 0:
        raise BenchError(f"reset test exited with {run.returncode}")
    return integer(figures(log, ("unknown_outputs",))["unknown_outputs"], "unknown_outputs")


def cocotb_bench(directory):
    """Build and run the cocotb bench; returns its JUnit results file and its log."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as exc:
        raise BenchError("cocotb is not installed") from exc
    tool("iverilog")
    tool("vvp")
    build = directory / "cocotb"
    results = build / "results.xml"
    log = build / "sim.log"
    results.unlink(missing_ok=True)
    log.unlink(missing_ok=True)

    # the runner hands sys.path to the simulator as its PYTHONPATH
    for path in (str(ROOT), str(TB)):
        if path not in sys.path:
            sys.path.insert(0, path)

    runner = get_runner("icarus")
    try:
        runner.build(sources=SOURCES, includes=[RTL], hdl_toplevel="tx_ctrl", build_dir=build,
                     timescale=("1ns", "1ps"), always=True, log_file=build / "build.log")
        runner.test(test_module=BENCH_MODULE, hdl_toplevel="tx_ctrl", build_dir=build, test_dir=build,
                    results_xml=str(results.resolve()), seed=1, log_file=log)
    except (RuntimeError, subprocess.SubprocessError) as exc:
        raise BenchError(f"cocotb run failed ({exc}), see {build}") from exc
    if not results.is_file():
        raise BenchError("the cocotb bench wrote no results")
    return results, log.read_text() if log.is_file() else ""


def declared_cases(path=BENCH_FILE):
    return len(re.findall(r"^@cocotb\.test\(", Path(path).read_text(), re.MULTILINE))


def count_cases(results):
    """Cases and failed cases of a JUnit results file."""
    try:
        tree = ElementTree.parse(results)
    except ElementTree.ParseError as exc:
        raise BenchError(f"unparsed results file {results}") from exc
    cases = tree.getroot().findall(".//testcase")
    if not cases:
        raise BenchError(f"no test case in {results}")
    failed = [case for case in cases if case.find("failure") is not None or case.find("error") is not None]
    return len(cases), len(failed), [case.get("name") for case in failed]


LATCH_CELL = re.compile(r"^\s+\d+\s+\$_?(dlatch|DLATCH|sr|SR_|dlatchsr|DLATCHSR)", re.MULTILINE)
CHECK_PROBLEMS = re.compile(r"Found and reported (\d+) problems")


def synthesise(directory, sources=SOURCES, top="tx_ctrl"):
    """Yosys synthesis of the logic; returns the log."""
    directory.mkdir(parents=True, exist_ok=True)
    log = directory / "synth.log"
    names = " ".join(str(source) for source in sources)
    script = f"read_slang -I {RTL} {names}; synth -top {top}; check; stat"
    run = subprocess.run([tool("yosys"), "-q", "-l", str(log), "-p", script], capture_output=True, text=True)
    text = log.read_text() if log.is_file() else ""
    if run.returncode != 0:
        raise BenchError(f"yosys exited with {run.returncode}: {run.stderr.strip()[-400:]}")
    return text


def synth_problems(log):
    """Latches, combinational loops (read_slang turns an incomplete assignment into one) and errors."""
    problems = []
    if "End of script" not in log:
        problems.append("synthesis did not finish")
    problems += [f"latch cell: {match.group(0).strip()}" for match in LATCH_CELL.finditer(log)]
    problems += [line.strip() for line in log.splitlines()
                 if "Latch inferred" in line or "logic loop" in line or line.startswith("ERROR")]
    checks = CHECK_PROBLEMS.findall(log)
    if not checks:
        problems.append("no check report")
    problems += [f"check reported {count} problems" for count in checks if int(count)]
    return problems


def synth_main(directory):
    try:
        problems = synth_problems(synthesise(directory / "synth"))
    except (BenchError, LogicSimError) as exc:
        print(f"logicbench: {exc}", file=sys.stderr)
        return 2
    for problem in problems:
        print(f"FAIL {problem}")
    print(f"synth_problems = {len(problems)}")
    return 1 if problems else 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    directory = workdir()
    if argv == ["--synth"]:
        return synth_main(directory)
    if argv:
        print("usage: python3 -m voltlaunch.logicbench [--synth]", file=sys.stderr)
        return 2
    directory.mkdir(parents=True, exist_ok=True)
    try:
        unknown = reset_test(directory / "reset")
        results, log = cocotb_bench(directory)
        cases, failures, failed = count_cases(results)
        if cases != declared_cases():
            raise BenchError(f"{cases} results for {declared_cases()} cases, the simulation stopped early")
        flagged = integer(figures(log, ("cal_fail_flagged",))["cal_fail_flagged"], "cal_fail_flagged")
    except (BenchError, LogicSimError) as exc:
        print(f"logicbench: {exc}", file=sys.stderr)
        return 2
    except subprocess.SubprocessError as exc:
        print(f"logicbench: simulator run failed: {exc}", file=sys.stderr)
        return 2

    for name in failed:
        print(f"failed case: {name}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"unknown_outputs = {unknown}")
    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"cal_fail_flagged = {flagged}")
    print(f"cpu_seconds = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"peak_memory_mb = {usage.ru_maxrss / 1024:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
