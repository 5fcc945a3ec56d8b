"""Waveform measurements of the lane benches, on ngspice wrdata output."""

from pathlib import Path
from typing import NamedTuple

import numpy as np


class EyeOpening(NamedTuple):
    height: float
    width: float
    bits: int


# input checks

def _waveform(t, v, name="v"):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError(f"time and {name} must be one-dimensional")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points but {name} has {v.size}")
    if t.size < 2:
        raise ValueError(f"waveform {name} needs at least two points, got {t.size}")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise ValueError(f"waveform {name} holds NaN or infinite values")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, v


def _finite(value, name):
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be a number, got {value!r}") from None
    if not np.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value}")
    return value


def _positive(value, name):
    value = _finite(value, name)
    if value <= 0:
        raise ValueError(f"{name} must be positive, got {value}")
    return value


def _count(value, name, minimum=1):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{name} must be an integer, got {value!r}")
    if value < minimum:
        raise ValueError(f"{name} must be at least {minimum}, got {value}")
    return int(value)


def _interval(t, t_start, t_stop):
    t_start = _finite(t_start, "t_start")
    t_stop = _finite(t_stop, "t_stop")
    if t_stop <= t_start:
        raise ValueError(f"empty interval: t_stop {t_stop:g} is not after t_start {t_start:g}")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(
            f"interval {t_start:g} to {t_stop:g} s is outside the waveform "
            f"({t[0]:g} to {t[-1]:g} s)")
    return t_start, t_stop


def _bit_array(bits, name):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty sequence of bits")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return array.astype(np.int8)


# ngspice wrdata

def read_wrdata(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict with the key "time" and one key for each of `names`,
    which must match the file's header in order (case does not matter).
    """
    path = Path(path)
    names = list(names)
    if not names:
        raise ValueError("no vector names given")
    for name in names:
        if not isinstance(name, str) or not name or any(c.isspace() for c in name):
            raise ValueError(f"vector name {name!r} is empty or holds whitespace")
    lowered = [name.lower() for name in names]
    if "time" in lowered or len(set(lowered)) != len(lowered):
        raise ValueError(f"vector names must be unique and not 'time': {names}")

    if not path.is_file():
        raise FileNotFoundError(f"wrdata file not found: {path}")
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise ValueError(f"{path}: empty file")

    header = lines[0].split()
    expected = ["time"] + lowered
    if [word.lower() for word in header] != expected:
        raise ValueError(
            f"{path}: header {header} does not match {['time'] + names} "
            "(write with set wr_singlescale and set wr_vecnames)")

    body = lines[1:]
    if len(body) < 2:
        raise ValueError(f"{path}: {len(body)} data rows, need at least two")
    columns = len(expected)
    for number, line in enumerate(body, start=2):
        if not line.strip():
            raise ValueError(f"{path}:{number}: blank line inside the data")
    try:
        data = np.loadtxt(body, comments=None, ndmin=2)
    except ValueError:
        data = None
    if data is None or data.shape[1] != columns:
        _diagnose_rows(path, body, columns)

    bad = ~np.isfinite(data)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise ValueError(f"{path}:{row + 2}: NaN or infinite value in column {expected[column]}")
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 3
        # Eight digits, the wrdata default, merge close time points late in a long run.
        raise ValueError(
            f"{path}:{row}: time does not increase (write with set numdgt=12 "
            "if close time points print alike)")

    result = {"time": data[:, 0]}
    for index, name in enumerate(names, start=1):
        result[name] = data[:, index]
    return result


def _diagnose_rows(path, body, columns):
    for number, line in enumerate(body, start=2):
        fields = line.split()
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        for field in fields:
            try:
                float(field)
            except ValueError:
                raise ValueError(f"{path}:{number}: unparsed number {field!r}") from None
    raise ValueError(f"{path}: data rows could not be read")


# sampling and bit comparison

def sample_bits(t, v, t_first, ui, count, threshold=0.0):
    """Bits of v sampled at t_first + k*ui, k < count; 1 where v > threshold."""
    t, v = _waveform(t, v)
    t_first = _finite(t_first, "t_first")
    ui = _positive(ui, "ui")
    count = _count(count, "count")
    threshold = _finite(threshold, "threshold")

    times = t_first + ui * np.arange(count)
    if times[0] < t[0] or times[-1] > t[-1]:
        raise ValueError(
            f"sample times {times[0]:g} to {times[-1]:g} s are outside the waveform "
            f"({t[0]:g} to {t[-1]:g} s)")
    return (np.interp(times, t, v) > threshold).astype(np.int8)


def align_and_compare(sent, received, max_offset, min_compared=32):
    """Align received bits on the sent sequence and count errors.

    received[k] is compared with sent[k + offset] for every k, so each
    offset compares all len(received) bits and sent must hold at least
    len(received) + max_offset bits. The offset with the fewest errors
    wins, the smallest one on a tie. Polarity is never inverted.
    Returns (offset, errors, compared).
    """
    sent = _bit_array(sent, "sent")
    received = _bit_array(received, "received")
    max_offset = _count(max_offset, "max_offset", minimum=0)
    min_compared = _count(min_compared, "min_compared")

    compared = received.size
    if compared < min_compared:
        raise ValueError(f"received holds {compared} bits, need at least {min_compared}")
    if sent.size < compared + max_offset:
        raise ValueError(
            f"sent holds {sent.size} bits, need {compared + max_offset} "
            f"({compared} received plus max_offset {max_offset})")
    window = sent[:compared + max_offset]
    if np.all(window == window[0]):
        raise ValueError("sent bits are constant, so no alignment can be found")

    errors = np.array([
        np.count_nonzero(received != sent[offset:offset + compared])
        for offset in range(max_offset + 1)])
    offset = int(np.argmin(errors))
    return offset, int(errors[offset]), compared


# eye

def _folded(t, v, ui, origin, t_start, t_stop, phases):
    # UIs [origin + m*ui, origin + (m+1)*ui] lying wholly inside the interval
    slack = 1e-9
    first = int(np.ceil((t_start - origin) / ui - slack))
    last = int(np.floor((t_stop - origin) / ui + slack)) - 1
    if last < first:
        raise ValueError(f"interval {t_start:g} to {t_stop:g} s holds no whole UI")
    positions = np.arange(first, last + 1)
    grid = np.arange(phases) / phases
    times = origin + ui * (positions[:, None] + grid[None, :])
    return first, np.interp(times, t, v)


def _opening(samples, labels):
    if labels.all() or not labels.any():
        raise ValueError("the folded UIs need both ones and zeros")
    ones = samples[labels].min(axis=0)
    zeros = samples[~labels].max(axis=0)
    return ones - zeros


def _eye_width(opening):
    """Widest run of positive opening in UI, wrapping round, interpolated."""
    phases = opening.size
    positive = opening > 0
    if positive.all():
        return 1.0
    if not positive.any():
        return 0.0

    start = int(np.argmin(positive))
    ring = np.roll(opening, -start)
    best = 0.0
    j = 0
    while j < phases:
        if ring[j] <= 0:
            j += 1
            continue
        a = j
        while j < phases and ring[j] > 0:
            j += 1
        b = j - 1
        left = ring[a] / (ring[a] - ring[a - 1])
        right = ring[b] / (ring[b] - ring[(b + 1) % phases])
        best = max(best, (b - a + left + right) / phases)
    return best


def eye_opening(t, v, ui, t_ref, t_start, t_stop, phases=64, bits=None, threshold=0.0):
    """Eye height and width of a differential waveform on a known clock.

    UI k nominally starts at t_ref + k*ui. Given `bits`, bits[k] is the bit
    of UI k (t_ref within half a UI of the start of bits[0]). Without bits,
    each UI is decided at the phase where the self-decided eye is most
    open, so the eye can't read closed there: pass the sent bits wherever
    they are known. Each bit's window edge is placed on the phase grid
    where the eye is widest, which puts it in the crossing.

    Height is the smallest one minus the largest zero at the best phase,
    in the unit of v. Width is the widest run of phases with a positive
    opening, wrapping round the UI, interpolated between phase points.
    Returns EyeOpening(height, width in UI, number of bits folded).
    """
    t, v = _waveform(t, v)
    ui = _positive(ui, "ui")
    t_ref = _finite(t_ref, "t_ref")
    t_start, t_stop = _interval(t, t_start, t_stop)
    phases = _count(phases, "phases", minimum=8)
    threshold = _finite(threshold, "threshold")

    if bits is None:
        first, samples = _folded(t, v, ui, t_ref, t_start, t_stop, phases)
        decided = samples > threshold
        self_opening = np.full(phases, -np.inf)
        for j in range(phases):
            column = samples[:, j]
            if decided[:, j].any() and not decided[:, j].all():
                self_opening[j] = column[decided[:, j]].min() - column[~decided[:, j]].max()
        if not np.isfinite(self_opening).any():
            raise ValueError("no phase decides both ones and zeros in the interval")
        decision = int(np.argmax(self_opening)) / phases

        # Refold so that each UI is centred on its decision time.
        origin = t_ref + (decision - 0.5) * ui
        first, samples = _folded(t, v, ui, origin, t_start, t_stop, phases)
        centres = origin + ui * (first + np.arange(samples.shape[0]) + 0.5)
        labels = np.interp(centres, t, v) > threshold
    else:
        bits = _bit_array(bits, "bits")
        origin = t_ref
        first, samples = _folded(t, v, ui, origin, t_start, t_stop, phases)
        if first < 0 or first + samples.shape[0] > bits.size:
            raise ValueError(
                f"the interval needs bits {first} to {first + samples.shape[0] - 1} "
                f"but {bits.size} bits were given")
        labels = bits[first:first + samples.shape[0]].astype(bool)

    count = samples.shape[0]
    if count < 2:
        raise ValueError(f"the interval holds {count} whole UI, need at least two")

    # openings with each sample labelled by its own, previous or next UI
    shifted = [
        _opening(samples[1:], labels[:-1]),
        _opening(samples, labels),
        _opening(samples[:-1], labels[1:]),
    ]

    grid = np.arange(phases)
    best = None
    for edge in range(phases):
        # window [k + e, k + e + 1) with e = edge/phases - 0.5
        shift = np.floor((grid - edge) / phases + 0.5).astype(int)
        opening = np.choose(shift + 1, shifted)
        candidate = (_eye_width(opening), float(opening.max()))
        if best is None or candidate > best:
            best = candidate
    width, height = best
    return EyeOpening(float(height), float(width), count)


# crossings, noise, energy, latency

def arrival_time(t, v, t_after, level=0.0, rising=None):
    """First crossing of `level` after t_after, linearly interpolated.

    rising=True takes rising crossings only, False falling only, None either.
    """
    t, v = _waveform(t, v)
    t_after = _finite(t_after, "t_after")
    level = _finite(level, "level")
    if t_after < t[0] or t_after >= t[-1]:
        raise ValueError(f"t_after {t_after:g} s is outside the waveform ({t[0]:g} to {t[-1]:g} s)")

    keep = t > t_after
    times = np.concatenate(([t_after], t[keep]))
    s = np.concatenate(([np.interp(t_after, t, v)], v[keep])) - level
    up = (s[:-1] < 0) & (s[1:] >= 0)
    down = (s[:-1] > 0) & (s[1:] <= 0)
    if rising is None:
        found = up | down
    elif rising:
        found = up
    else:
        found = down
    if not found.any():
        kind = {None: "", True: "rising ", False: "falling "}[rising]
        raise ValueError(f"no {kind}crossing of {level:g} after {t_after:g} s")

    i = int(np.argmax(found))
    return float(times[i] + (times[i + 1] - times[i]) * (-s[i]) / (s[i + 1] - s[i]))


def _clipped(t, v, t_start, t_stop):
    inside = (t > t_start) & (t < t_stop)
    times = np.concatenate(([t_start], t[inside], [t_stop]))
    values = np.concatenate(([np.interp(t_start, t, v)], v[inside], [np.interp(t_stop, t, v)]))
    return times, values


def ac_rms(t, v, t_start, t_stop):
    """Time-weighted RMS of v minus its mean over the interval.

    v is taken as piecewise linear between points, and both integrals are
    exact for that.
    """
    t, v = _waveform(t, v)
    t_start, t_stop = _interval(t, t_start, t_stop)
    times, values = _clipped(t, v, t_start, t_stop)

    steps = np.diff(times)
    span = t_stop - t_start
    mean = np.sum(steps * (values[:-1] + values[1:]) / 2) / span
    a = values[:-1] - mean
    b = values[1:] - mean
    square = np.sum(steps * (a * a + a * b + b * b) / 3) / span
    return float(np.sqrt(max(square, 0.0)))


def slope_ac_rms(t, v, t_start, t_stop):
    """RMS of dv/dt minus its mean over the interval, v taken as piecewise linear."""
    t, v = _waveform(t, v)
    t_start, t_stop = _interval(t, t_start, t_stop)
    times, values = _clipped(t, v, t_start, t_stop)
    steps = np.diff(times)
    keep = steps > 0
    slopes = np.diff(values)[keep] / steps[keep]
    mean = (values[-1] - values[0]) / (t_stop - t_start)
    return float(np.sqrt(np.sum(steps[keep] * (slopes - mean) ** 2) / (t_stop - t_start)))


def difference_ac_rms(t_a, v_a, t_b, v_b, t_start, t_stop):
    """ac_rms of v_b - v_a, two waveforms on their own time grids.

    Both are taken as piecewise linear and the difference is formed on the union of their
    points, where it is piecewise linear as well, so the result is exact for that."""
    t_a, v_a = _waveform(t_a, v_a, "v_a")
    t_b, v_b = _waveform(t_b, v_b, "v_b")
    t_start, t_stop = _interval(t_a, t_start, t_stop)
    _interval(t_b, t_start, t_stop)
    times = np.union1d(t_a[(t_a >= t_start) & (t_a <= t_stop)], t_b[(t_b >= t_start) & (t_b <= t_stop)])
    times = np.union1d(times, [t_start, t_stop])
    return ac_rms(times, np.interp(times, t_b, v_b) - np.interp(times, t_a, v_a), t_start, t_stop)


def energy_per_bit(t, i_supply, vdd, t_start, t_stop, bits):
    """Supply energy over the interval divided by bits, in joules.

    i_supply is the current that ngspice reports for the voltage source,
    which flows into its positive node, so a source that supplies the
    circuit shows negative current. Energy is -vdd times its integral.
    A source that absorbs energy over the interval raises, because that
    means the wrong current or sign was passed.
    """
    t, i_supply = _waveform(t, i_supply, "i_supply")
    vdd = _positive(vdd, "vdd")
    t_start, t_stop = _interval(t, t_start, t_stop)
    bits = _count(bits, "bits")
    times, current = _clipped(t, i_supply, t_start, t_stop)

    charge = np.sum(np.diff(times) * (current[:-1] + current[1:]) / 2)
    energy = -vdd * charge
    if energy <= 0:
        raise ValueError(
            f"supply delivers {energy:g} J over the interval; ngspice reports a "
            "supplying source with negative current, check the vector and its sign")
    return float(energy / bits)


def latency_ui(t_word_edge, t_arrival, ui):
    """Latency from the word-clock edge to the arrival, in UI."""
    t_word_edge = _finite(t_word_edge, "t_word_edge")
    t_arrival = _finite(t_arrival, "t_arrival")
    ui = _positive(ui, "ui")
    if t_arrival < t_word_edge:
        raise ValueError(
            f"arrival {t_arrival:g} s comes before the word-clock edge {t_word_edge:g} s")
    return (t_arrival - t_word_edge) / ui


def centre_of_fewest(counts):
    """Index at the centre of the longest circular run of entries equal to the minimum.

    A phase scan of bit errors uses it to sample at the middle of the open eye rather
    than at its first clean phase."""
    counts = np.asarray(counts)
    if counts.ndim != 1 or len(counts) == 0:
        raise ValueError("counts must be a non-empty sequence")
    if not np.all(np.isfinite(counts)):
        raise ValueError("counts must be finite")
    best = counts == counts.min()
    size = len(counts)
    if best.all():
        return size // 2
    start = int(np.argmin(best))  # a position outside every run, so runs do not wrap past it
    longest, first = 0, 0
    length = 0
    for step in range(1, size + 1):
        index = (start + step) % size
        if best[index]:
            length += 1
            if length > longest:
                longest, first = length, (index - length + 1) % size
        else:
            length = 0
    return (first + (longest - 1) // 2) % size


def crossings(t, v, level):
    """Interpolated crossing times of level, with +1 for rising and -1 for falling."""
    t, v = _waveform(t, v)
    s = v - level
    up = (s[:-1] < 0) & (s[1:] >= 0)
    down = (s[:-1] >= 0) & (s[1:] < 0)
    index = np.flatnonzero(up | down)
    frac = -s[index] / (s[index + 1] - s[index])
    return t[index] + frac * (t[index + 1] - t[index]), np.where(up[index], 1, -1)


# P/N skew at the pads

def leg_transitions(t, v, mid, hysteresis):
    """Times and senses of the leg's transitions through mid.

    A transition is the last crossing of mid before the leg passes mid + hysteresis coming
    from below mid - hysteresis, or the other way round, so a glitch that does not reach the
    far band is no transition."""
    times, senses = crossings(t, v, mid)
    zone = np.where(v > mid + hysteresis, 1, np.where(v < mid - hysteresis, -1, 0))
    banded = np.flatnonzero(zone)
    changes = banded[1:][zone[banded[1:]] != zone[banded[:-1]]]
    found_times, found_senses = [], []
    for index in changes:
        sense = zone[index]
        before = np.flatnonzero((times <= t[index]) & (senses == sense))
        found_times.append(times[before[-1]])
        found_senses.append(sense)
    return np.array(found_times), np.array(found_senses, dtype=int)


def _paired(times, senses, other_times, other_senses, t_start, t_stop, half_ui, name):
    """For each transition in the interval, the one transition of the other leg in the opposite
    direction less than half a UI away."""
    partners = []
    for time, sense in zip(times, senses):
        if not t_start <= time <= t_stop:
            continue
        near = np.flatnonzero((np.abs(other_times - time) < half_ui) & (other_senses == -sense))
        if len(near) != 1:
            raise ValueError(f"{name} transition at {time:g} has {len(near)} transitions of the other leg "
                             "in the other direction within half a UI")
        partners.append((time, other_times[near[0]], sense))
    return partners


def pn_skews(t, v_p, v_n, t_start, t_stop, ui, hysteresis=0.2, min_pairs=8):
    """t_P - t_N at every transition in the interval, in the unit of t (pn_skew_senses)."""
    return pn_skew_senses(t, v_p, v_n, t_start, t_stop, ui, hysteresis, min_pairs)[0]


def pn_skew_senses(t, v_p, v_n, t_start, t_stop, ui, hysteresis=0.2, min_pairs=8):
    """t_P - t_N at every transition in the interval, in the unit of t, and the sense of P's
    transition there (1 rising, -1 falling).

    Each leg is read at its own mid level, halfway between its lowest and highest value in the
    interval, with a band of hysteresis times its half swing either side (leg_transitions). A
    transition of P pairs with the one transition of N in the other direction less than half a
    UI away, and every transition of either leg in the interval must find its pair."""
    t, v_p = _waveform(t, v_p, "v_p")
    _, v_n = _waveform(t, v_n, "v_n")
    ui = _positive(ui, "ui")
    hysteresis = _positive(hysteresis, "hysteresis")
    if hysteresis >= 1:
        raise ValueError(f"hysteresis {hysteresis:g} must be a fraction of the half swing")
    t_start, t_stop = _interval(t, t_start, t_stop)
    found = []
    for name, v in (("v_p", v_p), ("v_n", v_n)):
        _, values = _clipped(t, v, t_start, t_stop)
        half = (values.max() - values.min()) / 2
        if half <= 0:
            raise ValueError(f"{name} does not move in the interval")
        found.append(leg_transitions(t, v, values.min() + half, hysteresis * half))
    (p_times, p_senses), (n_times, n_senses) = found
    pairs = _paired(p_times, p_senses, n_times, n_senses, t_start, t_stop, ui / 2, "v_p")
    backward = _paired(n_times, n_senses, p_times, p_senses, t_start, t_stop, ui / 2, "v_n")
    if len(pairs) < min_pairs or len(backward) < min_pairs:
        raise ValueError(f"{len(pairs)} and {len(backward)} transitions of the legs in the interval, "
                         f"need {min_pairs}")
    return (np.array([p_time - n_time for p_time, n_time, _ in pairs]),
            np.array([sense for _, _, sense in pairs], dtype=int))


def skew_offsets(skews, senses):
    """(edge, leg) offsets of a set of P/N skews, in their unit.

    edge is half the difference of the mean skew where P rises and where P falls: how much
    later both legs' rising edges cross mid-swing than their falling edges. leg is half their
    sum: how much later leg P crosses than leg N on average. A skew is edge on the transitions
    where P rises and -edge where it falls, plus leg, plus what the pattern adds."""
    skews = np.asarray(skews, dtype=float)
    senses = np.asarray(senses)
    if skews.ndim != 1 or skews.shape != senses.shape or not np.all(np.isfinite(skews)):
        raise ValueError("need one finite skew for each sense")
    if not np.all(np.isin(senses, (1, -1))):
        raise ValueError("a sense is 1 or -1")
    rising, falling = skews[senses == 1], skews[senses == -1]
    if rising.size == 0 or falling.size == 0:
        raise ValueError("need transitions where P rises and where it falls")
    return (rising.mean() - falling.mean()) / 2, (rising.mean() + falling.mean()) / 2


def largest_magnitude(values):
    """The value of largest magnitude, with its sign; the first of equals."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("need a non-empty sequence of finite values")
    return float(values[int(np.argmax(np.abs(values)))])
