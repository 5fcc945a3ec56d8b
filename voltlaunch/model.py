"""Lane model on per-tap pulse responses: eyes, the preset search and agreement with the transistors."""

import argparse
import itertools
import math
import shlex
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.special import erfcinv

from voltlaunch import measure

SEGMENTS = 24
SIGNS = {"pre": -1, "main": 1, "post": -1}
TAPS = tuple(SIGNS)
MIN_MAIN = 8

# pulse files
MAGIC = "# voltlaunch pulses"
COLUMNS = ("time_s", "p_pre_v", "p_main_v", "p_post_v")
REQUIRED_META = {"channel": str, "corner": str, "ui_s": float, "pu_code": int, "pd_code": int}
MIN_SAMPLES_PER_UI = 8
MIN_SPAN_UI = 8
STEP_TOLERANCE = 1e-2
REST_FRACTION = 0.05

# model grid and eye settings
SAMPLES_PER_UI = 64
EYE_PHASES = 64
FOLD_START_BITS = 8
TRAILING_BITS = 8
WIDTH_TOLERANCE_UI = 0.02

# statistical eye estimate
BER = 1e-6
JITTER_RMS_S = 2e-12
NOISE_RMS_V = 2e-3
STAT_SAMPLES_PER_UI = 256

# launched swing into 100 ohm
LOAD_OHM = 100.0
SUPPLY_RANGE_V = (1.71, 1.89)
ROUT_RANGE_OHM = (45.0, 55.0)
NOMINAL = (1.80, 50.0)
FFE_OFF_SWING_VPPD = (0.65, 0.90)


class PulseFileError(ValueError):
    pass


class Preset(tuple):
    """Segment counts (pre, main, post, cancel pairs); pre and post carry the minus sign."""

    def __new__(cls, pre, main, post, cancel):
        counts = tuple(int(value) for value in (pre, main, post, cancel))
        if min(counts) < 0 or counts[0] + counts[1] + counts[2] + 2 * counts[3] != SEGMENTS:
            raise ValueError(f"preset {counts} does not use exactly {SEGMENTS} segments")
        return super().__new__(cls, counts)

    pre = property(lambda self: self[0])
    main = property(lambda self: self[1])
    post = property(lambda self: self[2])
    cancel = property(lambda self: self[3])

    def weights(self):
        return {tap: SIGNS[tap] * count / SEGMENTS
                for tap, count in (("pre", self.pre), ("main", self.main), ("post", self.post))}

    def net(self):
        """Segments left pulling one way in a long run of equal bits."""
        return self.main - self.pre - self.post

    def peak(self):
        """Segments pulling one way at the worst pattern; the cancel pairs never do."""
        return self.main + self.pre + self.post

    def segments(self):
        """Leg P selection of each segment, as a tap port name of seg_sel."""
        return (["MAIN_T"] * (self.main + self.cancel) + ["MAIN_C"] * self.cancel
                + ["PRE_C"] * self.pre + ["POST_C"] * self.post)

    def __str__(self):
        return f"pre {-self.pre}, main {self.main}, post {-self.post}, cancel {self.cancel}"


FFE_OFF = Preset(0, 10, 0, 7)


def as_preset(value):
    return value if isinstance(value, Preset) else Preset(*value)


def presets(min_main=MIN_MAIN):
    """Every allocation of the 24 segments with at least min_main on the main tap."""
    for pre, post, cancel in itertools.product(range(SEGMENTS + 1), range(SEGMENTS + 1),
                                               range(SEGMENTS // 2 + 1)):
        main = SEGMENTS - pre - post - 2 * cancel
        if main >= min_main:
            yield Preset(pre, main, post, cancel)


# launched swing

def launched_swing(segments, vdd, rout):
    """Differential peak-to-peak swing into 100 ohm of this many segments pulling one way."""
    return 2 * vdd * (segments / SEGMENTS) * LOAD_OHM / (LOAD_OHM + 2 * rout)


def swing_range(segments):
    """Lowest and highest launched swing over the supply and output resistance ranges."""
    low = launched_swing(segments, SUPPLY_RANGE_V[0], ROUT_RANGE_OHM[1])
    high = launched_swing(segments, SUPPLY_RANGE_V[1], ROUT_RANGE_OHM[0])
    return low, high


def swing_ok(preset):
    """Steady launched swing (eight ones and eight zeros, so the net of the preset) within
    650 to 900 mVppd over 1.71 to 1.89 V and 45 to 55 ohm. FFE off is the row's own case."""
    low, high = swing_range(as_preset(preset).net())
    return FFE_OFF_SWING_VPPD[0] <= low and high <= FFE_OFF_SWING_VPPD[1]


def any_swing(preset):
    return True


# The short preset is chosen for height, so its steady swing is held in range. The long
# preset is chosen for width and may launch its full swing at a transition.
HELD = {"height": swing_ok, "width": any_swing}


# pulse files

def write_pulses(path, time, taps, channel, corner, ui_s, pu_code, pd_code, note=None):
    """Write a pulse file; note goes on the first line as made="...", saying how it was made."""
    time = np.asarray(time, dtype=float)
    columns = [time] + [np.asarray(taps[tap], dtype=float) for tap in TAPS]
    if any(column.shape != time.shape for column in columns):
        raise ValueError("time and the three tap pulses must have the same length")
    first = (f"{MAGIC} channel={channel} corner={corner} ui_s={ui_s:.9g} "
             f"pu_code={int(pu_code)} pd_code={int(pd_code)}")
    if note:
        first += " made=" + shlex.quote(note)
    lines = [first, " ".join(COLUMNS)]
    lines += [f"{row[0]:.9e} " + " ".join(f"{value:.7e}" for value in row[1:]) for row in zip(*columns)]
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def _meta(line, path):
    if not line.startswith(MAGIC):
        raise PulseFileError(f"{path}: first line does not start with '{MAGIC}'")
    try:
        words = shlex.split(line[len(MAGIC):])
    except ValueError as error:
        raise PulseFileError(f"{path}: first line unreadable: {error}") from None
    meta = {}
    for word in words:
        key, equals, value = word.partition("=")
        if not equals or not key or key in meta:
            raise PulseFileError(f"{path}: first line field {word!r} is not a single key=value")
        meta[key] = value
    for key, kind in REQUIRED_META.items():
        if key not in meta:
            raise PulseFileError(f"{path}: first line lacks {key}=")
        try:
            meta[key] = kind(meta[key])
        except ValueError:
            raise PulseFileError(f"{path}: {key}={meta[key]!r} is not a valid {kind.__name__}") from None
    if not meta["channel"] or not meta["corner"]:
        raise PulseFileError(f"{path}: empty channel or corner")
    if not (math.isfinite(meta["ui_s"]) and meta["ui_s"] > 0):
        raise PulseFileError(f"{path}: ui_s must be a positive number, got {meta['ui_s']}")
    return meta


def read_pulses(path):
    """Read a pulse file; returns (time, {"pre", "main", "post"}, meta) or raises."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"pulse file not found: {path}")
    lines = path.read_text(errors="replace").splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if len(lines) < 2:
        raise PulseFileError(f"{path}: no header")
    meta = _meta(lines[0].strip(), path)
    if lines[1].split() != list(COLUMNS):
        raise PulseFileError(f"{path}: column header {lines[1].split()} is not {list(COLUMNS)}")

    rows = []
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise PulseFileError(f"{path}:{number}: {len(fields)} columns, expected {len(COLUMNS)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise PulseFileError(f"{path}:{number}: unparsed number in {line.strip()!r}") from None
    data = np.array(rows, dtype=float).reshape(-1, len(COLUMNS))
    if not np.all(np.isfinite(data)):
        row = int(np.argwhere(~np.isfinite(data))[0][0]) + 3
        raise PulseFileError(f"{path}:{row}: NaN or infinite value")

    time = data[:, 0]
    ui = meta["ui_s"]
    if len(time) < 2:
        raise PulseFileError(f"{path}: {len(time)} rows, too short")
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0 or np.max(np.abs(steps - step)) > STEP_TOLERANCE * step:
        raise PulseFileError(f"{path}: time axis is not on a uniform increasing step")
    if step > ui / MIN_SAMPLES_PER_UI:
        raise PulseFileError(f"{path}: step {step:g} s is coarser than UI/{MIN_SAMPLES_PER_UI}")
    if time[-1] - time[0] < MIN_SPAN_UI * ui:
        raise PulseFileError(f"{path}: pulses span {(time[-1] - time[0]) / ui:.2f} UI, "
                             f"need at least {MIN_SPAN_UI}")
    taps = {tap: data[:, column] for column, tap in enumerate(TAPS, start=1)}
    if not np.any(taps["main"]):
        raise PulseFileError(f"{path}: main-cursor pulse is zero throughout")

    # A pulse that does not start and end near zero holds a baseline error, which the
    # peak-distortion sum would count once for every cursor.
    for tap, pulse in taps.items():
        peak = np.max(np.abs(pulse))
        for where, value in (("starts", pulse[0]), ("ends", pulse[-1])):
            if abs(value) > REST_FRACTION * peak:
                raise PulseFileError(f"{path}: p_{tap} {where} at {value:.4g} V, more than "
                                     f"{REST_FRACTION:.0%} of its peak {peak:.4g} V")
    return time, taps, meta


def load(pulses):
    """A pulse file path, or the (time, taps, meta) it reads as."""
    if isinstance(pulses, (str, Path)):
        return read_pulses(pulses)
    time, taps, meta = pulses
    return np.asarray(time, dtype=float), taps, meta


class Grid(NamedTuple):
    """Pulses on the model grid: samples_per_ui samples a UI from time start_s."""

    taps: dict
    samples_per_ui: int
    ui_s: float
    start_s: float


def on_grid(pulses, samples_per_ui=SAMPLES_PER_UI):
    time, taps, meta = load(pulses)
    ui = meta["ui_s"]
    step = ui / samples_per_ui
    grid = time[0] + step * np.arange(int(np.floor((time[-1] - time[0]) / step + 1e-9)) + 1)
    resampled = {tap: np.interp(grid, time, np.asarray(taps[tap], dtype=float)) for tap in TAPS}
    return Grid(resampled, samples_per_ui, ui, float(time[0]))


def combine(taps, preset):
    """h = sum over taps of (n_k s_k / 24) p_k, all pulses on one time grid."""
    lengths = {len(np.asarray(taps[tap])) for tap in TAPS}
    if len(lengths) != 1:
        raise ValueError("tap pulses must share one time grid")
    weights = as_preset(preset).weights()
    return sum(weights[tap] * np.asarray(taps[tap], dtype=float) for tap in TAPS)


def shifted_taps(main_pulse, samples_per_ui):
    """Per-tap pulses of an ideal driver: pre one UI early, post one UI late."""
    main_pulse = np.asarray(main_pulse, dtype=float)
    pad = np.zeros(samples_per_ui)
    return {
        "pre": np.concatenate([main_pulse[samples_per_ui:], pad]),
        "main": main_pulse,
        "post": np.concatenate([pad, main_pulse[:-samples_per_ui]]),
    }


# peak-distortion eye

class PeakEye(NamedTuple):
    height: float
    width: float
    index: int
    centre: int
    heights: np.ndarray


def _checked(h, samples_per_ui):
    h = np.asarray(h, dtype=float)
    if h.ndim != 1 or len(h) < 3 * samples_per_ui:
        raise ValueError("pulse response shorter than three UI")
    if not np.all(np.isfinite(h)):
        raise ValueError("pulse response holds NaN or infinite values")
    if not np.any(h):
        raise ValueError("pulse response is zero throughout")
    return h


def polarity(h):
    return 1.0 if h[int(np.argmax(np.abs(h)))] >= 0 else -1.0


def longest_run(values, step):
    """Longest run of positive values times step, interpolated to the zero at both ends.

    Returns (width, first index, last index) of the run; width 0 when nothing is positive."""
    values = np.asarray(values, dtype=float)
    positive = values > 0
    best = (0.0, -1, -1)
    k = 0
    while k < len(values):
        if not positive[k]:
            k += 1
            continue
        start = k
        while k < len(values) and positive[k]:
            k += 1
        stop = k - 1
        width = float(stop - start)
        # an end at the edge of the record gets half a step
        width += values[start] / (values[start] - values[start - 1]) if start > 0 else 0.5
        width += values[stop] / (values[stop] - values[stop + 1]) if stop + 1 < len(values) else 0.5
        if width > best[0]:
            best = (width, start, stop)
    return best[0] * step, best[1], best[2]


def peak_distortion(h, samples_per_ui, sign=None):
    """EH(phi) = 2 (s h(phi) - sum over n != 0 of |h(phi + nT)|) at every sample of h.

    s is sign, or without it the sign of the pulse peak, so that an inverted pulse gives the
    same eye. The width is the longest run of EH > 0 in UI and the height the largest EH."""
    h = _checked(h, samples_per_ui)
    s = polarity(h) if sign is None else sign
    cursors = -(-len(h) // samples_per_ui)
    padded = np.zeros(cursors * samples_per_ui)
    padded[:len(h)] = h
    column_sums = np.abs(padded.reshape(cursors, samples_per_ui)).sum(axis=0)
    phase = np.arange(len(h)) % samples_per_ui
    heights = 2.0 * (s * h - (column_sums[phase] - np.abs(h)))
    width, start, stop = longest_run(heights, 1.0 / samples_per_ui)
    index = int(np.argmax(heights))
    centre = (start + stop) // 2 if width > 0 else index
    return PeakEye(float(heights[index]), min(width, 1.0), index, centre, heights)


def preset_eye(grid, preset):
    # The main tap sets the sign. A preset whose pre or post cursor outweighs it would
    # send the data inverted and a UI off, so its eye must not count as open.
    return peak_distortion(combine(grid.taps, preset), grid.samples_per_ui, sign=1.0)


# eye of a bit sequence by superposition

def superpose(h, samples_per_ui, bits):
    """Waveform of sum over n of (2 b_n - 1) h(t - nT), every bit outside the sequence low.

    Sample j lies j T / samples_per_ui after the start of bit 0's pulse, on the time axis of h."""
    h = np.asarray(h, dtype=float)
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a non-empty sequence of 0 and 1")
    memory = -(-len(h) // samples_per_ui) + 1
    symbols = np.concatenate([-np.ones(memory), 2.0 * bits - 1, -np.ones(memory)])
    train = np.zeros(len(symbols) * samples_per_ui)
    train[::samples_per_ui] = symbols
    waveform = np.convolve(train, h)[:len(train)]

    # the low run before the sequence fills the memory of h by the time bit 0 starts
    return waveform[memory * samples_per_ui:]


def sequence_eye(pulses, preset, bits, first=FOLD_START_BITS, count=None, phases=EYE_PHASES):
    """Eye of the far-end waveform that the model gives for these bits, measured as
    measure.eye_opening measures a transistor waveform.

    bits start with the first bit sent; the eye folds bits[first:first + count]. Without a
    count it folds all but the last TRAILING_BITS, whose successors the model does not know."""
    grid = on_grid(pulses)
    preset = as_preset(preset)
    bits = np.asarray(bits, dtype=np.int8)
    if count is None:
        count = len(bits) - first - TRAILING_BITS
    if first < 0 or count < 2 or first + count > len(bits):
        raise ValueError(f"cannot fold {count} bits from bit {first} of {len(bits)}")
    spu = grid.samples_per_ui
    h = combine(grid.taps, preset)
    centre = peak_distortion(h, spu, sign=1.0).centre
    waveform = superpose(h, spu, bits)
    time = np.arange(len(waveform)) / spu
    origin = centre / spu - 0.5
    return measure.eye_opening(time, waveform, 1.0, origin, origin + first, origin + first + count,
                               phases=phases, bits=bits)


class Agreement(NamedTuple):
    model: measure.EyeOpening
    transistor: measure.EyeOpening
    height_error_pct: float
    width_error_pct: float


def compare(pulses, preset, bits, transistor_eye, first=FOLD_START_BITS):
    """Model eye of the bits a transistor run folded, and the percent errors against it.

    transistor_eye is what measure.eye_opening gave for bits[first:first + transistor_eye.bits]."""
    if transistor_eye.height <= 0 or transistor_eye.width <= 0:
        raise ValueError(f"transistor eye is closed ({transistor_eye.height:g} V, "
                         f"{transistor_eye.width:g} UI), so no percent error can be formed")
    eye = sequence_eye(pulses, preset, bits, first, transistor_eye.bits)
    return Agreement(
        eye, transistor_eye,
        100 * abs(eye.height - transistor_eye.height) / transistor_eye.height,
        100 * abs(eye.width - transistor_eye.width) / transistor_eye.width,
    )


# statistical eye estimate

class StatEye(NamedTuple):
    height: float
    width: float
    phase_s: float
    heights: np.ndarray


def q_of(probability):
    """Gaussian tail point: P(x > q sigma) = probability."""
    return float(np.sqrt(2) * erfcinv(2 * probability))


class PhaseDistributions(NamedTuple):
    """Cumulative distribution of the ones' level at each sampling phase.

    Row k of cdf is P(level <= voltages[j] + dv / 2) at fine sample indices[k] of h, one
    step_s apart, with the jitter already averaged in."""

    cdf: np.ndarray
    voltages: np.ndarray
    dv: float
    indices: np.ndarray
    step_s: float
    fine: int
    centre: int


def phase_distributions(h, samples_per_ui, ui_s, jitter_s=JITTER_RMS_S, noise_v=NOISE_RMS_V,
                        fine=STAT_SAMPLES_PER_UI, sign=None, span_ui=0.75):
    """Distribution of the ones at every phase within span_ui of the peak-distortion centre.

    At each sampling phase the ISI of every other cursor, as independent symbols of +-1, is
    convolved with Gaussian noise through characteristic functions. Random jitter moves the
    sampling phase, so it acts through the slope of h: the distribution at each phase is
    averaged over Gaussian phase offsets. The zeros are the mirror image of the ones."""
    h = _checked(h, samples_per_ui)
    if noise_v <= 0 or jitter_s < 0:
        raise ValueError("noise must be positive and jitter not negative")
    s = polarity(h) if sign is None else sign
    fine = max(int(fine), samples_per_ui)
    times = np.arange(len(h)) / samples_per_ui
    fine_times = np.arange(int(np.floor(times[-1] * fine)) + 1) / fine
    hf = s * np.interp(fine_times, times, h)

    # phases round the peak-distortion centre, plus the jitter kernel
    step_s = ui_s / fine
    reach = int(np.ceil(6 * jitter_s / step_s)) if jitter_s > 0 else 0
    centre = peak_distortion(hf, fine).centre
    span = int(span_ui * fine)
    first = max(centre - span - reach, 0)
    last = min(centre + span + reach, len(hf) - 1)
    indices = np.arange(first, last + 1)

    # cursors of each phase
    cursors = -(-len(hf) // fine) + 2
    padded = np.zeros((cursors + 2) * fine)
    padded[:len(hf)] = hf
    offsets = (np.arange(cursors) - cursors // 2) * fine
    positions = indices[:, None] + offsets[None, :]
    valid = (positions >= 0) & (positions < len(hf))
    values = np.where(valid, padded[np.clip(positions, 0, len(padded) - 1)], 0.0)
    main_column = cursors // 2
    main = values[:, main_column]
    others = np.delete(values, main_column, axis=1)

    # voltage grid covering every outcome and the noise tails
    reach_v = float(np.max(np.abs(main) + np.abs(others).sum(axis=1))) + 10 * noise_v
    count = 1 << int(np.ceil(np.log2(max(2 * reach_v / (noise_v / 4), 1024))))
    dv = 2 * reach_v / count
    voltages = -reach_v + dv * np.arange(count)
    omega = 2 * np.pi * np.fft.rfftfreq(count, dv)

    cdf = np.empty((len(indices), count))
    gaussian = np.exp(-0.5 * (noise_v * omega) ** 2)
    for row in range(len(indices)):
        kept = others[row][others[row] != 0]
        characteristic = gaussian * np.exp(1j * omega * main[row])
        if len(kept):
            characteristic = characteristic * np.prod(np.cos(np.outer(kept, omega)), axis=0)
        density = np.fft.irfft(np.conj(characteristic * np.exp(1j * omega * reach_v)), count) / dv
        cdf[row] = np.cumsum(np.clip(density, 0, None)) * dv
    cdf /= cdf[:, -1:]

    if reach:
        offsets_s = step_s * np.arange(-reach, reach + 1)
        weights = np.exp(-0.5 * (offsets_s / jitter_s) ** 2)
        weights /= weights.sum()
        mixed = np.zeros((len(indices) - 2 * reach, count))
        for k, weight in enumerate(weights):
            mixed += weight * cdf[k:k + len(mixed)]
        cdf = mixed
        indices = indices[reach:len(indices) - reach]
    return PhaseDistributions(cdf, voltages, dv, indices, step_s, fine, centre)


def statistical_eye(h, samples_per_ui, ui_s, ber=BER, jitter_s=JITTER_RMS_S, noise_v=NOISE_RMS_V,
                    fine=STAT_SAMPLES_PER_UI, sign=None):
    """Eye height and width at a bit error ratio, an estimate for random data.

    The height at a phase is twice the level below which the ones fall with probability ber
    (phase_distributions), over a UI and a half round the peak-distortion centre."""
    if not 0 < ber < 0.5:
        raise ValueError("ber must lie between 0 and 0.5")
    spread = phase_distributions(h, samples_per_ui, ui_s, jitter_s, noise_v, fine, sign)
    cdf, voltages, dv, indices = spread.cdf, spread.voltages, spread.dv, spread.indices

    heights = np.empty(len(indices))
    for row in range(len(indices)):
        above = np.flatnonzero(cdf[row] >= ber)
        k = int(above[0])
        if k == 0:
            level = voltages[0]
        else:
            low, high = np.log(max(cdf[row, k - 1], 1e-300)), np.log(cdf[row, k])
            level = voltages[k - 1] + dv * (np.log(ber) - low) / (high - low)
        heights[row] = 2 * (level + dv / 2)
    width, _, _ = longest_run(heights, 1.0 / spread.fine)
    best = int(np.argmax(heights))
    return StatEye(float(heights[best]), min(width, 1.0), float(indices[best] * spread.step_s), heights)


def preset_statistical_eye(pulses, preset, **options):
    grid = on_grid(pulses)
    h = combine(grid.taps, preset)
    return statistical_eye(h, grid.samples_per_ui, grid.ui_s, sign=1.0, **options)


# bathtub estimate

class Bathtub(NamedTuple):
    phase_ui: np.ndarray
    ber: np.ndarray
    centre_s: float


def bathtub(h, samples_per_ui, ui_s, jitter_s=JITTER_RMS_S, noise_v=NOISE_RMS_V,
            fine=STAT_SAMPLES_PER_UI, sign=None):
    """Bit error ratio at a threshold of 0 V against the sampling phase, an estimate for random data.

    Phases run over one UI centred on the peak-distortion centre (phase_ui 0, at centre_s on the
    time axis of h). A one errs where its level falls below 0 V, with the probability that
    phase_distributions gives, and a zero, the mirror image, just as often."""
    spread = phase_distributions(h, samples_per_ui, ui_s, jitter_s, noise_v, fine, sign, span_ui=0.5)

    # the cdf of column j holds the levels up to voltages[j] + dv/2
    edges = spread.voltages + spread.dv / 2
    upper = int(np.searchsorted(edges, 0.0))
    fraction = (0.0 - edges[upper - 1]) / spread.dv
    low = np.log(np.maximum(spread.cdf[:, upper - 1], 1e-300))
    high = np.log(np.maximum(spread.cdf[:, upper], 1e-300))
    ber = np.exp(low + fraction * (high - low))

    phase_ui = (spread.indices - spread.centre) / spread.fine
    return Bathtub(phase_ui, ber, float(spread.centre * spread.step_s))


def bathtub_opening(tub, ber):
    """First and last phase, in UI, of the longest run of phases with a bit error ratio below
    ber, interpolated in log10; None when no phase is below it."""
    if not 0 < ber < 0.5:
        raise ValueError("ber must lie between 0 and 0.5")
    margin = np.log10(ber) - np.log10(np.maximum(tub.ber, 1e-300))
    phase = tub.phase_ui
    step = float(phase[1] - phase[0])
    width, start, stop = longest_run(margin, step)
    if width == 0:
        return None
    if start > 0:
        left = phase[start] - step * margin[start] / (margin[start] - margin[start - 1])
    else:
        left = phase[start] - step / 2
    if stop + 1 < len(margin):
        right = phase[stop] + step * margin[stop] / (margin[stop] - margin[stop + 1])
    else:
        right = phase[stop] + step / 2
    return float(left), float(right)


def bathtub_width(tub, ber):
    opening = bathtub_opening(tub, ber)
    return 0.0 if opening is None else opening[1] - opening[0]


def preset_bathtub(pulses, preset, **options):
    grid = on_grid(pulses)
    h = combine(grid.taps, preset)
    return bathtub(h, grid.samples_per_ui, grid.ui_s, sign=1.0, **options)


# preset search

class Figures(NamedTuple):
    width: float
    height: float


class Choice(NamedTuple):
    preset: Preset
    worst: Figures
    corners: dict
    own_best: dict


def _score(grids, candidates):
    scored = {}
    for preset in candidates:
        preset = as_preset(preset)
        if preset in scored:
            continue
        figures = {}
        for corner, grid in grids.items():
            eye = preset_eye(grid, preset)
            figures[corner] = Figures(eye.width, eye.height)
        scored[preset] = figures
    return scored


def _pick(scored, objective, tolerance_ui):
    """Best preset by its worst corner. Ties go to the other figure, then to the lower counts,
    so the answer does not depend on the order of the candidates or corners."""
    if not scored:
        raise ValueError("no preset to choose from")
    worst = {preset: Figures(min(f.width for f in figures.values()), min(f.height for f in figures.values()))
             for preset, figures in scored.items()}
    order = sorted(worst)
    if objective == "width":
        widest = max(figure.width for figure in worst.values())
        eligible = [preset for preset in order if worst[preset].width >= widest - tolerance_ui]
        key = lambda preset: (worst[preset].height, worst[preset].width)
    elif objective == "height":
        eligible = order
        key = lambda preset: (worst[preset].height, worst[preset].width)
    else:
        raise ValueError(f"unknown objective {objective!r}")
    best = max(eligible, key=key)
    return best, worst[best]


def search(corner_pulses, objective, candidates=None, tolerance_ui=WIDTH_TOLERANCE_UI, held="objective"):
    """One preset for every corner: the allocation whose worst figure over the corners is best.

    corner_pulses maps a corner name to its pulses (a file or what read_pulses returns).
    objective is "width" (the long preset) or "height" (the short one). For width, every
    preset within tolerance_ui of the widest worst-corner eye counts as wide enough and the
    tallest of them wins. Each corner's own best preset is returned beside the choice."""
    if not corner_pulses:
        raise ValueError("no corner pulses given")
    grids = {corner: on_grid(pulses) for corner, pulses in corner_pulses.items()}
    pool = [as_preset(preset) for preset in (presets() if candidates is None else candidates)]
    if held == "objective":
        held = HELD[objective]
    pool = [preset for preset in pool if held is None or held(preset)]
    scored = _score(grids, pool)
    preset, worst = _pick(scored, objective, tolerance_ui)
    own_best = {}
    for corner in sorted(grids):
        alone = {candidate: {corner: figures[corner]} for candidate, figures in scored.items()}
        own_best[corner] = _pick(alone, objective, tolerance_ui)
    corners = {corner: scored[preset][corner] for corner in sorted(grids)}
    return Choice(preset, worst, corners, own_best)


def best_preset(pulses, samples_per_ui, objective="width", candidates=None, tolerance_ui=WIDTH_TOLERANCE_UI):
    """Search on one set of tap pulses already on a grid; returns (preset, (width, height))."""
    length = len(np.asarray(pulses["main"]))
    grid = Grid({tap: np.asarray(pulses[tap], dtype=float) for tap in TAPS}, samples_per_ui, 1.0, 0.0)
    pool = [as_preset(preset) for preset in (presets() if candidates is None else candidates)]
    if length < 3 * samples_per_ui:
        raise ValueError("pulse response shorter than three UI")
    preset, worst = _pick(_score({"only": grid}, pool), objective, tolerance_ui)
    return preset, (worst.width, worst.height)


# pulses of the channel alone

def ideal_pulses(channel, ui_s=4e-10, vdd=1.8, samples_per_ui=32, span_ui=48, delay_ui=1):
    """Tap pulses of an ideal driver of 50 ohm a leg swinging 0 to vdd, through the channel.

    The pre tap's symbol leaves delay_ui after time 0, main one UI later and post one more."""
    from voltlaunch import channels
    step = ui_s / samples_per_ui
    time, pulse = channels.pulse_response(channel, ui_s, amplitude=vdd, step=step)
    count = span_ui * samples_per_ui
    shift = delay_ui * samples_per_ui
    taps = {}
    for k, tap in enumerate(TAPS):
        lead = shift + k * samples_per_ui
        taps[tap] = np.concatenate([np.zeros(lead), pulse[:count - lead]])
    return time[:count], taps


def preset_figures(pulses, stored, corner_name, channel, objective):
    """Bench figures of one channel: the peak-distortion eye of the stored preset, and this
    corner's own best preset by the objective, for information."""
    out = {}
    eye = preset_eye(on_grid(pulses), stored)
    out[f"pd_eh_{channel}_mv"] = 1e3 * eye.height
    out[f"pd_ew_{channel}_ui"] = eye.width
    choice = search({corner_name: pulses}, objective)
    best = choice.own_best[corner_name][0]
    for tap, count in zip(("pre", "main", "post", "cancel"), best):
        out[f"own_{channel}_{tap}"] = count
    out[f"own_{channel}_pd_eh_mv"] = 1e3 * choice.worst.height
    out[f"own_{channel}_pd_ew_ui"] = choice.worst.width
    return out

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m voltlaunch.model")
    commands = parser.add_subparsers(dest="command", required=True)
    ideal = commands.add_parser("ideal", help="write the tap pulses of an ideal driver through a channel")
    ideal.add_argument("channel")
    ideal.add_argument("path")
    ideal.add_argument("--span-ui", type=int, default=48)
    show = commands.add_parser("eye", help="print the eyes of a pulse file with a preset")
    show.add_argument("path")
    show.add_argument("counts", nargs=4, type=int, metavar=("PRE", "MAIN", "POST", "CANCEL"))
    args = parser.parse_args(argv)

    if args.command == "ideal":
        time, taps = ideal_pulses(args.channel, span_ui=args.span_ui)
        note = (f"ideal driver, 50 ohm a leg from 0 to 1.8 V, through channels.pulse_response "
                f"of the {args.channel} channel, no trim codes, by python3 -m voltlaunch.model ideal "
                f"{args.channel} PATH --span-ui {args.span_ui}")
        write_pulses(args.path, time, taps, args.channel, "none", 4e-10, 0, 0, note)
        return 0

    preset = Preset(*args.counts)
    grid = on_grid(args.path)
    peak = preset_eye(grid, preset)
    stat = preset_statistical_eye(args.path, preset)
    print(f"preset = {preset}")
    print(f"pd_eye_height_mv = {peak.height * 1e3:.4g}")
    print(f"pd_eye_width_ui = {peak.width:.4g}")
    print(f"stat_eye_height_1e6_mv = {stat.height * 1e3:.4g}")
    print(f"stat_eye_width_1e6_ui = {stat.width:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
