"""Trim sweep of one seg_out over all 128 codes per side at the lane corners, and the drv_out transient."""

import argparse
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from voltlaunch import kit

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "seg_out_dc.sp"
CELL = ROOT / "spice" / "seg_out.spice"
WORKDIR = ROOT / "build" / "driver" / "trimsweep"
TRAN_BENCH = ROOT / "benches" / "drv_out_tran.sp"
TRAN_CELLS = [ROOT / "spice" / name for name in
              ("seg_sel.spice", "predrv.spice", "seg_out.spice", "levels/drv_out.spice")]
TRAN_RESULTS = ("swing_v", "p_rise_s", "p_fall_s", "n_rise_s", "n_fall_s",
                "skew_rise_s", "skew_fall_s", "skew_tap_s", "supply_power_w")

TARGET_OHM = 1200.0
CODES = 128
SEGMENTS = 24
PAD_POINTS = 21
PAD_STEP = 0.02
MID_INDEX = PAD_POINTS // 2


class SweepError(RuntimeError):
    pass


CORNERS = kit.CORNERS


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
    """Run one deck in batch mode and return its output, refusing any error."""
    rundir = Path(deck_path).parent
    (rundir / ".spiceinit").write_text(SPICEINIT)
    try:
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
    pull_up: np.ndarray    # uA from VDD into the pad, [code, pad point]
    pull_down: np.ndarray  # uA from the pad into VSS, [code, pad point]

    def pad_volts(self):
        return self.vdd / 2 + PAD_STEP * (np.arange(PAD_POINTS) - MID_INDEX)


def parse_sweep(text):
    vdd = None
    rows = {"pullup": {}, "pulldown": {}}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "supply":
            vdd = _number(words, 1, line)
        elif words[0] in rows:
            if len(words) != 2 + PAD_POINTS:
                raise SweepError(f"sweep row with {len(words) - 2} points: {line!r}")
            code = int(_number(words, 1, line))
            if not 0 <= code < CODES or code in rows[words[0]]:
                raise SweepError(f"bad or repeated code in {line!r}")
            rows[words[0]][code] = [_number(words, index, line) for index in range(2, len(words))]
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
    return Sweep(vdd, *tables)


def _number(words, index, line):
    try:
        value = float(words[index])
    except (IndexError, ValueError) as exc:
        raise SweepError(f"unparsed sweep line {line!r}") from exc
    if not np.isfinite(value):
        raise SweepError(f"non-finite value in {line!r}")
    return value


def resistance(sweep):
    """V/I of each code with the pad at VDD/2, in ohm."""
    half = sweep.vdd / 2
    return {"pu": half / (sweep.pull_up[:, MID_INDEX] * 1e-6),
            "pd": half / (sweep.pull_down[:, MID_INDEX] * 1e-6)}


def slope(sweep, side, code):
    """dV/dI at the pad of one segment over the pad points, in ohm."""
    current = (sweep.pull_up if side == "pu" else sweep.pull_down)[code] * 1e-6
    volts = sweep.pad_volts()
    if side == "pu":
        current = -current
    return np.gradient(volts, current)


def nearest_code(r, target=TARGET_OHM):
    r = np.asarray(r, dtype=float)
    if r.shape != (CODES,) or not np.all(np.isfinite(r)):
        raise SweepError("need one finite resistance per code")
    return int(np.argmin(np.abs(r - target)))


def weak_end(r):
    """Code at the weak (high-resistance) end of the range."""
    return 0 if r[0] >= r[-1] else CODES - 1


def spare(r, code):
    """Share of the code range left beyond the chosen code, weak end first, in percent."""
    span = CODES - 1
    if weak_end(r) == 0:
        return 100 * code / span, 100 * (span - code) / span
    return 100 * (span - code) / span, 100 * code / span


def weak_half_step(r):
    """Largest step between neighbouring codes in the weak half, in percent of R."""
    r = np.asarray(r, dtype=float)
    half = CODES // 2
    ordered = r if weak_end(r) == 0 else r[::-1]
    steps = np.abs(np.diff(ordered[:half + 1])) / ordered[:half]
    return float(100 * steps.max())


def step_at(r, code):
    """Larger of the two steps next to a code, in percent of R."""
    r = np.asarray(r, dtype=float)
    steps = [abs(r[other] - r[code]) / max(r[other], r[code])
             for other in (code - 1, code + 1) if 0 <= other < CODES]
    return float(100 * max(steps))


def summarize(sweep):
    r = resistance(sweep)
    rows = {}
    for side in ("pu", "pd"):
        code = nearest_code(r[side])
        low, high = spare(r[side], code)
        dvdi = slope(sweep, side, code)
        rows[side] = {
            "code": code,
            "r_code": float(r[side][code]),
            "r_weak": float(r[side][weak_end(r[side])]),
            "r_strong": float(r[side][CODES - 1 - weak_end(r[side])]),
            "spare_weak": low,
            "spare_strong": high,
            "step": weak_half_step(r[side]),
            "step_code": step_at(r[side], code),
            "leg_vi": float(r[side][code]) / SEGMENTS,
            "leg_dvdi_mid": float(dvdi[MID_INDEX]) / SEGMENTS,
            "leg_dvdi_min": float(dvdi.min()) / SEGMENTS,
            "leg_dvdi_max": float(dvdi.max()) / SEGMENTS,
        }
    return rows


def sweep_corner(header_path, netlist_path, workdir, tag="sweep"):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for path in (header_path, netlist_path, BENCH):
        if not Path(path).is_file():
            raise SweepError(f"missing input {path}")
    deck = workdir / f"{tag}.sp"
    deck.write_text(compose_deck(BENCH.read_text(), Path(header_path).resolve(),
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


def drv_tran(header_path, cell_paths, workdir):
    """Transient of drv_out with FFE off; returns its results and the CPU seconds of ngspice."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for path in (header_path, TRAN_BENCH, *cell_paths):
        if not Path(path).is_file():
            raise SweepError(f"missing input {path}")
    deck = workdir / "drv_out_tran.sp"
    deck.write_text(compose_deck(TRAN_BENCH.read_text(), Path(header_path).resolve(),
                                 [Path(path).resolve() for path in cell_paths]))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = run_ngspice(deck, workdir / "drv_out_tran.log")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return parse_results(text, TRAN_RESULTS), cpu


def format_table(results):
    head = ("| corner | side | R code 0 | R code 127 | code | R at code | spare weak | spare strong "
            "| weak-half step | step at code | leg V/I | leg dV/dI at VDD/2 | leg dV/dI over VDD/2 +-0.2 V |")
    lines = [head, "|" + "---|" * 13]
    for corner, rows in results.items():
        for side in ("pu", "pd"):
            row = rows[side]
            lines.append(
                f"| {corner} | {'pull-up' if side == 'pu' else 'pull-down'} "
                f"| {row['r_weak']:.0f} | {row['r_strong']:.0f} | {row['code']} | {row['r_code']:.1f} "
                f"| {row['spare_weak']:.0f}% | {row['spare_strong']:.0f}% | {row['step']:.2f}% | {row['step_code']:.2f}% "
                f"| {row['leg_vi']:.2f} | {row['leg_dvdi_mid']:.2f} "
                f"| {row['leg_dvdi_min']:.2f} to {row['leg_dvdi_max']:.2f} |")
    return "\n".join(lines)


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


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default=str(CELL))
    parser.add_argument("--workdir", default=str(WORKDIR))
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=list(CORNERS))
    parser.add_argument("--drv-tran", action="store_true",
                        help="run the drv_out transient at tt instead of the trim sweep")
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SweepError("PDK_ROOT is not set")
    workdir = Path(args.workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    if args.drv_tran:
        header = workdir / "tt.hdr.spice"
        header.write_text(corner_header("tt", pdk_root))
        results, cpu = drv_tran(header, [standard_cells(pdk_root), *TRAN_CELLS], workdir)
        print(format_tran(results, cpu))
        return 0

    results = {}
    for name in args.corners:
        header = workdir / f"{name}.hdr.spice"
        header.write_text(corner_header(name, pdk_root))
        results[name] = summarize(sweep_corner(header, args.cell, workdir, tag=name))
    print(format_table(results))

    # A corner without a code near 1200 ohm, or without spare range, fails the sweep because the
    # calibration cannot converge there. The step and dV/dI limits are reported but do not fail it.
    faults = []
    for name, rows in results.items():
        for side, row in rows.items():
            where = f"{name} {'pull-up' if side == 'pu' else 'pull-down'}"
            if abs(row["r_code"] - TARGET_OHM) / TARGET_OHM > 0.02:
                faults.append(f"{where}: no code within 2% of {TARGET_OHM:.0f} ohm")
            if min(row["spare_weak"], row["spare_strong"]) < 10:
                faults.append(f"{where}: less than 10% of the code range to spare")
            if row["step"] > 1.5:
                print(f"missed: {where}: weak-half step {row['step']:.2f}% above 1.5%")
            if not 45 <= row["leg_dvdi_mid"] <= 55:
                print(f"missed: {where}: leg dV/dI {row['leg_dvdi_mid']:.1f} ohm outside 45 to 55")
    for fault in faults:
        print("FAIL", fault)
    return 1 if faults else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SweepError as exc:
        print(f"trimsweep: {exc}", file=sys.stderr)
        sys.exit(2)
