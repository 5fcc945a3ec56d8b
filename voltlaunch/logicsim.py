"""Calibration and segment map of the lane logic run in Icarus for the corner benches."""

import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TB = ROOT / "tb"

CODES = 512
SEL_BITS = 144
PRESETS = {"short": 0, "long": 1, "ffe_off": 2}

CAL_SOURCES = [TB / "tx_cal_bench.sv", RTL / "tx_cal.sv"]
PRESET_SOURCES = [TB / "tx_preset_bench.sv", RTL / "tx_regs.sv", RTL / "tx_segmap.sv"]

FIGURE = re.compile(r"^(\w+) = (.*)$")


class LogicSimError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise LogicSimError(f"{name} not found on PATH")
    return path


def compile_bench(top, sources, workdir):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for source in sources:
        if not Path(source).is_file():
            raise LogicSimError(f"missing source {source}")
    image = workdir / f"{top}.vvp"
    image.unlink(missing_ok=True)
    result = subprocess.run([tool("iverilog"), "-g2012", "-I", str(RTL), "-s", top, "-o", str(image),
                             *map(str, sources)], capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise LogicSimError(f"iverilog failed on {top}: {result.stdout}{result.stderr}".strip())
    return image


def run_bench(image, plusargs, workdir):
    result = subprocess.run([tool("vvp"), "-n", str(Path(image).resolve()), *plusargs], capture_output=True, text=True,
                            cwd=workdir)
    text = result.stdout + result.stderr
    (Path(workdir) / f"{Path(image).stem}.log").write_text(text)
    if result.returncode != 0:
        raise LogicSimError(f"vvp exited with {result.returncode} on {image}")
    return text


def figures(text, names):
    """The `name = value` lines of a bench log, each of the given names exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise LogicSimError(f"repeated figure line {line!r}")
            found[match.group(1)] = match.group(2).strip()
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicSimError("missing figure lines: " + ", ".join(missing))
    return found


def integer(value, name):
    if not re.fullmatch(r"\d+", value):
        raise LogicSimError(f"unparsed {name} value {value!r}")
    return int(value)


def flag(value, name):
    number = integer(value, name)
    if number not in (0, 1):
        raise LogicSimError(f"{name} is {number}, not 0 or 1")
    return number


def bits(value, name):
    """A bus printed MSB first, returned as a list indexed by bit."""
    if not re.fullmatch(f"[01]{{{SEL_BITS}}}", value):
        raise LogicSimError(f"unparsed {name} bus {value!r}")
    return [int(bit) for bit in reversed(value)]


def parse_calibration(text):
    found = figures(text, ("pu", "pd", "done", "fail", "decisions", "control_errors", "step"))
    result = {"pu": integer(found["pu"], "pu"), "pd": integer(found["pd"], "pd"),
              "done": flag(found["done"], "done"), "fail": flag(found["fail"], "fail"),
              "decisions": integer(found["decisions"], "decisions")}
    for side in ("pu", "pd"):
        if result[side] >= CODES:
            raise LogicSimError(f"{side} code {result[side]} outside the trim range")
    if integer(found["control_errors"], "control_errors"):
        raise LogicSimError(f"replica controls wrong at {found['control_errors']} decisions")
    step = integer(found["step"], "step")
    if step not in (1, 2):
        raise LogicSimError(f"calibration step {step} is neither 1 nor 2")
    result["step"] = step
    return result


def parse_selects(text):
    found = figures(text, ("counts", "sum_ok", "settled", "sel", "sel_b"))
    counts = found["counts"].split()
    if len(counts) != 4:
        raise LogicSimError(f"unparsed counts {found['counts']!r}")
    result = {"counts": tuple(integer(count, "counts") for count in counts),
              "sel": bits(found["sel"], "sel"), "sel_b": bits(found["sel_b"], "sel_b"),
              "sum_ok": flag(found["sum_ok"], "sum_ok")}
    if not flag(found["settled"], "settled"):
        raise LogicSimError("segment map had not settled when it was read")
    return result


def decision_table(decisions, name):
    table = list(decisions)
    if len(table) != CODES:
        raise LogicSimError(f"{name}: {len(table)} decisions, need {CODES}")
    for code, value in enumerate(table):
        if value not in (0, 1):
            raise LogicSimError(f"{name}: decision {value!r} at code {code} is not a boolean")
    return [int(value) for value in table]


def calibrate(pullup_decisions, pulldown_decisions, workdir):
    """Run tx_cal with cmp_q taken from the tables, step 1 at the pull-up code and step 2 at the pull-down code.

    Without a pull-down table every step-2 decision is 0, so only pu is meaningful, and done and
    fail then tell whether step 1 finished and whether it failed.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    plusargs = []
    for name, decisions in (("pu_table", pullup_decisions), ("pd_table", pulldown_decisions)):
        if decisions is None and name == "pd_table":
            continue
        path = workdir / f"{name}.mem"
        path.write_text("".join(f"{value}\n" for value in decision_table(decisions, name)))
        plusargs.append(f"+{name}={path.resolve()}")
    image = compile_bench("tx_cal_bench", CAL_SOURCES, workdir)
    result = parse_calibration(run_bench(image, plusargs, workdir))
    if pulldown_decisions is None:
        # step 2 always ends at code 0 with cal_fail here, so only a step-1 failure counts
        result["done"] = int(result["done"] or result["step"] == 2)
        result["fail"] = int(result["fail"] and result["step"] == 1)
    del result["step"]
    return result


def preset_selects(which, workdir):
    """Selects that tx_regs and tx_segmap drive from reset with a stored preset selected."""
    if which not in PRESETS:
        raise LogicSimError(f"unknown preset {which!r}, expected one of {', '.join(PRESETS)}")
    workdir = Path(workdir)
    image = compile_bench("tx_preset_bench", PRESET_SOURCES, workdir)
    return parse_selects(run_bench(image, [f"+preset={PRESETS[which]}"], workdir))


def pullup_decisions(r_pu, r_ref, tap):
    """cmp_q of step 1 at each code: the replica node VDD Rref/(Rpu + Rref) above the tap."""
    return [int(r_ref / (r + r_ref) > tap) for r in r_pu]


def pulldown_decisions(r_pd, r_pu, tap):
    """cmp_q of step 2 at each code, against a pull-up of r_pu: VDD Rpd/(Rpu + Rpd) above the tap."""
    return [int(r / (r_pu + r) > tap) for r in r_pd]
