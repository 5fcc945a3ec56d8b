"""Calibration loop `cal` on transistors, with its leg rout, offset, trace and mismatch runs."""

import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from voltlaunch import kit, memory, ports, runs, trimcodes
from voltlaunch.trimcodes import (BITS, CELLS, REFERENCE_OHM, CalError, check_log, code_bits, deck_head,
                                  front_instance, rail, read_table, run_ngspice)

ROOT = Path(__file__).resolve().parent.parent
LOOP_SOURCES = (ROOT / "tb" / "cal_loop.sv", ROOT / "rtl" / "tx_cal.sv")
WORKDIR = ROOT / "build" / "calfront"

SEGMENTS = ports.SEGMENTS
OUT_OF_RANGE_OHM = 600.0
TARGET_OHM = 50.0

# pad levels of the rout run, about VDD/2 +-0.2 V and +-0.1 V
LEVEL_OFFSETS = (-0.2, -0.1, 0.1, 0.2)
LEVEL_STEP = 0.01

# loop clocks; reset and start move on falling clock edges, half a period from the rising ones
CLOCK_NS = 12.8
EDGE_NS = 0.2
SOURCE_OHM = 50
START_CLOCKS = (6, 14)
LOOP_CLOCKS = 1100

# transistor loop

LOOP_INPUTS = ("rst_n", "ck", "start", "q_buf", "valid_buf")
LOOP_OUTPUTS = (("cmp_clk", "pgr", "ngr", "zq_en", "zq_enb", "tap_sel", "tap_selb")
                + tuple(f"pub{bit}" for bit in reversed(range(BITS)))
                + tuple(f"pd{bit}" for bit in reversed(range(BITS)))
                + ("cal_busy", "cal_done", "cal_fail"))
LOOP_VECTORS = (("cal_busy", "cal_done", "cal_fail", "cmp_clk", "valid", "q", "xcal.inp", "xcal.inn")
                + tuple(f"pub{bit}" for bit in range(BITS)) + tuple(f"pd{bit}" for bit in range(BITS)))


def compile_loop(workdir):
    for source in LOOP_SOURCES:
        if not source.is_file():
            raise CalError(f"missing RTL source {source}")
    image = Path(workdir) / "cal_loop.vvp"
    image.unlink(missing_ok=True)
    try:
        result = subprocess.run(["iverilog", "-g2012", "-s", "cal_loop", "-o", str(image),
                                 *map(str, LOOP_SOURCES)], capture_output=True, text=True, timeout=300)
    except FileNotFoundError as error:
        raise CalError("iverilog not found") from error
    if result.returncode != 0 or not image.is_file():
        raise CalError(f"iverilog failed on cal_loop: {result.stdout}{result.stderr}".strip())
    return image.resolve()


def pwl_pulse(rise_ns, fall_ns, vdd):
    points = [(0, 0), (rise_ns, 0), (rise_ns + EDGE_NS, vdd)]
    if fall_ns is not None:
        points += [(fall_ns, vdd), (fall_ns + EDGE_NS, 0)]
    return "PWL(" + " ".join(f"{t:.3f}n {v:g}" for t, v in points) + ")"


def loop_deck(env, reference_ohm, vvp, stdcells):
    vdd = env["vdd"]
    half = CLOCK_NS / 2
    stop_ns = (START_CLOCKS[1] + LOOP_CLOCKS) * CLOCK_NS
    lines = deck_head(f"voltlaunch calibration loop, {reference_ohm:g} ohm reference, {env['corner']}",
                      env["header"], env["netlists"], [stdcells])
    lines += [
        f"vsupply vdd 0 {vdd:g}",
        front_instance(),
        "",
        "* board: reference resistor, zq pad and trace",
        f"rref zq 0 {reference_ohm:g}",
        "cboard_zq zq 0 2p",
        "",
        "* 78.125 MHz bench clock, reset and start through the source resistance",
        f"vck ck_src 0 PULSE(0 {vdd:g} {half:g}n {EDGE_NS:g}n {EDGE_NS:g}n {half - EDGE_NS:g}n {CLOCK_NS:g}n)",
        f"rck ck_src ck {SOURCE_OHM}",
        f"vrst rst_src 0 {pwl_pulse(START_CLOCKS[0] * CLOCK_NS, None, vdd)}",
        f"rrst rst_src rst_n {SOURCE_OHM}",
        f"vstart start_src 0 {pwl_pulse(START_CLOCKS[1] * CLOCK_NS, (START_CLOCKS[1] + 1) * CLOCK_NS, vdd)}",
        f"rstart start_src start {SOURCE_OHM}",
        "",
        "* comparator outputs into the logic through kit buffers",
        "xbuf_q q 0 0 vdd vdd q_buf sky130_fd_sc_hd__buf_1",
        "xbuf_valid valid 0 0 vdd vdd valid_buf sky130_fd_sc_hd__buf_1",
        "* Both thresholds sit at mid-rail so that no line passes through the unknown state.",
        "ain [" + " ".join(LOOP_INPUTS) + "] [" + " ".join(f"d_{name}" for name in LOOP_INPUTS) + "] bridge_in",
        f".model bridge_in adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=10p fall_delay=10p)",
        "",
        "* tx_cal in Icarus, vectors most significant bit first",
        "acal [" + " ".join(f"d_{name}" for name in LOOP_INPUTS) + "] ["
        + " ".join(f"d_{name}" for name in LOOP_OUTPUTS) + "] cal_loop",
        runs.cosim_model("cal_loop", vvp, "100p"),
        "aout [" + " ".join(f"d_{name}" for name in LOOP_OUTPUTS) + "] ["
        + " ".join(f"{name}_src" for name in LOOP_OUTPUTS) + "] bridge_out",
        f".model bridge_out dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} "
        "input_load=0 t_rise=100p t_fall=100p)",
        "",
        "* kit buffers drive the front end, as the logic's own output cells would",
    ]
    for name in LOOP_OUTPUTS:
        lines.append(f"xbuf_{name} {name}_src 0 0 vdd vdd {name} sky130_fd_sc_hd__buf_2")
    lines += ["* control and trim routes from the logic, 200 um of met2 at 0.1 fF/um each"]
    for name in LOOP_OUTPUTS:
        lines.append(f"cw_{name} {name} 0 20f")
    vectors = " ".join(f"v({name})" for name in LOOP_VECTORS)
    lines += [
        "",
        "* The run stops 70 ns after cal_done rises, once every code line has settled, so the",
        "* LOOP_CLOCKS limit is reached only by a loop that never finishes.",
        "rdone_late cal_done done_late 100k",
        "cdone_late done_late 0 1p",
        "",
        ".save " + vectors + " v(done_late)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=7",
        "set xtrtol=7",
        f"stop when v(done_late) > {vdd / 2:g}",
        f"tran 0.1n {stop_ns:.1f}n 0 2n",
        "wrdata loop.txt " + vectors,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def loop_result(table, vdd):
    """Codes and flags on the front end's lines at the end of the loop run."""
    if table.shape[1] != 1 + len(LOOP_VECTORS):
        raise CalError(f"loop table has {table.shape[1]} columns, need {1 + len(LOOP_VECTORS)}")
    last = dict(zip(LOOP_VECTORS, table[-1, 1:]))
    levels = {}
    for name in ("cal_busy", "cal_done", "cal_fail", *(f"pub{b}" for b in range(BITS)),
                 *(f"pd{b}" for b in range(BITS))):
        value = last[name]
        if 0.1 * vdd < value < 0.9 * vdd:
            raise CalError(f"{name} at {value:.3f} V at the end of the loop, not at a rail")
        levels[name] = int(value > vdd / 2)
    pu = sum((1 - levels[f"pub{bit}"]) << bit for bit in range(BITS))
    pd = sum(levels[f"pd{bit}"] << bit for bit in range(BITS))
    done_rows = np.nonzero(table[:, 1 + LOOP_VECTORS.index("cal_done")] > vdd / 2)[0]
    return {"pu": pu, "pd": pd, "done": levels["cal_done"], "fail": levels["cal_fail"],
            "busy": levels["cal_busy"],
            "done_ns": float(table[done_rows[0], 0] * 1e9) if len(done_rows) else None}


def run_loop(env, reference_ohm, vvp, stdcells, tag):
    folder = Path(env["dir"]) / tag
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "loop.txt").unlink(missing_ok=True)
    deck = loop_deck(env, reference_ohm, runs.cosim_image(vvp, folder), stdcells)
    output = trimcodes.simulate(folder / "loop.sp", deck, memory.CAL_GB, memory.SHORT_PRIORITY,
                                kit_gb=memory.CAL_KIT_GB)
    reversals = len(runs.TIME_REVERSAL.findall(output))
    check_log(runs.TIME_REVERSAL.sub("", output), folder / "loop.log")
    table = read_table(folder / "loop.txt", 1 + len(LOOP_VECTORS))
    out = loop_result(table, env["vdd"])
    out["reversals"] = reversals
    return out


# leg output resistance at the found codes

def rout_deck(env, pu, pd):
    vdd = env["vdd"]
    low = vdd / 2 + min(LEVEL_OFFSETS) - 2 * LEVEL_STEP
    high = vdd / 2 + max(LEVEL_OFFSETS) + 2 * LEVEL_STEP
    lines = deck_head(f"voltlaunch leg rout at codes {pu} and {pd}, {env['corner']}",
                      env["header"], env["netlists"])
    lines += [
        f"vsupply vdd 0 {vdd:g}",
        "* The front end comes first, as in the loop deck, so that a mismatch sample draws the same",
        "* replica here and the leg draws its own.",
        front_instance(),
        f"rref zq 0 {REFERENCE_OHM:g}",
    ]
    lines += [rail(name, high, vdd) for name, high in
              (("cmp_clk", 0), ("pgr", 1), ("ngr", 0), ("zq_en", 0), ("zq_enb", 1), ("tap_sel", 0),
               ("tap_selb", 1))]
    lines += [rail(f"pub{bit}", 1, vdd) for bit in range(BITS)]
    lines += [rail(f"pd{bit}", 0, vdd) for bit in range(BITS)]
    lines += ["", "* one leg of 24 segments, all on the same side"]
    pub = " ".join(f"lpub{bit}" for bit in range(BITS))
    lpd = " ".join(f"lpd{bit}" for bit in range(BITS))
    for segment in range(SEGMENTS):
        lines.append(f"xseg{segment} lpg lng legpad {pub} {lpd} vdd 0 seg_out")
    for bit, level in enumerate(code_bits(pu)):
        lines.append(rail(f"lpub{bit}", not level, vdd))
    for bit, level in enumerate(code_bits(pd)):
        lines.append(rail(f"lpd{bit}", level, vdd))
    lines += [
        "* the leg's pad wiring, 0.247 ohm: rep_wire's met4 at 24 times its width",
        "rwire legpad pad sky130_fd_pr__res_generic_m4 w=48 l=252",
        "vpg lpg 0 0",
        "vng lng 0 0",
        f"vpad pad 0 {vdd / 2:g}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=10",
        f"dc vpad {low:.4f} {high:.4f} {LEVEL_STEP:g}",
        "wrdata pullup.txt v(pad) i(vpad)",
        f"alter vpg dc = {vdd:g}",
        f"alter vng dc = {vdd:g}",
        f"dc vpad {low:.4f} {high:.4f} {LEVEL_STEP:g}",
        "wrdata pulldown.txt v(pad) i(vpad)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def slopes(volts, current, levels, half=LEVEL_STEP):
    """-dV/dI of a DC table at each level, from the points half a step either side, in ohm.

    `current` is the source current into the pad node's positive terminal, so the sign is
    the same for a pull-up and a pull-down.
    """
    volts = np.asarray(volts, dtype=float)
    current = np.asarray(current, dtype=float)
    if volts.shape != current.shape or volts.ndim != 1 or len(volts) < 3:
        raise CalError("need one current for each pad voltage, three points at least")
    if not np.all(np.isfinite(volts)) or not np.all(np.isfinite(current)):
        raise CalError("non-finite point in the DC table")
    if not np.all(np.diff(volts) > 0):
        raise CalError("pad voltages do not rise through the table")
    out = []
    for level in levels:
        if level - half < volts[0] or level + half > volts[-1]:
            raise CalError(f"pad level {level:.3f} V outside the swept {volts[0]:.3f} to {volts[-1]:.3f} V")
        delta = np.interp(level + half, volts, current) - np.interp(level - half, volts, current)
        if not delta < 0:
            raise CalError(f"current does not fall as the pad rises at {level:.3f} V")
        out.append(-2 * half / delta)
    return out


def worst_from(values, target=TARGET_OHM):
    """The value farthest from the target."""
    values = [float(value) for value in values]
    if not values:
        raise CalError("no values to pick from")
    return max(values, key=lambda value: abs(value - target))


def leg_rout(env, pu, pd, tag="rout"):
    folder = Path(env["dir"]) / tag
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("pullup.txt", "pulldown.txt"):
        (folder / name).unlink(missing_ok=True)
    run_ngspice(folder / "rout.sp", rout_deck(env, pu, pd), memory.CAL_GB, memory.SHORT_PRIORITY,
                kit_gb=memory.CAL_KIT_GB)
    levels = [env["vdd"] / 2 + offset for offset in LEVEL_OFFSETS]
    out = {}
    for side, name in (("pu", "pullup.txt"), ("pd", "pulldown.txt")):
        table = read_table(folder / name, 3)
        out[side] = slopes(table[:, 1], table[:, 2], levels)
    return out


# the cal bench

def cal(env, out_of_range=True):
    """Transistor loop against 1200 ohm, the leg's rout at its codes, and the loop against 600 ohm."""
    started = time.process_time()
    workdir = Path(env["dir"]).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    env = dict(env, dir=workdir, netlists=[env["netlist"]] if "netlists" not in env else env["netlists"])
    stdcells = env.get("stdcells") or kit.standard_cells()
    vvp = compile_loop(workdir)

    # A loop that ends in cal_fail against 1200 ohm is a result, and its leg is measured at
    # the codes it left, so the rout rows judge it. A loop that never finishes is an error.
    found = run_loop(env, REFERENCE_OHM, vvp, stdcells, "loop_1200")
    if not found["done"] or found["busy"]:
        raise CalError(f"loop against {REFERENCE_OHM:g} ohm did not finish: {found}")
    rout = leg_rout(env, found["pu"], found["pd"])
    if out_of_range:
        high = run_loop(env, OUT_OF_RANGE_OHM, vvp, stdcells, "loop_600")
        if not high["done"]:
            raise CalError(f"loop against {OUT_OF_RANGE_OHM:g} ohm did not finish: {high}")
    else:
        high = {"fail": None, "pu": None, "reversals": 0}

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    rout_pu = worst_from(rout["pu"])
    rout_pd = worst_from(rout["pd"])
    return {
        "rout_ohm": worst_from([rout_pu, rout_pd]),
        "rout_pu_ohm": rout_pu,
        "rout_pd_ohm": rout_pd,
        "pu_code": found["pu"],
        "pd_code": found["pd"],
        "cal_done": found["done"],
        "cal_fail": found["fail"],
        "cal_done_ns": found["done_ns"],
        "fail_flag": high["fail"],
        "fail_pu_code": high["pu"],
        "cosim_time_reversals": found["reversals"] + high["reversals"],
        "cpu_seconds": children.ru_utime + children.ru_stime + time.process_time() - started,
        "peak_memory_mb": children.ru_maxrss / 1024,
    }


def sample_header(corner, seed):
    """The kit's corner header with device mismatch on and a fixed seed, as a mismatch sample has it."""
    text = kit.corner_header(corner)
    for old, new in ((".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1"), (".option seed=1", f".option seed={seed}")):
        if text.count(old) != 1:
            raise CalError(f"corner header has no single line {old!r}")
        text = text.replace(old, new)
    return text.replace(f"* {corner}\n", f"* {corner} sample {seed}\n", 1)


def local_env(corner, workdir, netlists=None):
    """The bench environment outside the sign-off command, from the kit and the project's cells."""
    header, netlists, vdd = runs.corner_inputs(workdir, corner, CELLS, None, netlists, None)
    return {"dir": Path(workdir), "header": header, "netlists": netlists, "corner": corner, "vdd": vdd,
            "stdcells": kit.standard_cells()}


# comparator offset

OFFSET_BENCH = ROOT / "benches" / "cmp_sa_offset.sp"
OFFSET_COMPARATORS = 32
DITHER_STROBES = 3


def edges(time_s, volts, threshold, rising):
    """Times at which a waveform crosses the threshold in one direction, by interpolation."""
    above = volts > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    share = (threshold - volts[index]) / (volts[index + 1] - volts[index])
    return time_s[index] + share * (time_s[index + 1] - time_s[index])


def offsets(table, comparators, vdd):
    """Input offset of each comparator on a rising input ramp, in volts.

    The table holds time, INP, INN, the strobe and one Q per comparator. Each strobe is taken
    at its rising edge for the input and at its falling edge for Q. A comparator near its
    threshold can answer 1 then 0 once, so the answers may change within a window of
    DITHER_STROBES. The offset is the input at the count of 0 answers, between two strobes.
    A comparator that does not start at 0, end at 1 and change within that window fails.
    """
    if table.ndim != 2 or table.shape[1] != 4 + comparators:
        raise CalError(f"offset table needs {4 + comparators} columns")
    time_s = table[:, 0]
    rises = edges(time_s, table[:, 3], vdd / 2, True)
    falls = edges(time_s, table[:, 3], vdd / 2, False)
    falls = falls[falls > rises[0]] if len(rises) else falls
    count = min(len(rises), len(falls))
    if count < 8:
        raise CalError(f"only {count} strobes in the offset run")
    difference = np.interp(rises[:count], time_s, table[:, 1] - table[:, 2])
    if not np.all(np.diff(difference) > 0):
        raise CalError("input difference does not rise from strobe to strobe")
    out = []
    for column in range(comparators):
        answers = np.interp(falls[:count] - 0.1e-9, time_s, table[:, 4 + column]) > vdd / 2
        flips = np.nonzero(answers[1:] != answers[:-1])[0]
        if answers[0] or not answers[-1] or flips[-1] - flips[0] >= DITHER_STROBES:
            raise CalError(f"comparator {column} did not change from 0 to 1 once on the ramp")
        zeros = int(np.count_nonzero(~answers))
        out.append((difference[zeros - 1] + difference[zeros]) / 2)
    return np.array(out)


def offset_run(workdir, corner="tt", seed=1):
    """The offset bench with mismatch on; returns each comparator's offset in volts."""
    folder = Path(workdir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(sample_header(corner, seed))
    title, _, body = OFFSET_BENCH.read_text().partition("\n")
    cells = [ROOT / "spice" / "cmp_sa.spice"]
    deck = f"{title}\n.include {header}\n" + "".join(f".include {path}\n" for path in cells) + body
    (folder / "offset.txt").unlink(missing_ok=True)
    run_ngspice(folder / "offset.sp", deck)
    vdd = {**kit.CORNERS, **kit.CROSSINGS}[corner].vdd
    return offsets(read_table(folder / "offset.txt", 4 + OFFSET_COMPARATORS), OFFSET_COMPARATORS, vdd)


# training trace and mismatch runs, outside the sign-off command

PLOT = ROOT / "doc" / "plots" / "cal_training_tt.png"
DOC = ROOT / "doc" / "calibration.md"
MISMATCH_BEGIN = "<!-- cal-mismatch table begin -->"
MISMATCH_END = "<!-- cal-mismatch table end -->"
SAMPLES = 8


def trace(workdir, netlists=None, plot=PLOT):
    """The tt loop against 1200 ohm, its codes and comparator inputs plotted over time."""
    env = local_env("tt", Path(workdir).resolve(), netlists)
    found = run_loop(env, REFERENCE_OHM, compile_loop(env["dir"]), env["stdcells"], "loop_1200")
    if not found["done"] or found["fail"]:
        raise CalError(f"tt loop did not finish cleanly: {found}")
    table = read_table(env["dir"] / "loop_1200" / "loop.txt", 1 + len(LOOP_VECTORS))
    plot_trace(table, env["vdd"], found, plot)
    return found


def plot_trace(table, vdd, found, plot):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # from the start pulse on, because the code lines read as code 511 before reset
    table = table[table[:, 0] >= START_CLOCKS[1] * CLOCK_NS * 1e-9]
    column = {name: table[:, 1 + index] for index, name in enumerate(LOOP_VECTORS)}
    time_us = table[:, 0] * 1e6
    pu = sum((column[f"pub{bit}"] < vdd / 2).astype(int) << bit for bit in range(BITS))
    pd = sum((column[f"pd{bit}"] > vdd / 2).astype(int) << bit for bit in range(BITS))

    figure, (codes, inputs) = plt.subplots(2, 1, figsize=(7, 4.6), sharex=True, dpi=90)
    codes.step(time_us, pu, where="post", label="pull-up code")
    codes.step(time_us, pd, where="post", label="pull-down code")
    codes.set_ylabel("code")
    codes.legend(loc="lower right", fontsize=8)
    codes.set_title(f"cal_front and tx_cal at tt against {REFERENCE_OHM:g} ohm: pu {found['pu']}, "
                    f"pd {found['pd']} (schematic, make cal-trace)", fontsize=9)
    inputs.plot(time_us, column["xcal.inp"], linewidth=0.8, label="replica node (comparator INP)")
    inputs.plot(time_us, column["xcal.inn"], linewidth=0.8, label="tap (comparator INN)")
    inputs.set_ylim(0.75, 1.05)
    inputs.set_ylabel("V")
    inputs.set_xlabel("time (us)")
    inputs.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    Path(plot).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(plot)
    plt.close(figure)


def mismatch_runs(corners, workdir, samples=SAMPLES, netlists=None, jobs=2):
    """The cal loop and rout at each corner for the fixed seeds 1 to `samples`, two at a time."""
    from concurrent.futures import ThreadPoolExecutor

    def one(case):
        corner, seed = case
        folder = Path(workdir).resolve() / f"{corner}_sample_{seed}"
        folder.mkdir(parents=True, exist_ok=True)
        header = folder / "header.spice"
        header.write_text(sample_header(corner, seed))
        env = local_env(corner, folder, netlists)
        env["header"] = header
        out = cal(env, out_of_range=False)
        print(f"{corner} sample {seed}: pu {out['pu_code']} pd {out['pd_code']} "
              f"rout {out['rout_pu_ohm']:.2f} {out['rout_pd_ohm']:.2f}", flush=True)
        return case, out

    cases = [(corner, seed) for corner in corners for seed in range(1, samples + 1)]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, cases))


def mismatch_table(results):
    lines = ["| corner | sample | pu code | pd code | rout pull-up (ohm) | rout pull-down (ohm) |",
             "|---|---|---|---|---|---|"]
    for (corner, seed), out in sorted(results.items()):
        lines.append(f"| {corner} | {seed} | {out['pu_code']} | {out['pd_code']} "
                     f"| {out['rout_pu_ohm']:.2f} | {out['rout_pd_ohm']:.2f} |")
    lines.append("")
    for corner in sorted({corner for corner, _ in results}):
        worst = worst_from([out["rout_ohm"] for (where, _), out in results.items() if where == corner])
        lines.append(f"Worst leg at {corner}: {worst:.2f} ohm.")
    return "\n".join(lines)


def write_mismatch(doc, table, command):
    text = Path(doc).read_text()
    if text.count(MISMATCH_BEGIN) != 1 or text.count(MISMATCH_END) != 1:
        raise CalError(f"{doc} lacks one pair of cal-mismatch markers")
    head, rest = text.split(MISMATCH_BEGIN)
    _, tail = rest.split(MISMATCH_END)
    body = f"{MISMATCH_BEGIN}\nWritten by `{command}` (schematic).\n\n{table}\n{MISMATCH_END}"
    Path(doc).write_text(head + body + tail)


# command line

def print_figures(out):
    for name, value in out.items():
        if value is None:
            raise CalError(f"figure {name} has no value")
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="voltlaunch.calfront")
    parser.add_argument("command", choices=("cal", "codes", "trace", "mismatch", "offset"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--corners", nargs="+", default=["ss", "ff"])
    parser.add_argument("--workdir", default=None)
    parser.add_argument("--jobs", type=int, default=2, help="mismatch runs at once, one core each")
    args = parser.parse_args(argv)
    try:
        if args.command == "offset":
            found = offset_run(Path(args.workdir or WORKDIR / f"offset_{args.corner}"), args.corner)
            print(f"comparators = {len(found)}")
            print(f"offset_mean_mv = {1e3 * found.mean():.4g}")
            print(f"offset_sigma_mv = {1e3 * found.std(ddof=1):.4g}")
            print(f"offset_worst_mv = {1e3 * found[np.argmax(np.abs(found))]:.4g}")
        elif args.command == "trace":
            print_figures(trace(Path(args.workdir or WORKDIR / "trace")))
        elif args.command == "mismatch":
            results = mismatch_runs(args.corners, Path(args.workdir or WORKDIR / "mismatch"), jobs=args.jobs)
            table = mismatch_table(results)
            print(table)
            write_mismatch(DOC, table, "python3 -m voltlaunch.calfront mismatch --corners "
                           + " ".join(args.corners))
        elif args.command == "cal":
            if os.environ.get("SIGNOFF_DIR"):
                env = runs.environment()
            else:
                env = local_env(args.corner, Path(args.workdir or WORKDIR / f"cal_{args.corner}"))
            print_figures(cal(env))
        else:
            workdir = Path(args.workdir or WORKDIR / f"codes_{args.corner}")
            print_figures(trimcodes.corner_codes(workdir, args.corner))
    except (CalError, kit.KitError, OSError, subprocess.TimeoutExpired, RuntimeError) as error:
        print(f"calfront {args.command} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
