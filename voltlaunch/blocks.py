"""Driver bench of one corner: codes, stored presets, short-channel tap pulses, the model, and the
driver's own figures."""

import itertools
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from voltlaunch import (channels, logicsim, measure, memory, model, parts, phases, ports, prbs, pulses, runs,
                        taparrival, trimcodes)

UI_NS = phases.UI_NS
PRESETS = ("short", "long", "ffe_off")
ROUT_TARGET_OHM = 50.0
PROBE_HZ = 1e3
BAND_HZ = (50e6, 1.25e9)
COMMON_BAND_HZ = (250e6, 1.25e9)
BAND_POINTS = 61
CONVERSION_LIMIT_DB = -25.0
CONVERSION_SLOPE_DB = 20.0
CONVERSION_SCALE_HZ = 28.05e9
PAD_CAP_HZ = 1.25e9
PAD_FARAD = channels.PAD_CAPACITANCE
LOAD_OHM = pulses.LOAD_OHM
PORT_OHM = 50.0
SWING_RUN_UI = 8
SWING_PERIODS = 2
CLOCK_BITS = 16
EYE_FIRST = model.FOLD_START_BITS
EYE_FOLDED = 254
EYE_BITS = EYE_FIRST + EYE_FOLDED + model.TRAILING_BITS
MAX_FLIGHT_UI = 8
PHASE_STEPS = 16
EYE_PHASES = 64


class BenchError(runs.BenchError):
    pass


# AC and DC measurements

def read_ac(path, names):
    """wrdata of an AC run: frequency, then the real and imaginary column of each vector."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"AC data missing: {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path}: no data rows")
    header = [word.lower() for word in lines[0].split()]
    expected = ["frequency"] + [name.lower() for name in names for _ in range(2)]
    if header != expected:
        raise BenchError(f"{path}: header {header} is not {expected}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(expected):
            raise BenchError(f"{path}:{number}: {len(fields)} columns, expected {len(expected)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path}:{number}: unparsed number in {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: NaN or infinite value")
    if len(data) > 1 and np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: frequency does not increase")
    values = {name: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, name in enumerate(names)}
    return data[:, 0], values


def impedance_matrix(injected_p, injected_n):
    """Z[f] of the two pads from the pad voltages with 1 A injected at PADP, then at PADN."""
    columns = [np.asarray(column, dtype=complex) for pair in (injected_p, injected_n) for column in pair]
    if len({column.shape for column in columns}) != 1 or columns[0].ndim != 1 or not columns[0].size:
        raise BenchError("the four pad responses must be one-dimensional and of one length")
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise BenchError("NaN or infinite pad response")
    vp_p, vn_p, vp_n, vn_n = columns
    z = np.empty((vp_p.size, 2, 2), dtype=complex)
    z[:, 0, 0], z[:, 1, 0], z[:, 0, 1], z[:, 1, 1] = vp_p, vn_p, vp_n, vn_n
    if np.any(np.abs(np.linalg.det(z)) <= 1e-12 * np.abs(z).max(axis=(1, 2)) ** 2):
        raise BenchError("singular pad impedance matrix")
    return z


def leg_resistance(z):
    """dV/dI of each leg to ground: the row sums of Y = inv(Z), whatever the load between the pads."""
    y = np.linalg.inv(z)
    sums = y.sum(axis=2)
    if np.any(sums.real <= 0):
        raise BenchError("a leg shows no positive conductance to the rails")
    legs = 1 / sums.real
    return legs[:, 0], legs[:, 1]


def farthest_from(values, target):
    """The value farthest from target; the first of equals."""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise BenchError("no finite values to pick from")
    return max(values, key=lambda value: abs(value - target))


def pad_capacitance(freq, z, at_hz=PAD_CAP_HZ):
    """Capacitance of each pad node to ground at at_hz, from Z[f] of the two pads.

    A row sum of Y = inv(Z) is that pad's admittance to ground with both pads at one voltage,
    so the load between the pads drops out; its imaginary part over omega is the capacitance.
    One point of the sweep must lie at at_hz."""
    freq = np.asarray(freq, dtype=float)
    z = np.asarray(z, dtype=complex)
    if freq.ndim != 1 or z.shape != (freq.size, 2, 2):
        raise BenchError(f"need a 2 by 2 impedance at each of the {freq.size} frequencies, got {z.shape}")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(z)):
        raise BenchError("NaN or infinite frequency or impedance")
    at = np.nonzero(np.abs(freq - at_hz) <= 1e-6 * at_hz)[0]
    if len(at) != 1:
        raise BenchError(f"{len(at)} points of the sweep at {at_hz:g} Hz, need one")
    sums = np.linalg.inv(z[at[0]]).sum(axis=1)
    farad = sums.imag / (2 * np.pi * at_hz)
    if np.any(farad <= 0):
        raise BenchError(f"a pad shows no capacitance to ground at {at_hz:g} Hz: {farad}")
    return farad


def largest(values):
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise BenchError("no finite values to pick from")
    return max(values)


class MixedMode(NamedTuple):
    s: np.ndarray
    sdd: np.ndarray
    scc: np.ndarray
    sdc: np.ndarray
    scd: np.ndarray


def mixed_mode(z, load_ohm=LOAD_OHM, port_ohm=PORT_OHM):
    """Single-ended S of the driver alone, PADP as port 1 and PADN as port 2, and its mixed-mode
    reflection and conversion terms, from Z of the driver with its load.

    The differential load between the pads is taken out of Y first. The ports are single-ended
    with port_ohm each, so the differential mode sees 2 port_ohm and the common mode port_ohm / 2."""
    y = np.linalg.inv(z)
    g = 1.0 / load_ohm
    y = y - np.array([[g, -g], [-g, g]])
    unit = np.eye(2)
    s = np.linalg.solve(unit + port_ohm * y, unit - port_ohm * y)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    return MixedMode(s, sdd=(s11 - s12 - s21 + s22) / 2, scc=(s11 + s12 + s21 + s22) / 2,
                     sdc=(s11 + s12 - s21 - s22) / 2, scd=(s11 - s12 + s21 - s22) / 2)


def sdd22(z, load_ohm=LOAD_OHM, port_ohm=PORT_OHM):
    """Mixed-mode differential reflection of the driver alone (mixed_mode)."""
    return mixed_mode(z, load_ohm, port_ohm).sdd


def conversion_limit_db(freq):
    """Limit line of SCD22 and SDC22 below 4 GHz, linear in frequency."""
    return CONVERSION_LIMIT_DB + CONVERSION_SLOPE_DB * np.asarray(freq, dtype=float) / CONVERSION_SCALE_HZ


def magnitude_db(values):
    return 20 * np.log10(np.abs(values))


def worst_in_band(freq, values_db, band=BAND_HZ):
    """Largest value from band[0] to band[1]; the points must span the band."""
    freq = np.asarray(freq, dtype=float)
    values_db = np.asarray(values_db, dtype=float)
    if freq.shape != values_db.shape or freq.ndim != 1:
        raise BenchError("frequency and values must be one-dimensional and of one length")
    if not np.all(np.isfinite(values_db)):
        raise BenchError("NaN or infinite value in the band")
    inside = (freq >= band[0] * (1 - 1e-6)) & (freq <= band[1] * (1 + 1e-6))
    if inside.sum() < 2 or freq[inside].min() > band[0] * 1.001 or freq[inside].max() < band[1] * 0.999:
        raise BenchError(f"points do not span {band[0]:g} to {band[1]:g} Hz")
    return float(values_db[inside].max())


def settled_swing(time_ns, diff, run_ui, ui_ns=UI_NS):
    """Peak-to-peak differential swing from the settled ends of the last full runs of ones and zeros
    (settled_levels)."""
    high, low = settled_levels(time_ns, diff, run_ui, ui_ns)
    return high - low


def settled_levels(time_ns, diff, run_ui, ui_ns=UI_NS):
    """Settled high and low level of the last full runs of ones and zeros.

    A run is the span between two crossings of zero about run_ui apart. Its level is the mean over
    the UI that ends three quarters of a UI before the next crossing, clear of that edge's start."""
    time_ns, diff = measure._waveform(time_ns, diff, "diff")
    times, senses = measure.crossings(time_ns, diff, 0.0)
    levels = {1: None, -1: None}
    for k in range(len(times) - 1):
        length = (times[k + 1] - times[k]) / ui_ns
        if abs(length - run_ui) > 0.5:
            continue
        stop = times[k + 1] - 0.75 * ui_ns
        start = stop - ui_ns
        inside = (time_ns >= start) & (time_ns <= stop)
        if inside.sum() < 3:
            raise BenchError(f"too few points to settle the run ending at {times[k + 1]:.3f} ns")
        levels[int(senses[k])] = float(np.mean(diff[inside]))
    if levels[1] is None or levels[-1] is None:
        raise BenchError(f"no full run of {run_ui} UI of both ones and zeros")
    if levels[1] <= 0 or levels[-1] >= 0:
        raise BenchError(f"settled levels {levels[1]:g} and {levels[-1]:g} do not straddle zero")
    return levels[1], levels[-1]


def transition_times(time_ns, diff, levels):
    """Start, 20-80% time and sense (+1 rising) of every edge of diff between two levels.

    The levels may come in either order. An edge runs from the last crossing of its near
    threshold to the first crossing of the far one, so a wobble inside the band does not split
    it, and the waveform is taken as linear between its points."""
    time_ns, diff = measure._waveform(time_ns, diff, "diff")
    levels = [float(level) for level in levels]
    if len(levels) != 2 or not all(np.isfinite(levels)) or levels[0] == levels[1]:
        raise BenchError(f"need two distinct finite levels, got {levels}")
    low, high = min(levels), max(levels)
    lower, upper = low + 0.2 * (high - low), low + 0.8 * (high - low)

    def crossing(k, level):
        return time_ns[k] + (level - diff[k]) / (diff[k + 1] - diff[k]) * (time_ns[k + 1] - time_ns[k])

    zone = np.where(diff >= upper, 1, np.where(diff <= lower, -1, 0))
    banded = np.flatnonzero(zone)
    starts, durations, senses = [], [], []
    for before, after in zip(banded[:-1], banded[1:]):
        if zone[before] == zone[after]:
            continue
        sense = int(zone[after])
        near, far = (lower, upper) if sense > 0 else (upper, lower)
        start = crossing(before, near)
        starts.append(start)
        durations.append(crossing(after - 1, far) - start)
        senses.append(sense)
    if not starts:
        raise BenchError(f"no edge passes both {lower:g} and {upper:g}")
    return np.array(starts), np.array(durations), np.array(senses, dtype=int)


def edges_through(edges, times, senses):
    """20-80% times and senses of the edges (transition_times) that pass through the given
    crossings of zero, one edge each, of the same sense."""
    starts, durations, edge_senses = edges
    found = []
    for time, sense in zip(times, senses):
        inside = np.flatnonzero((starts <= time) & (starts + durations >= time))
        if len(inside) != 1 or edge_senses[inside[0]] != sense:
            raise BenchError(f"the crossing at {time:.4f} ns is not on exactly one edge of its sense")
        found.append(inside[0])
    return durations[found], edge_senses[found]


def clock_levels(time_ns, diff, ui_ns=UI_NS):
    """High and low level of the alternating bits of the swing pattern, and the crossings between them.

    A bit of the 0101 run is a span of about one UI between two crossings of zero. The first and
    last such bit border a long run and are left out. A level is the mean over its bits of diff
    at each bit's UI centre, halfway between the bit's two crossings. Returns (high, low, times and
    senses of the crossings between two bits that are kept)."""
    time_ns, diff = measure._waveform(time_ns, diff, "diff")
    times, senses = measure.crossings(time_ns, diff, 0.0)
    bits = np.flatnonzero(np.abs(np.diff(times) / ui_ns - 1) <= 0.5)[1:-1]
    if len(bits) < 4 or np.any(np.diff(bits) != 1):
        raise BenchError(f"{len(bits)} bits of an alternating run, need four in one piece")
    centres = np.interp((times[bits] + times[bits + 1]) / 2, time_ns, diff)
    high, low = centres[senses[bits] > 0], centres[senses[bits] < 0]
    if np.any(high <= 0) or np.any(low >= 0):
        raise BenchError("a bit of the alternating run has its centre on the wrong side of zero")
    inner = bits[1:]
    return float(high.mean()), float(low.mean()), times[inner], senses[inner]


def pattern_transitions(time_ns, diff, run_ui, ui_ns=UI_NS):
    """20-80% times and senses of the edges of the swing pattern, each pattern between its own
    levels: {"runs": edges between full runs of run_ui bits (settled_levels), "clock": edges
    between kept bits of the 0101 run (clock_levels)}.

    An edge of the runs starts a full run and follows one, or starts the first run of the waveform."""
    time_ns, diff = measure._waveform(time_ns, diff, "diff")
    times, senses = measure.crossings(time_ns, diff, 0.0)
    lengths = np.diff(times) / ui_ns
    runs = [k for k in range(len(lengths))
            if abs(lengths[k] - run_ui) <= 0.5 and (k == 0 or lengths[k - 1] >= run_ui - 0.5)]
    high, low = settled_levels(time_ns, diff, run_ui, ui_ns)
    run_edges = edges_through(transition_times(time_ns, diff, (high, low)), times[runs], senses[runs])
    clock_high, clock_low, clock_times, clock_senses = clock_levels(time_ns, diff, ui_ns)
    clock_edges = edges_through(transition_times(time_ns, diff, (clock_high, clock_low)), clock_times,
                                clock_senses)
    return {"runs": run_edges, "clock": clock_edges}


def eye_centre(opening):
    """Phase index in the middle of the widest circular run of phases where the eye is open.

    The opening of an equalised eye is flat over much of the UI while the mean levels still
    move, so the phase of the largest opening is not a stable place to read them. With the eye
    open at every phase or at none, the phase of the largest opening is returned."""
    opening = np.asarray(opening, dtype=float)
    is_open = opening > 0
    if is_open.all() or not is_open.any():
        return int(np.argmax(opening))
    shift = int(np.argmin(is_open))          # a closed phase, so no run wraps past the end
    rolled = np.roll(is_open, -shift)
    best_start, best_length, start = 0, 0, None
    for index, value in enumerate(np.append(rolled, False)):
        if value and start is None:
            start = index
        elif not value and start is not None:
            if index - start > best_length:
                best_start, best_length = start, index - start
            start = None
    return int((shift + best_start + (best_length - 1) // 2) % len(opening))


def mean_amplitude(time, values, ui, t_ref, first, count, bits, phases=EYE_PHASES):
    """Mean ones minus mean zeros at the centre of the eye (eye_centre).

    UI k starts at t_ref + k ui and carries bits[k]; UIs first to first + count - 1 are used.
    Returns (mean amplitude, opening at that phase, that phase as a time after t_ref)."""
    time, values = measure._waveform(time, values)
    labels = measure._bit_array(bits, "bits")[first:first + count].astype(bool)
    if len(labels) != count or count < 2 or labels.all() or not labels.any():
        raise BenchError("need count bits of both values from first on")
    grid = t_ref + ui * (np.arange(first, first + count)[:, None] + np.arange(phases)[None, :] / phases)
    if grid.min() < time[0] or grid.max() > time[-1]:
        raise BenchError("the folded UIs lie outside the waveform")
    samples = np.interp(grid, time, values)
    opening = samples[labels].min(axis=0) - samples[~labels].max(axis=0)
    best = eye_centre(opening)
    amplitude = samples[labels, best].mean() - samples[~labels, best].mean()
    return float(amplitude), float(opening[best]), best * ui / phases


def closure_db(amplitude, height):
    """Vertical eye closure 20 log10(AV / EH)."""
    if not (np.isfinite(amplitude) and np.isfinite(height)) or height <= 0 or amplitude <= 0:
        raise BenchError(f"closure needs a positive amplitude and eye height, "
                         f"got {amplitude:g} and {height:g}")
    return float(20 * np.log10(amplitude / height))


def count_selects(levels):
    """Segments on each tap line, checked one-hot."""
    counts = dict.fromkeys(ports.TAPS, 0)
    for segment in range(ports.SEGMENTS):
        on = [tap for tap in ports.TAPS if levels[f"S{segment}_{tap}"]]
        if len(on) != 1:
            raise BenchError(f"segment {segment} has {len(on)} selects on")
        counts[on[0]] += 1
    return counts


def check_map(levels, preset):
    counts = count_selects(levels)
    expected = {"PRE_T": 0, "PRE_C": preset.pre, "MAIN_T": preset.main + preset.cancel,
                "MAIN_C": preset.cancel, "POST_T": 0, "POST_C": preset.post}
    if counts != expected:
        raise BenchError(f"segment map gives {counts} for {preset}")


# decks

def tap_sources():
    lines = []
    for line in pulses.TAP_LINES:
        lines.append(f"vtap_{line.lower()} tap_{line.lower()} 0 dc 0")
        lines.append(f"rtap_{line.lower()} tap_{line.lower()} {line.lower()} {phases.SOURCE_OHM:g}")
    return lines


def tap_alters(state, vdd):
    """Hold the tap lines at (pre, main, post), each complement line the opposite."""
    lines = []
    for name, level in zip(("PRE", "MAIN", "POST"), state):
        lines.append(f"alter vtap_{name.lower()}_t dc = {vdd * level:g}")
        lines.append(f"alter vtap_{name.lower()}_c dc = {vdd * (1 - level):g}")
    return lines


def static_states():
    """Pad levels in use: data high and low with FFE off, every tap combination of the long preset."""
    states = [("ffe_off", (0, 1, 0)), ("ffe_off", (0, 0, 0))]
    states += [("long", state) for state in itertools.product((0, 1), repeat=3)]
    return states


def state_name(setting, state):
    return setting + "_" + "".join(str(level) for level in state)


def static_deck(corner_name, header, netlists, vdd, codes, levels, cold=False):
    """drv_out with its tap lines held, pads with their capacitance and the 100 ohm load, AC probes.

    cold takes each operating point by source stepping without the plain Newton start
    (pulses.control_head)."""
    driver, names = pulses.driver_lines()
    lines = pulses.head_lines(f"* voltlaunch driver static bench, {corner_name}", header, netlists)
    lines += ["", f"vpwr vpwr 0 {vdd:g}", "", "* tap lines held through their source resistance"]
    lines += tap_sources()
    lines += ["", "* driver, selects and trim"] + driver
    lines += pulses.select_sources(levels["ffe_off"], vdd) + pulses.trim_lines(codes, names)
    lines += ["", "* pad and ESD, the 100 ohm load and the probe currents",
              f"cpadp padp 0 {PAD_FARAD:g}", f"cpadn padn 0 {PAD_FARAD:g}",
              f"rload padp padn {LOAD_OHM}", "iprobep 0 padp dc 0 ac 0", "iproben 0 padn dc 0 ac 0", ""]
    # Every ac solves its own operating point, and keepopinfo keeps it as plot opN beside acN.
    # The pad levels are read from the first one of each state, which spares a separate op of
    # about 10 s a state at ff.
    lines += [".save v(padp) v(padn)", ".option keepopinfo"] + pulses.control_head(cold=cold)
    setting = None
    analyses = 0
    for which, state in static_states():
        name = state_name(which, state)
        if which != setting:
            lines += pulses.select_alters(levels[which], vdd)
            setting = which
        lines += tap_alters(state, vdd)
        sweeps = [("rout", f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}")]
        if which == "ffe_off":
            sweeps.append(("sdd", f"ac lin {BAND_POINTS} {BAND_HZ[0]:g} {BAND_HZ[1]:g}"))
        for kind, analysis in sweeps:
            for pad, other in (("p", "n"), ("n", "p")):
                lines += [f"alter @iprobe{pad}[acmag] = 1", f"alter @iprobe{other}[acmag] = 0", analysis,
                          f"wrdata {kind}_{name}_{pad}.txt v(padp) v(padn)"]
                analyses += 1
                if kind == "rout" and pad == "p":
                    lines += [f"let level_p = op{analyses}.v(padp)", f"let level_n = op{analyses}.v(padn)",
                              f"echo level {name} $&level_p $&level_n"]
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_levels(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["level"]:
            if len(words) != 4 or words[1] in found:
                raise BenchError(f"bad level line {line!r}")
            try:
                found[words[1]] = (float(words[2]), float(words[3]))
            except ValueError:
                raise BenchError(f"unparsed level line {line!r}") from None
    missing = [state_name(*entry) for entry in static_states() if state_name(*entry) not in found]
    if missing:
        raise BenchError("no pad levels for " + ", ".join(missing))
    return found


def transient_deck(name, title, corner_name, header, netlists, vdd, codes, levels, serial, stop_ns, load,
                   extra=(), cold=True):
    """Final 2:1 stage and driver fed with a serial sequence through E and O."""
    even, odd = pulses.split_streams(serial)
    driver, names = pulses.driver_lines()
    lines = pulses.head_lines(f"* voltlaunch {title}, {corner_name}", header, netlists, extra)
    lines += ["", f"vpwr vpwr 0 {vdd:g}", ""] + pulses.clock_lines(vdd)
    lines += ["", "* half-rate data"] + pulses.data_lines("e", even, vdd) + pulses.data_lines("o", odd, vdd)
    lines += ["", pulses.taps_line()] + pulses.latch_states(vdd)
    lines += ["", "* driver, selects and trim"] + driver
    lines += pulses.select_sources(levels, vdd) + pulses.trim_lines(codes, names)
    lines += [""] + load + [""]
    vectors = ["v(padp)", "v(padn)"] + (["v(outp)", "v(outn)"] if extra else [])
    lines += [".save " + " ".join(vectors)] + pulses.control_head(latched=True, transient=True, cold=cold)
    lines += [pulses.TRAN_STEP.format(stop=stop_ns, ceiling=pulses.MAX_STEP_PS), "rusage all",
              f"wrdata {name}.txt " + " ".join(vectors), ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def swing_pattern():
    return ([1] * SWING_RUN_UI + [0] * SWING_RUN_UI) * SWING_PERIODS + [1, 0] * (CLOCK_BITS // 2)


def eye_pattern():
    return prbs.prbs7(EYE_BITS)


# runs

def run_deck(text, name, workdir):
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / f"{name}.sp"
    deck.write_text(text)
    log, _ = runs.ngspice(deck, workdir, memory.DRIVER_GB, memory.DRIVER_PRIORITY)
    pulses.check_operating_points(log, deck.with_suffix(".log"))
    return log


def static_figures(log, workdir):
    levels = parse_levels(log)
    rout = {}
    worst = {"sdd22_max_db": [], "scc22_max_db": [], "scd22_margin_db": [], "sdc22_margin_db": []}
    pad_farad = []
    for which, state in static_states():
        name = state_name(which, state)
        columns = []
        for pad in ("p", "n"):
            _, data = read_ac(workdir / f"rout_{name}_{pad}.txt", ["v(padp)", "v(padn)"])
            columns.append((data["v(padp)"], data["v(padn)"]))
        legs = leg_resistance(impedance_matrix(*columns))
        rout[name] = (float(legs[0][0]), float(legs[1][0]))
        if which == "ffe_off":
            sweep = []
            for pad in ("p", "n"):
                freq, data = read_ac(workdir / f"sdd_{name}_{pad}.txt", ["v(padp)", "v(padn)"])
                sweep.append((data["v(padp)"], data["v(padn)"]))
            z = impedance_matrix(*sweep)
            terms = mixed_mode(z)
            limit = conversion_limit_db(freq)
            worst["sdd22_max_db"].append(worst_in_band(freq, magnitude_db(terms.sdd)))
            worst["scc22_max_db"].append(worst_in_band(freq, magnitude_db(terms.scc), COMMON_BAND_HZ))
            worst["scd22_margin_db"].append(worst_in_band(freq, magnitude_db(terms.scd) - limit))
            worst["sdc22_margin_db"].append(worst_in_band(freq, magnitude_db(terms.sdc) - limit))
            pad_farad.extend(pad_capacitance(freq, z))
    values = [value for pair in rout.values() for value in pair]
    out = {
        "rout_ohm": farthest_from(values, ROUT_TARGET_OHM),
        "rout_min_ohm": min(values),
        "rout_max_ohm": max(values),
        "rout_ffe_off_p_ohm": rout[state_name("ffe_off", (0, 1, 0))][0],
        "rout_ffe_off_n_ohm": rout[state_name("ffe_off", (0, 1, 0))][1],
        "pad_cap_pf": 1e12 * largest(pad_farad),
    }
    out.update({name: largest(found) for name, found in worst.items()})
    high = levels[state_name("ffe_off", (0, 1, 0))]
    out["pad_high_ffe_off_v"] = high[0]
    out["pad_low_ffe_off_v"] = high[1]
    return out


def swing_figures(workdir, vectors):
    waves = measure.read_wrdata(workdir / "swing.txt", vectors)
    time_ns = waves["time"] * 1e9
    diff = waves["v(padp)"] - waves["v(padn)"]
    out = {"swing_mvppd": 1e3 * settled_swing(time_ns, diff, SWING_RUN_UI)}

    # The first and last alternating bit are not kept and the last one runs into the idle low,
    # so the 0101 run gives four edges fewer than it has bits.
    edges = pattern_transitions(time_ns, diff, SWING_RUN_UI)
    expected = {"runs": 2 * SWING_PERIODS, "clock": CLOCK_BITS - 4}
    for name, count in expected.items():
        if len(edges[name][0]) != count:
            raise BenchError(f"{len(edges[name][0])} edges of the {name} pattern, expected {count}")
    durations = np.concatenate([edges[name][0] for name in expected])
    senses = np.concatenate([edges[name][1] for name in expected])
    out["transition_min_ps"] = 1e3 * float(durations.min())
    out["transition_max_ps"] = 1e3 * float(durations.max())
    out["transition_rise_ps"] = 1e3 * float(durations[senses > 0].mean())
    out["transition_fall_ps"] = 1e3 * float(durations[senses < 0].mean())
    return out


def far_end_eye(time_ns, far, sent):
    """Far-end alignment, bit errors, eye and mean amplitude of the sent sequence.

    Returns (eye, errors, bits compared, mean amplitude, time of bit 0's best sample)."""
    sent = list(sent)
    start = pulses.launch_ns(0)
    count = len(sent) + MAX_FLIGHT_UI
    scan = []
    for step in range(PHASE_STEPS):
        phase = start + step * UI_NS / PHASE_STEPS
        received = measure.sample_bits(time_ns, far, phase, UI_NS, count)
        # received is searched for the sent sequence, so the offset is the slot of s[0]
        slot, errors, compared = measure.align_and_compare(received, sent, MAX_FLIGHT_UI)
        scan.append((phase, slot, errors, compared))
    phase, slot, errors, compared = scan[measure.centre_of_fewest([entry[2] for entry in scan])]
    t_ref = phase + slot * UI_NS - UI_NS / 2
    eye = measure.eye_opening(time_ns, far, UI_NS, t_ref, t_ref + EYE_FIRST * UI_NS,
                              t_ref + (EYE_FIRST + EYE_FOLDED) * UI_NS, phases=EYE_PHASES, bits=sent)
    amplitude, _, sample = mean_amplitude(time_ns, far, UI_NS, t_ref, EYE_FIRST, EYE_FOLDED, sent)
    return eye, errors, compared, amplitude, t_ref + sample


def eye_figures(workdir, vectors, sent, short_pulses, short_preset):
    waves = measure.read_wrdata(workdir / "eye.txt", vectors)
    time_ns = waves["time"] * 1e9
    far = waves["v(outp)"] - waves["v(outn)"]
    eye, errors, compared, amplitude, t_sample = far_end_eye(time_ns, far, sent)
    out = {
        "eye_height_short_mv": 1e3 * eye.height,
        "eye_width_short_ui": eye.width,
        "bits_short": min(eye.bits, compared),
        "bits_compared_short": compared,
        "bit_errors_short": errors,
        "far_sample_short_ns": t_sample - pulses.launch_ns(0),
    }
    if eye.height > 0:
        out["vec_short_db"] = closure_db(amplitude, eye.height)
    if eye.height > 0 and eye.width > 0:
        agreement = model.compare(short_pulses, short_preset, sent, eye, first=EYE_FIRST)
        out["model_eh_short_mv"] = 1e3 * agreement.model.height
        out["model_ew_short_ui"] = agreement.model.width
        out["model_eh_error_pct"] = agreement.height_error_pct
        out["model_ew_error_pct"] = agreement.width_error_pct
    else:
        print("blocks: the transistor eye is closed, so the model errors are not formed", file=sys.stderr)
    return out


def blocks(env):
    workdir = Path(env["dir"]).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    corner_name = env["corner"]
    spent = parts.snapshot()
    out = {}

    # codes, as the calibration logic finds them on the replica sweep. Where the sweep's warm
    # start fails (ff), gmin stepping fails on the driver decks as well.
    with parts.part("codes"):
        codes, warm = trimcodes.probed_codes(workdir / "cal", corner_name, env["header"], env["netlist"],
                                             env["vdd"])
    out["trim_pu"], out["trim_pd"] = codes["pu"], codes["pd"]

    # stored presets, selects from the register block and segment map
    levels, stored = {}, {}
    with parts.part("selects"):
        for which in PRESETS:
            result = logicsim.preset_selects(which, workdir / "logic" / which)
            if result["sum_ok"] != 1:
                raise BenchError(f"segment map flags the {which} preset's sum")
            stored[which] = model.Preset(*result["counts"])
            levels[which] = pulses.select_levels(result["sel"], result["sel_b"])
            check_map(levels[which], stored[which])
            for tap, count in zip(("pre", "main", "post", "cancel"), stored[which]):
                out[f"preset_{which}_{tap}"] = count

    header, netlists, vdd = runs.corner_inputs(workdir, corner_name, pulses.CELLS, env["header"],
                                               env["netlist"], env["vdd"])
    sent = eye_pattern()

    def pulses_short():
        return pulses.simulate(workdir, corner_name, codes, "short", header, netlists, vdd, cold=not warm,
                               selectors=True)

    def static():
        # rout and sdd22 with the tap lines held
        static_dir = workdir / "static"
        text = static_deck(corner_name, header, netlists, vdd, codes, levels, cold=not warm)
        return static_figures(run_deck(text, "blocks_static", static_dir), static_dir)

    def swing():
        # launched swing and transition times, FFE off, eight ones and eight zeros and then 0101,
        # run until the last alternating bit has reached the pads
        swing_dir = workdir / "swing"
        stop = pulses.launch_ns(0) + (len(swing_pattern()) + MAX_FLIGHT_UI) * UI_NS
        pads = [f"cpadp padp 0 {PAD_FARAD:g}", f"cpadn padn 0 {PAD_FARAD:g}", f"rload padp padn {LOAD_OHM}"]
        text, vectors = transient_deck("swing", "launched swing and transitions, runs of eight and 0101",
                                       corner_name, header, netlists, vdd, codes, levels["ffe_off"],
                                       swing_pattern(), stop, pads, cold=not warm)
        run_deck(text, "blocks_swing", swing_dir)
        return swing_figures(swing_dir, vectors)

    def eye():
        # short-channel eye with the stored short preset
        eye_dir = workdir / "eye"
        channel_path = channels.build("short", eye_dir)
        stop = pulses.launch_ns(0) + (len(sent) + MAX_FLIGHT_UI + 1) * UI_NS
        load = ["xchan padp padn outp outn chan_short", f"rload outp outn {LOAD_OHM}"]
        text, vectors = transient_deck("eye", "short-channel eye, PRBS7", corner_name, header, netlists, vdd,
                                       codes, levels["short"], sent, stop, load, [channel_path], cold=not warm)
        run_deck(text, "blocks_eye", eye_dir)
        return eye_dir, vectors

    # The decks do not depend on each other. The eye, the longest, goes first; the second
    # worker takes the others in turn when the machine has room for a second deck.
    done = parts.side_by_side([("eye", eye), ("pulses_short", pulses_short), ("static", static),
                               ("swing", swing)],
                              workers=2, side_gb=memory.DRIVER_GB, priority=memory.DRIVER_PRIORITY)
    out["main_peak_short_mv"] = 1e3 * pulses.main_peak(done["pulses_short"])
    out.update(taparrival.figures(workdir / "pulses_short", vdd))
    out.update(done["static"])
    out.update(done["swing"])
    with parts.part("model"):
        # model with the stored short preset, and this corner's own best for information
        out.update(model.preset_figures(done["pulses_short"], stored["short"], corner_name, "short", "height"))
        out.update(eye_figures(*done["eye"], sent, done["pulses_short"], stored["short"]))

    out.update(parts.cpu_figures(spent, ("codes", "selects", "pulses_short", "model", "static", "swing",
                                          "eye")))
    return out
