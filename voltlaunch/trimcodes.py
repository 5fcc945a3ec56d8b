"""Trim codes of a corner as the chip finds them: replica sweeps of the calibration front end,
then the calibration RTL (tx_cal) in Icarus against them."""

import re
from pathlib import Path

import numpy as np

from voltlaunch import fetcards, logicsim, memory, parts, ports, runs

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("seg_out", "cal_sw", "rep_wire", "vref_div", "cmp_sa")
LEVEL = ROOT / "spice" / "levels" / "cal_front.spice"

CODES = ports.CODES
BITS = ports.TRIM_BITS
REFERENCE_OHM = 1200.0
PROBE_POINTS = 4

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"
LOG_ERRORS = re.compile(r"error|fatal|singular|too small|no convergence|aborted|unknown subckt|"
                        r"not found|no such vector|cannot|undefined|mismatched", re.IGNORECASE)


class CalError(runs.BenchError):
    pass


# decks and ngspice

def cell_paths():
    return [ROOT / "spice" / f"{cell}.spice" for cell in CELLS]


def deck_head(title, header, netlists, extra=()):
    paths = [Path(header), *map(Path, netlists), *map(Path, extra), LEVEL]
    for path in paths:
        if not path.is_file():
            raise CalError(f"missing deck input {path}")
    return [f"* {title}"] + [f".include {path.resolve()}" for path in paths] + [""]


def simulate(deck, text, gb=None, priority=memory.DRIVER_PRIORITY, timeout=3600, kit_gb=None):
    """Writes and runs one deck in its folder on shared model cards, booking gb in the memory
    ledger while it runs (kit_gb where the deck stays on the kit's subcircuits, nothing without
    gb); returns the log as it stands."""
    deck = Path(deck)
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(text)
    (deck.parent / ".spiceinit").write_text(SPICEINIT)
    if not fetcards.share(deck) and gb is not None:
        gb = max(gb, kit_gb or memory.KIT_CARDS_GB)
    log = deck.with_suffix(".log")
    try:
        if gb is None:
            code = parts.run_child(["ngspice", "-b", deck.name], deck.parent, log, timeout)
        else:
            with memory.booking(gb, priority=priority):
                code = parts.run_child(["ngspice", "-b", deck.name], deck.parent, log, timeout)
    except FileNotFoundError as error:
        raise CalError("ngspice not found") from error
    output = log.read_text(errors="replace")
    if code != 0:
        raise CalError(f"ngspice exited with {code}, see {log}")
    return output


def run_ngspice(deck, text, gb=None, priority=memory.DRIVER_PRIORITY, timeout=3600, kit_gb=None):
    """simulate, refusing any error line of the log."""
    output = simulate(deck, text, gb, priority, timeout, kit_gb)
    check_log(output, Path(deck).with_suffix(".log"))
    return output


def check_log(text, where="ngspice log"):
    for line in text.splitlines():
        if LOG_ERRORS.search(line):
            raise CalError(f"ngspice reported '{line.strip()}' in {where}")


def read_table(path, columns):
    """Rows of a wrdata file written with wr_singlescale and wr_vecnames, scale first."""
    path = Path(path)
    if not path.is_file():
        raise CalError(f"missing simulation output {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise CalError(f"{path} is empty")
    header = lines[0].split()
    if len(header) != columns:
        raise CalError(f"{path}: header {header} has {len(header)} columns, need {columns}")
    rows = []
    for line in lines[1:]:
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise CalError(f"{path}: unparsed line {line!r}") from error
        if len(values) != columns or not all(np.isfinite(values)):
            raise CalError(f"{path}: bad line {line!r}")
        rows.append(values)
    if not rows:
        raise CalError(f"{path} holds no rows")
    return np.array(rows)


def rail(node, high, vdd):
    return f"r{node} {node} {'vdd' if high else '0'} 1k"


def code_bits(code):
    if not 0 <= code < CODES:
        raise CalError(f"trim code {code} outside 0 to {CODES - 1}")
    return [(code >> bit) & 1 for bit in range(BITS)]


# replica sweeps

def front_instance():
    return ("xcal zq cmp_clk q valid pgr ngr zq_en zq_enb tap_sel tap_selb "
            + " ".join(f"pub{bit}" for bit in range(BITS)) + " "
            + " ".join(f"pd{bit}" for bit in range(BITS)) + " vdd 0 cal_front")


def swept_bit(node, bit, vdd, invert):
    """A trim line following bit `bit` of the swept code source, through 1 kohm."""
    value = (f"(floor((v(code) + 0.25)/{2 ** bit}) - 2*floor((v(code) + 0.25)/{2 ** (bit + 1)}))")
    if invert:
        value = f"(1 - {value})"
    return [f"b{node} {node}_src 0 v = {vdd:g}*{value}", f"r{node} {node}_src {node} 1k"]


def sweep_deck(step, header, netlists, vdd, pu=None, last=CODES - 1, cold=False):
    title = f"voltlaunch replica sweep, {'pull-up' if step == 1 else 'pull-down'} step"
    lines = deck_head(title, header, netlists)
    lines += [
        f"vsupply vdd 0 {vdd:g}",
        front_instance(),
        f"rref zq 0 {REFERENCE_OHM:g}",
        "",
        "* step controls, the strobe low so that cmp_sa rests in reset",
        rail("cmp_clk", 0, vdd),
        rail("pgr", 0, vdd),
        rail("ngr", step == 2, vdd),
        rail("zq_en", step == 1, vdd),
        rail("zq_enb", step == 2, vdd),
        rail("tap_sel", step == 2, vdd),
        rail("tap_selb", step == 1, vdd),
        "",
        "* trim lines, the swept side following the code source",
        "vcode code 0 0",
    ]
    for bit in range(BITS):
        if step == 1:
            lines += swept_bit(f"pub{bit}", bit, vdd, invert=True)
            lines.append(rail(f"pd{bit}", 0, vdd))
        else:
            lines.append(rail(f"pub{bit}", not code_bits(pu)[bit], vdd))
            lines += swept_bit(f"pd{bit}", bit, vdd, invert=False)
    # KLU takes a few percent off the sweep. A cold sweep (warm_start_holds) goes straight to
    # gmin stepping at every point.
    lines += ["", ".option klu"] + ([".option noopiter"] if cold else [])
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
        f"dc vcode 0 {last} 1",
        "rusage all",
        "wrdata sweep.txt v(code) v(xcal.inp) v(xcal.inn) v(xcal.node)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def decisions_from_table(table):
    """cmp_q of an ideal comparator at each code: 1 when the sensed node is above the tap."""
    if table.shape[1] != 5:
        raise CalError(f"sweep table has {table.shape[1]} columns, need 5")
    codes = np.rint(table[:, 1]).astype(int)
    if len(codes) != CODES or not np.array_equal(codes, np.arange(CODES)):
        raise CalError(f"sweep covers {len(codes)} points, not codes 0 to {CODES - 1} in order")
    if np.any(np.abs(table[:, 1] - codes) > 1e-3):
        raise CalError("sweep points are not on whole codes")
    return [bool(value) for value in table[:, 2] > table[:, 3]]


def run_sweep(workdir, step, header, netlists, vdd, pu=None, cold=False):
    folder = Path(workdir) / f"sweep_step{step}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sweep.txt").unlink(missing_ok=True)
    run_ngspice(folder / "sweep.sp", sweep_deck(step, header, netlists, vdd, pu, cold=cold))
    return read_table(folder / "sweep.txt", 5)


def gmin_fallbacks(log, points):
    """Points of a sweep of the given length that fell back on gmin stepping, from its log."""
    count = log.count("Starting dynamic gmin stepping")
    if count > points:
        raise CalError(f"{count} gmin stepping runs in a sweep of {points} points")
    return count


def warm_start_holds(workdir, header, netlists, vdd):
    """Whether the sweep's warm start from the previous point converges at this corner.

    At tt and ss it converges at almost every point. At ff it failed at every one, and each point
    then spent 100 iterations on a failed plain Newton start before gmin stepping, so the sweep
    took 166 iterations a point. noopiter goes straight to gmin stepping, 66 a point, and gave
    the same table to the last digit, but it skips the warm start as well and made the tt sweep
    three times slower. The first PROBE_POINTS codes of the pull-up sweep tell the two apart."""
    folder = Path(workdir) / "sweep_probe"
    folder.mkdir(parents=True, exist_ok=True)
    log = run_ngspice(folder / "sweep.sp", sweep_deck(1, header, netlists, vdd, last=PROBE_POINTS - 1))
    return gmin_fallbacks(log, PROBE_POINTS) < PROBE_POINTS


def pullup_decisions(workdir, header, netlists, vdd, cold=False):
    return decisions_from_table(run_sweep(workdir, 1, header, netlists, vdd, cold=cold))


def pulldown_decisions(workdir, header, netlists, vdd, pu, cold=False):
    code_bits(pu)
    return decisions_from_table(run_sweep(workdir, 2, header, netlists, vdd, pu, cold=cold))


# codes

def corner_codes(workdir, corner, header=None, netlists=None, vdd=None, warm=None):
    """Codes, cal_done and cal_fail as tx_cal leaves them after both steps on the replica sweeps.

    Without a header, netlists or supply they come from the kit and the project's cells. warm is
    warm_start_holds of this corner, probed here when not given."""
    header, netlists, vdd = runs.corner_inputs(workdir, corner, CELLS, header, netlists, vdd)
    workdir = Path(workdir)
    if warm is None:
        warm = warm_start_holds(workdir, header, netlists, vdd)
    cold = not warm
    up = pullup_decisions(workdir, header, netlists, vdd, cold)
    first = logicsim.calibrate(up, None, workdir / "logic_step1")
    if first["fail"]:
        return {"pu": first["pu"], "pd": first["pd"], "done": first["done"], "fail": 1}
    down = pulldown_decisions(workdir, header, netlists, vdd, first["pu"], cold)
    both = logicsim.calibrate(up, down, workdir / "logic_step2")
    if both["pu"] != first["pu"]:
        raise CalError(f"pull-up code moved from {first['pu']} to {both['pu']} between the two runs")
    return {"pu": both["pu"], "pd": both["pd"], "done": both["done"], "fail": both["fail"]}


def calibrated_codes(workdir, corner, header=None, netlists=None, vdd=None, warm=None):
    """corner_codes of a calibration that finished without cal_fail; any other ending fails."""
    codes = corner_codes(workdir, corner, header, netlists, vdd, warm)
    if codes["fail"] or not codes["done"]:
        raise CalError(f"calibration on the replica sweep ended with done {codes['done']} and fail "
                       f"{codes['fail']} at codes {codes['pu']} and {codes['pd']}")
    return codes


def probed_codes(workdir, corner, header, netlist, vdd):
    """calibrated_codes of a bench, with warm_start_holds, which picks its decks' solver path."""
    inputs = runs.corner_inputs(workdir, corner, CELLS, header, netlist, vdd)
    warm = warm_start_holds(workdir, *inputs)
    return calibrated_codes(workdir, corner, *inputs, warm=warm), warm
