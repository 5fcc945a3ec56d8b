"""Trim sweep of one seg_out over all 512 codes per side at the lane corners and crossings, and the drv_out transient."""

import argparse
import os
import re
import resource
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq

from voltlaunch import fetcards, kit, memory, ports

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "seg_out_dc.sp"
CELL = ROOT / "spice" / "seg_out.spice"
WORKDIR = ROOT / "build" / "driver" / "trimsweep"
TRAN_WORKDIR = ROOT / "build" / "driver" / "drv_tran"
TRAN_BENCH = ROOT / "benches" / "drv_out_tran.sp"
TRAN_CELLS = [ROOT / "spice" / name for name in
              ("seg_sel.spice", "predrv.spice", "seg_out.spice", "out_stage.spice", "levels/drv_out.spice")]
TRAN_TRIM = "@TRIM@"
TRAN_RESULTS = ("swing_v", "p_rise_s", "p_fall_s", "n_rise_s", "n_fall_s",
                "skew_rise_s", "skew_fall_s", "skew_tap_s", "supply_power_w")

TARGET_OHM = 1200.0
CODES = ports.CODES
SEGMENTS = ports.SEGMENTS
PAD_POINTS = 21
PAD_STEP = 0.05
MID_INDEX = PAD_POINTS // 2

# leg termination of the level solve, half of the 100 ohm differential load
LOAD_OHM = 50.0


class SweepError(RuntimeError):
    pass


PRESETS_SVH = ROOT / "rtl" / "tx_presets.svh"
PRESET_LINE = re.compile(r"localparam\s+logic\s*\[4:0\]\s+LONG_(PRE|MAIN|POST|CANCEL)\s*=\s*5'd(\d+)\s*;")


def long_levels(path=PRESETS_SVH):
    """Pull-up segments of one leg at each pad level of the stored long preset, highest first.

    Main follows the bit, post and pre follow the bits before and after with the minus sign,
    and each cancel pair holds one segment up whatever the data."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"missing stored presets {path}")
    found = dict(PRESET_LINE.findall(path.read_text()))
    if set(found) != {"PRE", "MAIN", "POST", "CANCEL"}:
        raise SweepError(f"{path}: long preset incomplete, found {sorted(found)}")
    pre, main, post, cancel = (int(found[name]) for name in ("PRE", "MAIN", "POST", "CANCEL"))
    if pre + main + post + 2 * cancel != SEGMENTS:
        raise SweepError(f"{path}: long preset uses {pre + main + post + 2 * cancel} segments, not {SEGMENTS}")
    ups = {main * bit + post * (1 - before) + pre * (1 - after) + cancel
           for bit in (0, 1) for before in (0, 1) for after in (0, 1)}
    return tuple(sorted(ups, reverse=True))


# Pull-up segments of one leg at each pad level. The FFE-off setting is 17 +main and 7 -main,
# and the stored long preset (pre 0, main 16, post -8 now) gives 24, 16, 8 and 0. Leg N
# mirrors leg P, so these counts cover both legs.
LEVELS = {"ffe_off": (17, 7), "long": long_levels()}

# limits of the segment and the leg
SPARE_MIN = 10.0
STEP_MAX = 0.75
SHARE_MAX = 0.30
RATIO_SPREAD_MAX = 4.0
COVERAGE_FF = 1.5
ROUT_RANGE = (45.0, 55.0)
MAX_WORKERS = 7  # the three corners and four crossings at once, one ngspice thread each


CORNERS = kit.CORNERS
ALL_CORNERS = {**kit.CORNERS, **kit.CROSSINGS}


def corner_header(name, pdk_root):
    try:
        return kit.corner_header(name, pdk_root)
    except kit.KitError as error:
        raise SweepError(str(error)) from error


def compose_deck(bench_text, header_path, netlist_paths):
    title, _, body = bench_text.partition("\n")
    if not title.strip() or title.lstrip().startswith((".", "*")):
        raise SweepError("bench deck does not start with a title line")
    if isinstance(netlist_paths, (str, Path)):
        netlist_paths = [netlist_paths]
    includes = "".join(f".include {path}\n" for path in netlist_paths)
    return f"{title}\n.include {header_path}\n{includes}{body}"


# The kit's ngspice start-up settings. With them the sky130 device subcircuits of drv_out
# load in seconds instead of minutes, and the trim sweep currents move by less than 0.05%.
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"

ERROR_PATTERN = re.compile(r"error|fatal|singular|too small|no convergence|aborted|unknown subckt|not found",
                           re.IGNORECASE)


def run_ngspice(deck_path, log_path):
    """Run one deck in batch mode on shared model cards, booked in the memory ledger, and return
    its output, refusing any error."""
    rundir = Path(deck_path).parent
    (rundir / ".spiceinit").write_text(SPICEINIT)
    gb = memory.DRIVER_GB if fetcards.share(deck_path) else memory.KIT_CARDS_GB
    try:
        with memory.booking(gb, priority=memory.DRIVER_PRIORITY):
            result = subprocess.run(["ngspice", "-b", Path(deck_path).name], capture_output=True, text=True,
                                    timeout=1800, cwd=rundir)
    except FileNotFoundError as exc:
        raise SweepError("ngspice not found") from exc
    text = result.stdout + result.stderr
    Path(log_path).write_text(text)
    if result.returncode != 0:
        raise SweepError(f"ngspice exited with {result.returncode}, see {log_path}")
    bad = [line for line in text.splitlines() if ERROR_PATTERN.search(line)]
    if bad:
        raise SweepError(f"ngspice reported: {bad[0].strip()} (see {log_path})")
    return text


@dataclass
class Sweep:
    vdd: float
    pull_up: np.ndarray     # uA from VDD into the pad, [code, pad point]
    pull_down: np.ndarray   # uA from the pad into VSS, [code, pad point]
    share_up: np.ndarray    # transistor share of the pull-up dissipation at VDD/2, per code
    share_down: np.ndarray

    def pad_volts(self):
        return self.vdd / 2 + PAD_STEP * (np.arange(PAD_POINTS) - MID_INDEX)


def parse_sweep(text):
    vdd = None
    rows = {"pullup": {}, "pulldown": {}}
    shares = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "supply":
            vdd = _number(words, 1, line)
        elif words[0] in rows:
            if len(words) != 2 + PAD_POINTS:
                raise SweepError(f"sweep row with {len(words) - 2} points: {line!r}")
            code = _code(words, line, rows[words[0]])
            rows[words[0]][code] = [_number(words, index, line) for index in range(2, len(words))]
        elif words[0] == "share":
            if len(words) != 4:
                raise SweepError(f"unparsed share line {line!r}")
            code = _code(words, line, shares)
            shares[code] = (_number(words, 2, line), _number(words, 3, line))
    if vdd is None or not vdd > 0:
        raise SweepError("supply not reported")
    tables = []
    for side, found in rows.items():
        if len(found) != CODES:
            raise SweepError(f"{side}: {CODES - len(found)} codes missing")
        table = np.array([found[code] for code in range(CODES)])
        if not np.all(np.isfinite(table)) or np.any(table <= 0):
            raise SweepError(f"{side}: non-positive or non-finite current")
        tables.append(table)
    if len(shares) != CODES:
        raise SweepError(f"share: {CODES - len(shares)} codes missing")
    share = np.array([shares[code] for code in range(CODES)])
    if np.any(share < 0) or np.any(share >= 1):
        raise SweepError("transistor share outside 0 to 1")
    return Sweep(vdd, *tables, share[:, 0], share[:, 1])


def _code(words, line, seen):
    code = _number(words, 1, line)
    if code != int(code) or not 0 <= code < CODES or int(code) in seen:
        raise SweepError(f"bad or repeated code in {line!r}")
    return int(code)


def _number(words, index, line):
    try:
        value = float(words[index])
    except (IndexError, ValueError) as exc:
        raise SweepError(f"unparsed sweep line {line!r}") from exc
    if not np.isfinite(value):
        raise SweepError(f"non-finite value in {line!r}")
    return value


# pad current against pad voltage

def _curve(sweep, side, code):
    """Spline of the side's current in A against the pad voltage."""
    table = sweep.pull_up if side == "pu" else sweep.pull_down
    return CubicSpline(sweep.pad_volts(), table[code] * 1e-6)


def _root(function, volts):
    values = np.array([function(v) for v in volts])
    change = np.nonzero(np.sign(values[:-1]) != np.sign(values[1:]))[0]
    if len(change) != 1:
        raise SweepError("no single crossing inside the swept pad range")
    index = change[0]
    return brentq(function, volts[index], volts[index + 1], xtol=1e-9)


def balance_volts(sweep, code):
    """Pad voltage of the pull-up against TARGET_OHM to ground."""
    curve = _curve(sweep, "pu", code)
    return _root(lambda v: curve(v) - v / TARGET_OHM, sweep.pad_volts())


def resistance(sweep):
    """V/I of each code at its balance point, in ohm.

    The pull-up is taken against TARGET_OHM to ground and the pull-down at VDD/2, where it
    balances against a calibrated pull-up.
    """
    pull_up = np.empty(CODES)
    for code in range(CODES):
        volts = balance_volts(sweep, code)
        pull_up[code] = (sweep.vdd - volts) / float(_curve(sweep, "pu", code)(volts))
    pull_down = (sweep.vdd / 2) / (sweep.pull_down[:, MID_INDEX] * 1e-6)
    return {"pu": pull_up, "pd": pull_down}


def slope(sweep, side, code, volts=None):
    """dV/dI of one segment side at the given pad voltages (the sweep points by default), in ohm."""
    volts = sweep.pad_volts() if volts is None else np.asarray(volts, dtype=float)
    derivative = _curve(sweep, side, code).derivative()(volts)
    conductance = -derivative if side == "pu" else derivative
    if np.any(conductance <= 0):
        raise SweepError(f"{side} code {code}: current does not follow the pad voltage")
    return 1 / conductance


def level_volts(sweep, pu_code, pd_code, pull_ups):
    """Pad voltage of a leg with pull_ups of its 24 segments pulling up, into LOAD_OHM to VDD/2."""
    up = _curve(sweep, "pu", pu_code)
    down = _curve(sweep, "pd", pd_code)
    pull_downs = SEGMENTS - pull_ups

    def error(v):
        return pull_ups * up(v) - pull_downs * down(v) - (v - sweep.vdd / 2) / LOAD_OHM

    return _root(error, sweep.pad_volts())


def leg_levels(sweep, pu_code, pd_code):
    """Every operating level of the leg at the given codes, with the leg's dV/dI there."""
    levels = []
    for pattern, counts in LEVELS.items():
        for pull_ups in counts:
            volts = level_volts(sweep, pu_code, pd_code, pull_ups)
            segment = {"pu": float(slope(sweep, "pu", pu_code, [volts])[0]),
                       "pd": float(slope(sweep, "pd", pd_code, [volts])[0])}
            conductance = pull_ups / segment["pu"] + (SEGMENTS - pull_ups) / segment["pd"]
            levels.append({"pattern": pattern, "pull_ups": pull_ups, "volts": volts,
                           "segment": segment, "leg": 1 / conductance})
    return levels


def worst_from(values, center=50.0):
    """The value farthest from center."""
    values = list(values)
    if not values:
        raise SweepError("no values to pick the worst from")
    return max(values, key=lambda value: abs(value - center))


def ratios(sweep, r, pu_code, pd_code):
    """dV/dI at each level where the side drives, over its V/I at the balance point."""
    found = {"pu": [], "pd": []}
    for level in leg_levels(sweep, pu_code, pd_code):
        if level["pull_ups"] > 0:
            found["pu"].append(level["segment"]["pu"] / r["pu"][pu_code])
        if level["pull_ups"] < SEGMENTS:
            found["pd"].append(level["segment"]["pd"] / r["pd"][pd_code])
    return found


# code selection and steps

def nearest_code(r, target=TARGET_OHM):
    r = np.asarray(r, dtype=float)
    if r.shape != (CODES,) or not np.all(np.isfinite(r)):
        raise SweepError("need one finite resistance per code")
    return int(np.argmin(np.abs(r - target)))


def search_code(r, target=TARGET_OHM):
    """Code of the successive approximation of tx_cal, MSB first.

    A trial bit stays while R is still at or above the target, as the comparator keeps it.
    With the coarse bits on top, each coarse bit is decided with every bit below it at zero.
    """
    r = np.asarray(r, dtype=float)
    if r.shape != (CODES,) or not np.all(np.isfinite(r)):
        raise SweepError("need one finite resistance per code")
    code = 0
    for bit in reversed(range(ports.TRIM_BITS)):
        trial = code | (1 << bit)
        if r[trial] >= target:
            code = trial
    return code


def chosen_code(r, target, coarse_bits):
    """A code monotonic as a whole lands within a step of the search, so the nearest code stands
    for it; a split code takes the search itself."""
    return search_code(r, target) if coarse_bits else nearest_code(r, target)


def calibrated_codes(r, ratio_pu, ratio_pd, coarse_bits=None):
    """Codes the two calibration steps settle on with taps set from the mean ratios.

    The pull-up is balanced against TARGET_OHM at the first tap, so its V/I lands on
    TARGET_OHM / ratio_pu. The pull-down is balanced against that pull-up at the second tap,
    so it inherits the pull-up's quantisation.
    """
    coarse_bits = ports.COARSE_BITS if coarse_bits is None else coarse_bits
    pu = chosen_code(r["pu"], TARGET_OHM / ratio_pu, coarse_bits)
    pd = chosen_code(r["pd"], r["pu"][pu] * ratio_pu / ratio_pd, coarse_bits)
    return pu, pd


# split codes: the top coarse_bits are the coarse stage, the rest the fine stage

def fine_size(coarse_bits):
    if not 0 <= coarse_bits < ports.TRIM_BITS:
        raise SweepError(f"coarse bits must be 0 to {ports.TRIM_BITS - 1}, not {coarse_bits}")
    return 1 << (ports.TRIM_BITS - coarse_bits)


def same_stage(code, other, coarse_bits):
    """Whether two codes differ only in the fine stage."""
    return not coarse_bits or code // fine_size(coarse_bits) == other // fine_size(coarse_bits)


def stage_reversals(r, coarse_bits):
    """Steps that go the wrong way within each stage of the search, as (coarse, fine) counts.

    The coarse stage runs over the coarse settings with the fine bits at zero, the fine stage
    over the fine bits within each coarse setting. A code in one stage counts as fine only.
    """
    r = np.asarray(r, dtype=float)
    size = fine_size(coarse_bits)
    sign = 1 if weak_end(r) == 0 else -1
    coarse = 0
    if coarse_bits:
        heads = r[::size]
        coarse = int(np.count_nonzero(sign * np.diff(heads) >= 0))
    fine = int(sum(np.count_nonzero(sign * np.diff(r[start:start + size]) >= 0)
                   for start in range(0, CODES, size)))
    return coarse, fine


def coverage(r, coarse_bits):
    """Smallest fine range over the coarse step above it, over every coarse setting but the last."""
    if not coarse_bits:
        raise SweepError("a code of one stage has no coarse step")
    r = np.asarray(r, dtype=float)
    size = fine_size(coarse_bits)
    ratios = []
    for start in range(0, CODES - size, size):
        step = r[start] - r[start + size]
        if step == 0:
            raise SweepError(f"coarse step of zero at code {start}")
        ratios.append((r[start] - r[start + size - 1]) / step)
    return float(min(ratios))


def weak_end(r):
    """Code at the weak (high-resistance) end of the range."""
    return 0 if r[0] >= r[-1] else CODES - 1


def spare(r, code):
    """Share of the code range left beyond the chosen code, weak end first, in percent."""
    span = CODES - 1
    if weak_end(r) == 0:
        return 100 * code / span, 100 * (span - code) / span
    return 100 * (span - code) / span, 100 * code / span


def weak_half_step(r, coarse_bits=0):
    """Largest step between neighbouring codes of one search stage in the weak half, in percent of R."""
    r = np.asarray(r, dtype=float)
    half = CODES // 2
    ordered = r if weak_end(r) == 0 else r[::-1]
    steps = np.abs(np.diff(ordered[:half + 1])) / ordered[:half]
    if coarse_bits:
        inside = [same_stage(code, code + 1, coarse_bits) for code in range(half)]
        steps = steps[np.array(inside)]
    return float(100 * steps.max())


def step_at(r, code, coarse_bits=0):
    """Larger of the two steps next to a code within its search stage, in percent of R."""
    r = np.asarray(r, dtype=float)
    steps = [abs(r[other] - r[code]) / max(r[other], r[code])
             for other in (code - 1, code + 1) if 0 <= other < CODES and same_stage(code, other, coarse_bits)]
    return float(100 * max(steps))


def summarize(sweep, ratio_pu=None, ratio_pd=None, coarse_bits=None):
    """Figures of each side at one corner.

    Without mean ratios the chosen code is the one that reaches TARGET_OHM; with them it is
    the code that calibration settles on.
    """
    coarse_bits = ports.COARSE_BITS if coarse_bits is None else coarse_bits
    r = resistance(sweep)
    near = {side: chosen_code(r[side], TARGET_OHM, coarse_bits) for side in ("pu", "pd")}
    if ratio_pu is None or ratio_pd is None:
        codes = near
    else:
        codes = dict(zip(("pu", "pd"), calibrated_codes(r, ratio_pu, ratio_pd, coarse_bits)))
    levels = leg_levels(sweep, codes["pu"], codes["pd"])
    found = ratios(sweep, r, codes["pu"], codes["pd"])
    shares = {"pu": sweep.share_up, "pd": sweep.share_down}
    rows = {}
    for side in ("pu", "pd"):
        code = codes[side]
        low, high = spare(r[side], code)
        near_low, near_high = spare(r[side], near[side])
        mid = float(slope(sweep, side, code, [sweep.vdd / 2])[0])
        segment = [level["segment"][side] for level in levels
                   if (level["pull_ups"] if side == "pu" else SEGMENTS - level["pull_ups"]) > 0]
        rows[side] = {
            "code": code,
            "r_code": float(r[side][code]),
            "r_weak": float(r[side][weak_end(r[side])]),
            "r_strong": float(r[side][CODES - 1 - weak_end(r[side])]),
            "spare_weak": low,
            "spare_strong": high,
            "code_target": near[side],
            "spare_target": min(near_low, near_high),
            "step": weak_half_step(r[side], coarse_bits),
            "step_code": step_at(r[side], code, coarse_bits),
            "reversals": stage_reversals(r[side], coarse_bits),
            "coverage": coverage(r[side], coarse_bits) if coarse_bits else None,
            "leg_vi": float(r[side][code]) / SEGMENTS,
            "leg_dvdi_mid": mid / SEGMENTS,
            "leg_dvdi_min": min(segment) / SEGMENTS,
            "leg_dvdi_max": max(segment) / SEGMENTS,
            "ratio_min": min(found[side]),
            "ratio_max": max(found[side]),
            "ratios": found[side],
            "share_code": float(shares[side][code]),
            "share_max": float(shares[side].max()),
        }
    rows["leg"] = {"levels": levels, "worst": worst_from(level["leg"] for level in levels)}
    return rows


def mean_ratios(results):
    """Mean ratio of each side over every corner and level, and the largest deviation in percent."""
    out = {}
    for side in ("pu", "pd"):
        values = np.array([value for rows in results.values() for value in rows[side]["ratios"]])
        if values.size == 0:
            raise SweepError("no ratios to average")
        mean = float(values.mean())
        out[side] = (mean, float(100 * np.max(np.abs(values / mean - 1))))
    return out


def calibrate_all(sweeps, rounds=3, stored=False, coarse_bits=None):
    """Summaries at the calibrated codes, with the mean ratios they were set from.

    With stored, the codes come from MEAN_RATIO_PU and MEAN_RATIO_PD, as for a corner swept
    apart from the others, and the means returned are those of the swept corners.
    """
    if stored:
        results = {name: summarize(sweep, MEAN_RATIO_PU, MEAN_RATIO_PD, coarse_bits)
                   for name, sweep in sweeps.items()}
        return results, mean_ratios(results)
    results = {name: summarize(sweep, coarse_bits=coarse_bits) for name, sweep in sweeps.items()}
    for _ in range(rounds):
        means = mean_ratios(results)
        results = {name: summarize(sweep, means["pu"][0], means["pd"][0], coarse_bits)
                   for name, sweep in sweeps.items()}
    return results, mean_ratios(results)


SEG_OUT_INSTANCE = re.compile(r"^(X\S*\s.*\sseg_out)\s*$", re.MULTILINE | re.IGNORECASE)


def with_rcontact(bench_text, rcontact):
    """The bench with every seg_out instance given the poly contact resistance in ohm."""
    if rcontact is None:
        return bench_text
    if not rcontact > 0:
        raise SweepError(f"contact resistance must be positive, not {rcontact!r}")
    text, count = SEG_OUT_INSTANCE.subn(lambda match: f"{match.group(1)} rcontact={rcontact:g}", bench_text)
    if count == 0:
        raise SweepError("bench holds no seg_out instance to give the contact resistance")
    return text


POLY_SUMS = "@POLY_SUMS@"
POLY_MODEL = re.compile(r"sky130_fd_pr__(res_generic_po|res_high_po\w*|res_xhigh_po\w*)", re.IGNORECASE)
SIDE_INSTANCES = {"xup": "XRU", "xdn": "XRD"}


def cell_resistors(cell_text):
    """Name and kit model of every poly resistor in the seg_out subcircuit."""
    joined = re.sub(r"\n\+", " ", cell_text)
    inside = re.search(r"^\.subckt\s+seg_out\b.*?^\.ends\b", joined, re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not inside:
        raise SweepError("no seg_out subcircuit in the cell")
    found = []
    for line in inside.group(0).splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X"):
            continue
        model = next((POLY_MODEL.fullmatch(word) for word in words if POLY_MODEL.fullmatch(word)), None)
        if model:
            found.append((words[0].lower(), model.group(1).lower()))
    return found


def poly_sums(cell_text):
    """The sweep deck's two let lines that add the power in every poly resistor of a side.

    A resistor belongs to the pull-up when its name starts with XRU and to the pull-down with
    XRD; any other name fails, because its power would be counted as the transistors'.
    """
    terms = {side: [] for side in SIDE_INSTANCES}
    for name, model in cell_resistors(cell_text):
        side = next((side for side, prefix in SIDE_INSTANCES.items() if name.upper().startswith(prefix)), None)
        if side is None:
            raise SweepError(f"poly resistor {name} belongs to neither side (XRU or XRD)")
        if model == "res_generic_po":
            terms[side].append(f"@r.{side}.{name}.rsky130_fd_pr__res_generic_po[p]")
        else:
            terms[side] += [f"@r.{side}.{name}.x0.rhead[p]", f"@r.{side}.{name}.x0.rbody[p]"]
    for side, found in terms.items():
        if not found:
            raise SweepError(f"no poly resistor on the {side} side of seg_out")
    return (f"let pu_poly = {' + '.join(terms['xup'])}\n"
            f"  let pd_poly = {' + '.join(terms['xdn'])}")


def with_poly_sums(bench_text, cell_text):
    if bench_text.count(POLY_SUMS) != 1:
        raise SweepError(f"sweep bench holds {bench_text.count(POLY_SUMS)} poly-sum markers, not one")
    return bench_text.replace(POLY_SUMS, poly_sums(cell_text))


def sweep_corner(header_path, netlist_path, workdir, tag="sweep", rcontact=None):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for path in (header_path, netlist_path, BENCH):
        if not Path(path).is_file():
            raise SweepError(f"missing input {path}")
    deck = workdir / f"{tag}.sp"
    bench = with_poly_sums(with_rcontact(BENCH.read_text(), rcontact), Path(netlist_path).read_text())
    deck.write_text(compose_deck(bench, Path(header_path).resolve(),
                                 Path(netlist_path).resolve()))
    text = run_ngspice(deck, workdir / f"{tag}.log")
    if "done" not in text.split():
        raise SweepError(f"sweep did not finish, see {workdir / (tag + '.log')}")
    return parse_sweep(text)


def trim_codes(header_path, netlist_path, workdir):
    """Codes nearest 1200 ohm at the corner of the given header."""
    rows = summarize(sweep_corner(header_path, netlist_path, workdir))
    return {"pu": rows["pu"]["code"], "pd": rows["pd"]["code"],
            "r_pu": rows["pu"]["r_code"], "r_pd": rows["pd"]["r_code"]}


def parse_results(text, names):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "result":
            if len(words) != 3 or words[1] in found:
                raise SweepError(f"bad result line {line!r}")
            found[words[1]] = _number(words, 2, line)
    missing = [name for name in names if name not in found]
    if missing:
        raise SweepError("missing results: " + ", ".join(missing))
    return found


def standard_cells(pdk_root):
    try:
        return kit.standard_cells(pdk_root)
    except kit.KitError as error:
        raise SweepError(str(error)) from error


# Mean dV/dI over V/I ratios of the pull-up and pull-down that `make seg-sweep` settles on over
# all seven corners with the present seg_out (doc/seg_out_trim.md). A corner swept alone has no
# other corners to average over, so it is calibrated with these.
MEAN_RATIO_PU = 1.0188
MEAN_RATIO_PD = 1.0101


def corner_codes(sweep, coarse_bits=None):
    """Pull-up and pull-down codes that calibration settles on at the corner of one sweep."""
    return calibrated_codes(resistance(sweep), MEAN_RATIO_PU, MEAN_RATIO_PD, coarse_bits)


def fill_trim(bench_text, codes):
    """The bench with the trim levels of (pull-up, pull-down) codes in place of its marker."""
    if codes is None or len(codes) != 2:
        raise SweepError("the drv_out transient needs a pull-up and a pull-down code")
    if any(isinstance(code, bool) or not isinstance(code, (int, np.integer)) for code in codes):
        raise SweepError(f"trim codes must be integers, not {codes!r}")
    lines = bench_text.splitlines(keepends=True)
    marked = [index for index, line in enumerate(lines)
              if TRAN_TRIM in line and not line.lstrip().startswith("*")]
    if len(marked) != 1:
        raise SweepError(f"bench holds {len(marked)} trim markers outside comments, not one")
    try:
        levels = ports.trim_levels(int(codes[0]), int(codes[1]))
    except ValueError as error:
        raise SweepError(str(error)) from error
    nodes = " ".join("vpwr" if level else "0" for level in levels)
    lines[marked[0]] = lines[marked[0]].replace(TRAN_TRIM, nodes)
    return "".join(lines)


def drv_tran(header_path, cell_paths, workdir, codes, tag="drv_out_tran"):
    """drv_out with FFE off at (pull-up, pull-down) trim codes; its results and the CPU seconds of ngspice."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for path in (header_path, TRAN_BENCH, *cell_paths):
        if not Path(path).is_file():
            raise SweepError(f"missing input {path}")
    bench = fill_trim(TRAN_BENCH.read_text(), codes)
    deck = workdir / f"{tag}.sp"
    deck.write_text(compose_deck(bench, Path(header_path).resolve(),
                                 [Path(path).resolve() for path in cell_paths]))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = run_ngspice(deck, workdir / f"{tag}.log")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return parse_results(text, TRAN_RESULTS), cpu


# report

def side_name(side):
    return "pull-up" if side == "pu" else "pull-down"


def format_table(results):
    head = ("| corner | side | R code 0 | R code 511 | code | V/I at balance | spare weak | spare strong "
            "| weak-half step | step at code | leg dV/dI of the side | dV/dI over V/I | transistor share at code "
            "| largest transistor share |")
    lines = [head, "|" + "---|" * 14]
    for corner, rows in results.items():
        for side in ("pu", "pd"):
            row = rows[side]
            lines.append(
                f"| {corner} | {side_name(side)} | {row['r_weak']:.0f} | {row['r_strong']:.0f} | {row['code']} "
                f"| {row['r_code']:.1f} | {row['spare_weak']:.0f}% | {row['spare_strong']:.0f}% "
                f"| {row['step']:.2f}% | {row['step_code']:.2f}% "
                f"| {row['leg_dvdi_min']:.2f} to {row['leg_dvdi_max']:.2f} "
                f"| {row['ratio_min']:.3f} to {row['ratio_max']:.3f} "
                f"| {100 * row['share_code']:.1f}% | {100 * row['share_max']:.1f}% |")
    return "\n".join(lines)


def format_stages(results):
    """Reversals within each search stage and, for a split code, the fine range over each coarse step."""
    lines = ["| corner | side | wrong-way steps, coarse stage | wrong-way steps, fine stage "
             "| fine range over the coarse step, least |", "|---|---|---|---|---|"]
    for corner, rows in results.items():
        for side in ("pu", "pd"):
            row = rows[side]
            reach = "one stage" if row["coverage"] is None else f"{row['coverage']:.2f}"
            lines.append(f"| {corner} | {side_name(side)} | {row['reversals'][0]} | {row['reversals'][1]} | {reach} |")
    return "\n".join(lines)


def format_legs(results):
    counts = [pull_ups for pattern in LEVELS.values() for pull_ups in pattern]
    head = ("| corner | pull-up code | pull-down code | "
            + " | ".join(f"{count} up" for count in counts) + " | worst |")
    lines = [head, "|" + "---|" * (len(counts) + 4)]
    for corner, rows in results.items():
        legs = {level["pull_ups"]: level["leg"] for level in rows["leg"]["levels"]}
        lines.append(f"| {corner} | {rows['pu']['code']} | {rows['pd']['code']} | "
                     + " | ".join(f"{legs[count]:.2f}" for count in counts)
                     + f" | {rows['leg']['worst']:.2f} |")
    return "\n".join(lines)


def format_means(means):
    tap1 = means["pu"][0] / (1 + means["pu"][0])
    tap2 = means["pu"][0] / (means["pu"][0] + means["pd"][0])
    return "\n".join([
        f"r_pu = {means['pu'][0]:.4f}, largest deviation {means['pu'][1]:.2f}%",
        f"r_pd = {means['pd'][0]:.4f}, largest deviation {means['pd'][1]:.2f}%",
        f"taps: {tap1:.4f} and {tap2:.4f} of VDD"])


def misses(results, means):
    """Every limit that a corner misses, as text lines."""
    found = []
    for corner, rows in results.items():
        for side in ("pu", "pd"):
            row = rows[side]
            where = f"{corner} {side_name(side)}"
            if min(row["spare_weak"], row["spare_strong"]) < SPARE_MIN or row["spare_target"] < SPARE_MIN:
                found.append(f"{where}: less than {SPARE_MIN:.0f}% of the code range to spare")
            if row["step"] > STEP_MAX:
                found.append(f"{where}: weak-half step {row['step']:.2f}% above {STEP_MAX}%")
            if row["step_code"] > STEP_MAX:
                found.append(f"{where}: step at code {row['code']} {row['step_code']:.2f}% above {STEP_MAX}%")
            if any(row["reversals"]):
                found.append(f"{where}: search not monotonic, {row['reversals'][0]} coarse and "
                             f"{row['reversals'][1]} fine steps the wrong way")
            if row["coverage"] is not None and row["coverage"] < coverage_min(corner):
                found.append(f"{where}: fine range {row['coverage']:.2f} of a coarse step, below "
                             f"{coverage_min(corner):g}")
            if row["share_max"] > SHARE_MAX:
                found.append(f"{where}: transistor share {100 * row['share_max']:.1f}% above "
                             f"{100 * SHARE_MAX:.0f}%")
        worst = rows["leg"]["worst"]
        if not ROUT_RANGE[0] <= worst <= ROUT_RANGE[1]:
            found.append(f"{corner}: leg dV/dI {worst:.2f} ohm outside {ROUT_RANGE[0]:.0f} to {ROUT_RANGE[1]:.0f}")
    for side in ("pu", "pd"):
        if means[side][1] > RATIO_SPREAD_MAX:
            found.append(f"{side_name(side)}: dV/dI ratio {means[side][1]:.2f}% from its mean, "
                         f"above {RATIO_SPREAD_MAX:.0f}%")
    return found


def coverage_min(corner):
    """The fine range must reach past the next coarse setting everywhere, with half a step more at ff,
    where the fine and coarse devices part most."""
    return COVERAGE_FF if corner == "ff" else 1.0


def run_corners(names, cell, workdir, pdk_root, rcontact=None):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    def one(name):
        header = workdir / f"{name}.hdr.spice"
        header.write_text(corner_header(name, pdk_root))
        return sweep_corner(header, cell, workdir, tag=name, rcontact=rcontact)

    with ThreadPoolExecutor(max_workers=MAX_WORKERS) as pool:
        sweeps = list(pool.map(one, names))
    return dict(zip(names, sweeps))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default=str(CELL))
    parser.add_argument("--workdir")
    parser.add_argument("--corners", nargs="+", default=list(ALL_CORNERS), choices=list(ALL_CORNERS))
    parser.add_argument("--drv-tran", action="store_true",
                        help="run the drv_out transient at one corner instead of the trim sweep")
    parser.add_argument("--corner", default="tt", choices=list(ALL_CORNERS),
                        help="corner of the drv_out transient")
    parser.add_argument("--rcontact", type=float,
                        help="poly contact resistance of the res_generic_po heads in ohm (seg_out default if unset)")
    parser.add_argument("--stored-ratios", action="store_true",
                        help="calibrate with MEAN_RATIO_PU and MEAN_RATIO_PD instead of the swept corners' means")
    parser.add_argument("--coarse-bits", type=int, default=ports.COARSE_BITS,
                        help="top bits of a split code, searched first with the fine bits at zero")
    parser.add_argument("--codes", nargs=2, type=int, metavar=("PU", "PD"),
                        help="trim codes of the drv_out transient; by default the segment is swept at "
                             "the corner and calibrated first")
    args = parser.parse_args(argv)
    if not args.drv_tran and args.codes is not None:
        parser.error("--codes needs --drv-tran")

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SweepError("PDK_ROOT is not set")
    workdir = Path(args.workdir or (TRAN_WORKDIR if args.drv_tran else WORKDIR))
    workdir.mkdir(parents=True, exist_ok=True)

    if args.drv_tran:
        return run_drv_tran(args.corner, args.codes, Path(args.cell), workdir, pdk_root, args.coarse_bits)

    fine_size(args.coarse_bits)
    sweeps = run_corners(args.corners, args.cell, workdir, pdk_root, args.rcontact)
    results, means = calibrate_all(sweeps, stored=args.stored_ratios, coarse_bits=args.coarse_bits)
    if args.rcontact is not None:
        print(f"poly contacts at {args.rcontact:g} ohm")
    if args.stored_ratios:
        print(f"codes calibrated with the stored r_pu = {MEAN_RATIO_PU} and r_pd = {MEAN_RATIO_PD}")
    print(format_table(results))
    print()
    print(format_stages(results))
    print()
    print(format_legs(results))
    print()
    print(format_means(means))
    found = misses(results, means)
    for line in found:
        print("missed:", line)
    return 1 if found else 0


def run_drv_tran(corner, codes, cell, workdir, pdk_root, coarse_bits=None):
    header = workdir / f"{corner}.hdr.spice"
    header.write_text(corner_header(corner, pdk_root))
    if codes is None:
        codes = corner_codes(sweep_corner(header, cell, workdir, tag=f"{corner}_sweep"), coarse_bits)
        origin = "calibrated"
    else:
        origin = "given"
    cells = [standard_cells(pdk_root), *(cell if path == CELL else path for path in TRAN_CELLS)]
    results, cpu = drv_tran(header, cells, workdir, codes, tag=f"drv_out_tran_{corner}")
    print(f"drv_out transient at {corner}, FFE off, {origin} codes {codes[0]} and {codes[1]}")
    print(format_tran(results, cpu))
    print(format_figures(results, codes, cpu))
    return 0


def format_figures(results, codes, cpu):
    """The results as name = value lines, as voltlaunch.crossed reads them."""
    figures = [("pu_code", f"{codes[0]}"), ("pd_code", f"{codes[1]}"),
               ("swing_mvppd", f"{1e3 * results['swing_v']:.1f}")]
    for name in ("p_rise", "p_fall", "n_rise", "n_fall", "skew_rise", "skew_fall", "skew_tap"):
        figures.append((f"{name}_ps", f"{1e12 * results[name + '_s']:.1f}"))
    figures += [("supply_power_mw", f"{1e3 * results['supply_power_w']:.2f}"), ("ngspice_cpu_s", f"{cpu:.0f}")]
    return "\n".join(f"{name} = {value}" for name, value in figures)


def format_tran(results, cpu):
    rows = [("launched swing", f"{1e3 * results['swing_v']:.0f} mVppd"),
            ("PADP rise, 20-80%", f"{1e12 * results['p_rise_s']:.1f} ps"),
            ("PADP fall, 20-80%", f"{1e12 * results['p_fall_s']:.1f} ps"),
            ("PADN rise, 20-80%", f"{1e12 * results['n_rise_s']:.1f} ps"),
            ("PADN fall, 20-80%", f"{1e12 * results['n_fall_s']:.1f} ps"),
            ("P/N skew, P rising", f"{1e12 * results['skew_rise_s']:.1f} ps"),
            ("P/N skew, P falling", f"{1e12 * results['skew_fall_s']:.1f} ps"),
            ("MAIN_T rise to MAIN_C fall at the tap lines", f"{1e12 * results['skew_tap_s']:.1f} ps"),
            ("supply power", f"{1e3 * results['supply_power_w']:.1f} mW"),
            ("ngspice CPU", f"{cpu:.0f} s")]
    return "\n".join(["| figure | value |", "|---|---|"] + [f"| {name} | {value} |" for name, value in rows])


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SweepError as exc:
        print(f"trimsweep: {exc}", file=sys.stderr)
        sys.exit(2)
