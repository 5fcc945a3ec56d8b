"""Per-tap pulse responses of the final 2:1 stage, the driver and a channel, on transistors."""

import argparse
import sys
from pathlib import Path

import numpy as np

from voltlaunch import channels, kit, measure, memory, model, phases, ports, runs, trimcodes

ROOT = Path(__file__).resolve().parent.parent
UI_S = phases.UI_NS * 1e-9
SAMPLES_PER_UI = 64
LEVEL_DIR = ROOT / "spice" / "levels"
LOAD_OHM = 100
SELECT_OHM = 1000
CELLS = ("clkbuf", "tap_latch", "tap_inv", "tap_mux", "seg_sel", "predrv", "seg_out", "out_stage")
LEVELS = ("ffe_taps", "drv_out")
TAP_LINES = ("PRE_T", "PRE_C", "MAIN_T", "MAIN_C", "POST_T", "POST_C")
PULSE_TAPS = {"pre": "PRE_T", "main": "MAIN_T", "post": "POST_T"}
SELECTOR_VECTORS = ([f"v(xdrv.y{leg}{segment})" for leg in "pn" for segment in range(ports.SEGMENTS)]
                    + [f"v({line.lower()})" for line in TAP_LINES])

# Every run starts from an operating point with the latches in their all-low state
# (latch_states), so the clock starts at once and word 0 follows one clock cycle later.
# E and O change 400 ps after the bench clock rises, about 200 ps after the clock inside
# ffe_taps, as the 4:2 stage delivers them in the lane.
CLOCK_START_NS = 0.2
SETTLE_CYCLES = 1
DATA_DELAY_NS = 0.40

# Pulse window after the launch, long enough for the channel's tail to fall to about 1% of
# the main cursor (channels.pulse_response of each channel alone)
SPAN_UI = {"short": 16, "long": 32}

# KLU and a step ceiling. At ff a 25 ps ceiling moved the near-end P/N skew by a fifth of its
# miss and vec_short by a tenth of its margin against 10 ps, and 15 ps held every figure within
# a tenth (doc/run_cost.md, R32).
MAX_STEP_PS = 15
TRAN_STEP = "tran 10p {stop:.4f}n 0 {ceiling}p"


class PulseError(runs.BenchError):
    pass


# deck parts shared with the driver bench

def level_paths():
    return [LEVEL_DIR / f"{level}.spice" for level in LEVELS]


def subckt_ports(path, name):
    """Port list of a .subckt, continuation lines included, without its parameters."""
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            names = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                names += more[1:].split()
            return [word for word in names if "=" not in word]
    raise PulseError(f"no .subckt {name} in {path}")


def wrap(words, width=100):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+ " + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return lines


def driver_lines(supply="vpwr"):
    """drv_out instance with every port on a net of its own name, supplies on the bench rails."""
    names = subckt_ports(LEVEL_DIR / "drv_out.spice", "drv_out")
    expected = (set(TAP_LINES) | {"PADP", "PADN", "VPWR", "VGND"} | set(ports.all_select_ports())
                | set(ports.trim_ports()))
    missing = sorted(expected - set(names))
    unknown = sorted(set(names) - expected)
    if missing or unknown or len(names) != len(expected):
        raise PulseError(f"drv_out ports differ from voltlaunch.ports: missing {missing[:6]}, "
                         f"unknown {unknown[:6]}")
    rails = {"VPWR": supply, "VGND": "0"}
    nets = [rails.get(name, name.lower() if name in TAP_LINES + ("PADP", "PADN") else name)
            for name in names]
    return wrap(["xdrv", *nets, "drv_out"]), names


def select_levels(sel, sel_b):
    """Level of every select port from the segment map's sel and sel_b buses."""
    if len(sel) != ports.SEGMENTS * len(ports.TAPS) or len(sel_b) != len(sel):
        raise PulseError(f"select buses of {len(sel)} and {len(sel_b)} bits")
    levels = {}
    for segment in range(ports.SEGMENTS):
        for tap in ports.TAPS:
            index = ports.select_index(segment, tap)
            if sel[index] not in (0, 1) or sel_b[index] not in (0, 1) or sel[index] == sel_b[index]:
                raise PulseError(f"select {segment} {tap} is {sel[index]} with complement {sel_b[index]}")
            levels[f"S{segment}_{tap}"] = sel[index]
            levels[f"SB{segment}_{tap}"] = sel_b[index]
    return levels


def one_tap_levels(line):
    """Every segment on one tap line: the pulse bench's setting, not a preset."""
    levels = {}
    for segment in range(ports.SEGMENTS):
        for tap in ports.TAPS:
            on = int(tap == line)
            levels[f"S{segment}_{tap}"] = on
            levels[f"SB{segment}_{tap}"] = 1 - on
    return levels


def select_sources(levels, vdd):
    lines = []
    for port in ports.all_select_ports():
        lines.append(f"vsel_{port} sel_{port} 0 dc {vdd * levels[port]:g}")
        lines.append(f"rsel_{port} sel_{port} {port} {SELECT_OHM}")
    return lines


def select_alters(levels, vdd):
    return [f"alter vsel_{port} dc = {vdd * levels[port]:g}" for port in ports.all_select_ports()]


def trim_lines(codes, names, supply="vpwr"):
    """Static trim ports of drv_out through their source resistance, from the calibrated codes."""
    levels = dict(zip(ports.trim_ports(), ports.trim_levels(codes["pu"], codes["pd"])))
    return [f"rtrim_{name} {name} {supply if levels[name] else '0'} {SELECT_OHM}"
            for name in names if name in levels]


def clock_lines(vdd):
    period = phases.PERIOD_NS["CK1250"]
    high = period / 2 - phases.EDGE_NS
    pulse = f"PULSE(0 {vdd:g} {CLOCK_START_NS}n {phases.EDGE_NS}n {phases.EDGE_NS}n {high:.4f}n {period}n)"
    return [
        "* 1.25 GHz bench phase through its source resistance into the clock buffer",
        f"vck1250 ck1250_src 0 {pulse}",
        f"rck1250 ck1250_src ck1250 {phases.SOURCE_OHM:g}",
        "xclk ck1250 ck ckb vpwr 0 clkbuf",
    ]


def latch_states(vdd):
    """Initial state of every ffe_taps latch at all-low data, true chain low, complement chain high.

    A latch that holds at the operating point has two solutions, and the one ngspice found
    flushed out through the taps in the first clock cycle. That glitch left a tail of tens of
    mV at the far end for several ns, different on each tap. A .nodeset was lost when the
    operating point fell back on gmin stepping, and .ic holds the state through it.

    Only the storage node qi is held, and x and fb follow from it through the inverters. At
    every operating-point iteration ngspice looks up each of the 18283 unknowns in the row of
    every .ic node, so the 30 nodes of x, qi and fb took half the time of the ff operating
    point. Holding qi alone moved no node by more than 10 uV there."""
    lines = (LEVEL_DIR / "ffe_taps.spice").read_text().splitlines()
    latches = [line.split()[0] for line in lines if line.split() and line.split()[-1] == "tap_latch"]
    if not latches:
        raise PulseError("ffe_taps holds no tap_latch")
    settings = []
    for name in latches:
        chain = name.upper()[-2:]
        if chain not in ("_T", "_C"):
            raise PulseError(f"latch {name} is in neither the true nor the complement chain")
        high = chain == "_T"
        settings.append(f"v(xtaps.{name.lower()}.qi)={vdd if high else 0:g}")
    return wrap([".ic", *settings])


def taps_line():
    return "xtaps e o ck ckb pre_t pre_c main_t main_c post_t post_c vpwr 0 ffe_taps"


def word_edge_ns(word):
    """Start of the input edge of half-rate word k."""
    period = phases.PERIOD_NS["CK1250"]
    return CLOCK_START_NS + (SETTLE_CYCLES + word) * period + DATA_DELAY_NS


def launch_ns(word):
    """Launch of word k at the E and O inputs, the middle of its edge."""
    return word_edge_ns(word) + phases.EDGE_NS / 2


def stream_pwl(bits, vdd):
    """PWL text of a half-rate stream, low before word 0 and after the last word."""
    points = [(0.0, 0.0)]
    level = 0
    for word, bit in enumerate(list(bits) + [0]):
        if bit != level:
            start = word_edge_ns(word)
            points += [(start, vdd * level), (start + phases.EDGE_NS, vdd * bit)]
            level = bit
    text = " ".join(f"{time:.4f}n {volts:g}" for time, volts in points)
    return wrap(["PWL(" + text + ")"])


def data_lines(name, bits, vdd):
    """Half-rate stream from a PWL source through its source resistance."""
    text = stream_pwl(bits, vdd)
    return [f"v{name} {name}_src 0 {text[0]}", *text[1:],
            f"r{name} {name}_src {name} {phases.SOURCE_OHM:g}"]


def split_streams(bits):
    """Serial bits to E[k] = s[2k] and O[k] = s[2k+1]."""
    bits = list(bits)
    if len(bits) % 2:
        raise PulseError("the serial sequence must hold whole half-rate words")
    return bits[0::2], bits[1::2]


def head_lines(title, header, netlists, extra=()):
    lines = [title, f".include {header}"]
    lines += [f".include {path}" for path in netlists]
    lines += [f".include {path}" for path in level_paths()]
    lines += [f".include {path}" for path in extra]
    return lines


def control_head(latched=False, transient=False, cold=False):
    """Options and the start of the control block, latched for a deck whose latches start from
    .ic, transient for a deck whose analysis is a transient (runs.TRANSIENT_OPTIONS), cold for
    a corner where gmin stepping fails (trimcodes.warm_start_holds).

    The plain Newton start of an operating point that holds the latches by .ic ran out its 100
    iterations at tt, ss and ff on the pulse deck, so noopiter skips it and dynamic gmin stepping
    converges in about 85 iterations at tt and ss. At ff that gmin stepping failed after about
    1100 iterations, and the true gmin stepping that ngspice falls back on then "completed" on
    a state that is no operating point: both pads at 0.98 V and 0.89 A drawn from the supply.
    A cold deck goes straight to source stepping (gminsteps=0), which reaches the operating
    point in about 260 iterations at ff and 200 at tt and ss, within 0.4 mV of gmin stepping.
    On the gated segment at ff that source stepping failed on every pulse and eye deck while
    device bypass was on, and with bypass off it reached the pulse deck's operating point in
    380 iterations, the far end flat to 10 uV over the 0.2 ns before the clock starts and
    equal to ngspice's sparse solver there. The transient that follows takes about 27% longer
    without bypass (8.2 ns of the short pulse deck at tt, 58 s against 46 s), so only a cold
    deck turns it off (doc/failures.md).

    Without .ic the plain start converges at tt and ss in about 20 iterations, so the static
    deck keeps it there. At ff it failed at each of the static deck's 24 operating points, and
    source stepping took half the iterations of the plain start and gmin stepping after it. The
    static deck's operating points and AC keep the default tolerances, since rout and return
    loss come from them."""
    options = [".option klu"] + ([".option noopiter"] if latched or cold else [])
    options += [".option gminsteps=0"] if cold else []
    if transient:
        options.append(runs.TRANSIENT_OPTIONS_NO_BYPASS if cold else runs.TRANSIENT_OPTIONS)
    elif cold:
        options.append(".option bypass=0")
    return options + [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                      "set numdgt=12"]


# An operating point that source stepping did not reach falls back on a transient from zero
# (ngspice's optran), whose end is no operating point of the deck.
FALLBACKS = ("source stepping failed", "Transient op started", "True gmin stepping")


def check_operating_points(text, log="ngspice log"):
    """Refuses a log in which an operating point fell past source stepping."""
    for line in text.splitlines():
        for marker in FALLBACKS:
            if marker.lower() in line.lower():
                raise PulseError(f"an operating point fell back on '{marker}' in {log}")


# pulse deck

def selector_file(channel, run):
    return f"selectors_{channel}_{run}.txt"


def pulse_deck(corner_name, channel, channel_path, header, netlists, vdd, codes, cold=True, selectors=False):
    """One deck: the all-low baseline, then one E word high with every segment on each tap.

    With selectors, each tap run also writes the 48 selector outputs and the six tap lines at
    drv_out's ports to a file of its own."""
    launch = launch_ns(0)
    stop = launch + SPAN_UI[channel] * phases.UI_NS + phases.UI_NS
    period = phases.PERIOD_NS["CK1250"]
    edge = phases.EDGE_NS
    bit = f"{word_edge_ns(0):.4f}n {edge}n {edge}n {period - edge:.4f}n 1u"
    driver, names = driver_lines()
    lines = head_lines(f"* voltlaunch tap pulses, {channel} channel, {corner_name}", header, netlists,
                       [channel_path])
    lines += ["", f"vpwr vpwr 0 {vdd:g}", ""]
    lines += clock_lines(vdd)
    lines += ["", "* half-rate data, E word 0 high in the tap runs",
              f"ve e_src 0 PULSE(0 0 {bit})", f"re e_src e {phases.SOURCE_OHM:g}",
              "vo o_src 0 dc 0", f"ro o_src o {phases.SOURCE_OHM:g}", "", taps_line()]
    lines += latch_states(vdd) + [""]
    lines += ["* driver, selects and trim"] + driver
    lines += select_sources(one_tap_levels("MAIN_T"), vdd) + trim_lines(codes, names)
    lines += ["", "* channel and far-end load", f"xchan padp padn outp outn chan_{channel}",
              f"rload outp outn {LOAD_OHM}", ""]
    saved = ["v(outp)", "v(outn)"] + (SELECTOR_VECTORS if selectors else [])
    lines += [".save " + " ".join(saved)] + control_head(latched=True, transient=True, cold=cold)
    cases = ["base", *PULSE_TAPS]
    for index, run in enumerate(cases):
        line = PULSE_TAPS.get(run, "MAIN_T")
        lines.append(f"* {run}")
        if index:
            # A second tran without a reset started from a state that was no operating point
            # (pad at -60 mV with 1 V across the channel), so each run resets the circuit first.
            lines.append("reset")
        lines += select_alters(one_tap_levels(line), vdd)
        lines.append(f"alter @ve[pulse] = [ 0 {0 if run == 'base' else vdd:g} {bit} ]")
        lines.append(TRAN_STEP.format(stop=stop, ceiling=MAX_STEP_PS))
        lines.append("rusage all")
        lines.append(f"wrdata pulses_{channel}_{run}.txt v(outp) v(outn)")
        if selectors and run != "base":
            lines.append(f"wrdata {selector_file(channel, run)} " + " ".join(SELECTOR_VECTORS))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", cases, launch * 1e-9


# extraction

def _window(time, diff, name, start, stop):
    time = np.asarray(time, dtype=float)
    diff = np.asarray(diff, dtype=float)
    if time.ndim != 1 or time.shape != diff.shape or time.size < 2:
        raise PulseError(f"{name}: time and voltage must be one-dimensional and of one length")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(diff)):
        raise PulseError(f"{name}: NaN or infinite value")
    if np.any(np.diff(time) <= 0):
        raise PulseError(f"{name}: time does not increase")
    if time[0] > start or time[-1] < stop:
        raise PulseError(f"{name}: waveform {time[0]:g} to {time[-1]:g} s does not cover "
                         f"{start:g} to {stop:g} s")
    return time, diff


def extract(baseline, tap_runs, launch_s, ui_s, span_ui, samples_per_ui=SAMPLES_PER_UI):
    """Tap pulses p_k = (v_k - v_base) / 2 on a uniform grid, time 0 at the launch.

    baseline and each entry of tap_runs are (time, far-end differential voltage). Returns
    (time, {tap: pulse})."""
    if not tap_runs:
        raise PulseError("no tap runs")
    if ui_s <= 0 or span_ui <= 0 or samples_per_ui < 8:
        raise PulseError("UI, span and samples a UI must be positive, at least 8 samples a UI")
    grid = np.arange(int(span_ui * samples_per_ui) + 1) * ui_s / samples_per_ui
    stop = launch_s + grid[-1]
    base_time, base = _window(*baseline, "baseline", launch_s, stop)
    reference = np.interp(launch_s + grid, base_time, base)
    taps = {}
    for tap, (time, diff) in tap_runs.items():
        time, diff = _window(time, diff, tap, launch_s, stop)
        taps[tap] = (np.interp(launch_s + grid, time, diff) - reference) / 2
    return grid, taps


def check_polarity(taps):
    """Each tap pulse must peak positive, or a select or a leg is wired backwards."""
    for tap, pulse in taps.items():
        pulse = np.asarray(pulse, dtype=float)
        if pulse.max() <= 0 or -pulse.min() >= pulse.max():
            raise PulseError(f"{tap} pulse peaks at {pulse.max():g} V against a trough of "
                             f"{pulse.min():g} V, so its sign is wrong")


def main_peak(path):
    """Main-cursor peak of a pulse file, in volts."""
    _, taps, _ = model.read_pulses(path)
    return float(np.max(taps["main"]))


def simulate(workdir, corner_name, codes, channel, header=None, netlists=None, vdd=None,
             priority=memory.DRIVER_PRIORITY, cold=True, selectors=False):
    """Tap pulses of one channel at one corner at the given trim codes; returns the pulse file.

    With selectors, the selector outputs of each tap run stay in workdir/pulses_<channel>
    (selector_file). The deck waits in the memory ledger at the given priority. Its operating
    points take source stepping, which reached them at tt, ss and ff, unless cold is False
    (control_head)."""
    if channel not in SPAN_UI:
        raise PulseError(f"unknown channel {channel!r}")
    workdir = Path(workdir).resolve() / f"pulses_{channel}"
    header, netlists, vdd = runs.corner_inputs(workdir, corner_name, CELLS, header, netlists, vdd)
    channel_path = channels.build(channel, workdir)
    text, cases, launch_s = pulse_deck(corner_name, channel, channel_path, header, netlists, vdd, codes,
                                       cold, selectors)
    deck = workdir / f"pulses_{channel}.sp"
    deck.write_text(text)
    log, _ = runs.ngspice(deck, workdir, memory.DRIVER_GB, priority)
    check_operating_points(log, deck.with_suffix(".log"))

    waves = {}
    for run in cases:
        data = measure.read_wrdata(workdir / f"pulses_{channel}_{run}.txt", ["v(outp)", "v(outn)"])
        waves[run] = (data["time"], data["v(outp)"] - data["v(outn)"])
    time, taps = extract(waves["base"], {tap: waves[tap] for tap in PULSE_TAPS}, launch_s, UI_S,
                         SPAN_UI[channel])
    check_polarity(taps)
    note = (f"schematic transistors, ffe_taps, drv_out and chan_{channel} in ngspice at {corner_name}, "
            "by voltlaunch.pulses.simulate")
    path = workdir.parent / f"pulses_{channel}.txt"
    return model.write_pulses(path, time, taps, channel, corner_name, UI_S, codes["pu"], codes["pd"], note)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m voltlaunch.pulses")
    parser.add_argument("corner")
    parser.add_argument("channel", choices=sorted(SPAN_UI))
    parser.add_argument("--pu", type=int, help="pull-up code; both codes come from calibration without it")
    parser.add_argument("--pd", type=int)
    parser.add_argument("--workdir", default=str(ROOT / "build" / "pulses"))
    args = parser.parse_args(argv)
    workdir = Path(args.workdir) / args.corner
    try:
        if (args.pu is None) != (args.pd is None):
            raise PulseError("give both codes or neither")
        if args.pu is None:
            codes = trimcodes.calibrated_codes(workdir / "cal", args.corner)
        else:
            codes = {"pu": args.pu, "pd": args.pd}
        path = simulate(workdir, args.corner, codes, args.channel)
    except (runs.BenchError, kit.KitError, memory.LedgerError, ValueError, OSError) as error:
        print(f"pulses: {error}", file=sys.stderr)
        return 1
    print(f"pulses = {path}")
    print(f"trim_pu = {codes['pu']}")
    print(f"trim_pd = {codes['pd']}")
    print(f"main_peak_{args.channel}_mv = {1e3 * main_peak(path):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
