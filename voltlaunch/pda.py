"""Peak-distortion eye of a tap-weighted pulse response, and the preset search."""

import itertools

import numpy as np

SEGMENTS = 24
SIGNS = {"pre": -1, "main": 1, "post": -1}


class Preset(tuple):
    """Segment counts (pre, main, post, cancel pairs); pre and post carry the minus sign."""

    def __new__(cls, pre, main, post, cancel):
        counts = (int(pre), int(main), int(post), int(cancel))
        if min(counts) < 0 or pre + main + post + 2 * cancel != SEGMENTS:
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
        return self.main - self.pre - self.post

    def segments(self):
        """Leg P selection of each segment, as a tap port name of seg_sel."""
        chosen = (["MAIN_T"] * (self.main + self.cancel) + ["MAIN_C"] * self.cancel
                  + ["PRE_C"] * self.pre + ["POST_C"] * self.post)
        return chosen

    def __str__(self):
        return f"pre -{self.pre} main {self.main} post -{self.post} cancel {self.cancel}"


FFE_OFF = Preset(0, 10, 0, 7)


def presets(min_main=8):
    for pre, post, cancel in itertools.product(range(0, 7), range(0, 13), range(0, 8)):
        main = SEGMENTS - pre - post - 2 * cancel
        if main >= min_main:
            yield Preset(pre, main, post, cancel)


def combine(pulses, preset):
    """h = sum over taps of (n_k s_k / 24) p_k, all pulses on one time grid."""
    lengths = {len(np.asarray(pulses[tap])) for tap in SIGNS}
    if len(lengths) != 1:
        raise ValueError("tap pulses must share one time grid")
    weights = preset.weights()
    return sum(weights[tap] * np.asarray(pulses[tap], dtype=float) for tap in SIGNS)


def shifted_taps(main_pulse, samples_per_ui):
    """Per-tap pulses of an ideal driver: pre one UI early, post one UI late."""
    main_pulse = np.asarray(main_pulse, dtype=float)
    pad = np.zeros(samples_per_ui)
    return {
        "pre": np.concatenate([main_pulse[samples_per_ui:], pad]),
        "main": main_pulse,
        "post": np.concatenate([pad, main_pulse[:-samples_per_ui]]),
    }


def peak_distortion(h, samples_per_ui):
    """Worst-case eye height against sampling phase, EH(phi) = 2 (|h(phi)| - sum |h(phi + nT)|).

    The main cursor's UI is the window of one UI with the largest area under the pulse, and
    the returned array covers the phases of that window in order."""
    h = np.asarray(h, dtype=float)
    if h.ndim != 1 or len(h) < 3 * samples_per_ui or not np.all(np.isfinite(h)):
        raise ValueError("pulse response too short or not finite")
    peak = int(np.argmax(np.abs(h)))
    polarity = np.sign(h[peak])
    area = np.convolve(polarity * h, np.ones(samples_per_ui), mode="valid")
    start = int(np.argmax(area))
    heights = np.empty(samples_per_ui)
    for k in range(samples_per_ui):
        index = start + k
        phase = index % samples_per_ui
        cursors = h[phase::samples_per_ui]
        cursor_index = (index - phase) // samples_per_ui
        main = cursors[cursor_index]
        others = np.sum(np.abs(cursors)) - abs(main)
        heights[k] = 2.0 * (polarity * main - others)
    return heights


def eye_width_ui(heights):
    """Longest run of positive eye height, in UI, with linear interpolation at both ends."""
    heights = np.asarray(heights, dtype=float)
    count = len(heights)
    if np.all(heights > 0):
        return 1.0
    best = 0.0
    k = 0
    while k < count:
        if heights[k] <= 0:
            k += 1
            continue
        start = k
        while k < count and heights[k] > 0:
            k += 1
        width = float(k - start - 1)
        # a run that touches the window edge gets half a step there
        if start > 0:
            width += heights[start] / (heights[start] - heights[start - 1])
        else:
            width += 0.5
        if k < count:
            width += heights[k - 1] / (heights[k - 1] - heights[k])
        else:
            width += 0.5
        best = max(best, width)
    return best / count


def best_preset(pulses, samples_per_ui, objective="width", candidates=None, tolerance_ui=0.02):
    """Exhaustive search. For width, every preset within tolerance_ui of the widest eye
    counts as wide enough and the tallest of them wins; for height, ties go to width."""
    scored = []
    for preset in candidates if candidates is not None else presets():
        heights = peak_distortion(combine(pulses, preset), samples_per_ui)
        scored.append((preset, eye_width_ui(heights), float(np.max(heights))))
    if not scored:
        raise ValueError("no preset to choose from")
    if objective == "width":
        widest = max(width for _, width, _ in scored)
        preset, width, height = max((entry for entry in scored if entry[1] >= widest - tolerance_ui),
                                    key=lambda entry: (entry[2], entry[1]))
    elif objective == "height":
        preset, width, height = max(scored, key=lambda entry: (entry[2], entry[1]))
    else:
        raise ValueError(f"unknown objective {objective}")
    return preset, (width, height)
