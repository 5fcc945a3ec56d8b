"""Bit, skew and edge check of the FFE tap lines on an ffe_taps transient."""

import argparse
import sys
from pathlib import Path

import numpy as np

from voltlaunch.measure import crossings, read_wrdata

TAPS = {"pre": 1, "main": 2, "post": 3}
LINES = [f"{tap}_{side}" for tap in TAPS for side in ("t", "c")]
NAMES = ["vdd", "ck", "e", "o"] + LINES

# cycles skipped while the latches fill
SETTLE_CYCLES = 3
OFFSETS = range(-2, 5)


class TapCheckError(ValueError):
    pass


def clock_edges(t, ck, level, max_jitter=0.1):
    times, sense = crossings(t, ck, level)
    rises = times[sense > 0]
    if rises.size < SETTLE_CYCLES + 8:
        raise TapCheckError(f"clock has {rises.size} rising edges, too few to check")
    steps = np.diff(rises)
    period = float(np.median(steps))
    if np.any(np.abs(steps - period) > max_jitter * period):
        raise TapCheckError("clock edges are irregular, the clock waveform is garbled")
    return rises, period


def input_stream(t, e, o, rises, period, level):
    """Serial stream s[2k] = E[k], s[2k+1] = O[k], sampled 3/4 period after each rise."""
    times = rises[:-1] + 0.75 * period
    if times[-1] > t[-1]:
        raise TapCheckError("waveform ends before the last input sample")
    stream = np.empty(2 * times.size, dtype=np.int8)
    stream[0::2] = np.interp(times, t, e) > level
    stream[1::2] = np.interp(times, t, o) > level
    return stream


def prbs7_violations(stream):
    """Bits breaking s[n] = s[n-6] xor s[n-7] (x^7 + x^6 + 1)."""
    s = stream.astype(np.int8)
    return int(np.count_nonzero(s[7:] != (s[1:-6] ^ s[:-7])))


def input_delay(t, data, rises, level):
    """Median delay of the E and O transitions after the preceding clock edge."""
    delays = []
    for name in ("e", "o"):
        times, _ = crossings(t, data[name], level)
        times = times[times > rises[0]]
        delays.append(times - rises[np.searchsorted(rises, times) - 1])
    delays = np.concatenate(delays)
    if delays.size < 8:
        raise TapCheckError(f"E and O have {delays.size} transitions, the inputs are stuck")
    return float(np.median(delays))


def output_phase(t, data, rises, ui, level):
    """Delay of the tap line transitions after the clock edge, modulo one UI."""
    phases = []
    for name in LINES:
        times, _ = crossings(t, data[name], level)
        times = times[times > rises[SETTLE_CYCLES]]
        if times.size < 4:
            raise TapCheckError(f"{name} has {times.size} transitions, the line is stuck")
        before = rises[np.searchsorted(rises, times) - 1]
        phases.append((times - before) % ui)
    angle = 2 * np.pi * np.concatenate(phases) / ui
    mean = np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi)
    return float(mean * ui / (2 * np.pi))


def sampled_lines(t, data, rises, ui, delay, level):
    """Line bits in the middle of each slot, complements inverted back."""
    cycles = np.arange(SETTLE_CYCLES, rises.size - 1)
    times = (rises[cycles][:, None] + delay + ui / 2 + ui * np.arange(2)).ravel()
    keep = times < t[-1]
    times, cycles = times[keep], np.repeat(cycles, 2)[keep]
    half = np.tile([0, 1], rises.size)[:times.size]
    slots = 2 * cycles + half
    bits = {}
    for name in LINES:
        high = np.interp(times, t, data[name]) > level
        bits[name] = (high if name.endswith("_t") else ~high).astype(np.int8)
    return slots, bits


def count_errors(stream, slots, bits, offset):
    """Errors of each line and parity; slot n is expected to carry s[n - lag]."""
    counts = {}
    compared = 0
    for name in LINES:
        n = slots - offset
        index = n - TAPS[name.split("_")[0]]
        valid = (index >= 0) & (index < stream.size)
        wrong = bits[name][valid] != stream[index[valid]]
        parity = n[valid] % 2
        counts[name, "even"] = int(np.count_nonzero(wrong & (parity == 0)))
        counts[name, "odd"] = int(np.count_nonzero(wrong & (parity == 1)))
        compared = max(compared, int(np.count_nonzero(valid)))
    return counts, compared


def align(stream, slots, bits):
    """One slot offset for all six lines, the one with the fewest errors."""
    best = None
    for offset in OFFSETS:
        counts, compared = count_errors(stream, slots, bits, offset)
        total = sum(counts.values())
        if best is None or total < best[1]:
            best = (offset, total, counts, compared)
    return best


def tc_skew(t, true, comp, level, ui):
    """True minus complement crossing time, for rising and for falling true transitions."""
    times_t, sense_t = crossings(t, true, level)
    times_c, sense_c = crossings(t, comp, level)
    skews = {1: [], -1: []}
    for time, sense in zip(times_t, sense_t):
        partners = times_c[sense_c == -sense]
        if partners.size == 0:
            continue
        nearest = partners[np.argmin(np.abs(partners - time))]
        if abs(nearest - time) < ui / 4:
            skews[sense].append(time - nearest)
    return np.array(skews[1]), np.array(skews[-1])


def edge_times(t, v, vdd):
    """20-80% rise and fall times of every full-swing transition."""
    low, high = 0.2 * vdd, 0.8 * vdd
    rises, falls = [], []
    lo_t, lo_s = crossings(t, v, low)
    hi_t, hi_s = crossings(t, v, high)
    for time, sense in zip(lo_t, lo_s):
        if sense > 0:
            later = hi_t[(hi_s > 0) & (hi_t > time)]
            if later.size:
                rises.append(later[0] - time)
    for time, sense in zip(hi_t, hi_s):
        if sense < 0:
            later = lo_t[(lo_s < 0) & (lo_t > time)]
            if later.size:
                falls.append(later[0] - time)
    return np.array(rises), np.array(falls)


def check(path):
    data = read_wrdata(path, NAMES)
    t = data["time"]
    vdd = float(np.median(data["vdd"]))
    if not 1.0 < vdd < 2.5:
        raise TapCheckError(f"supply reads {vdd:.3f} V, the vdd column is garbled")
    level = vdd / 2

    rises, period = clock_edges(t, data["ck"], level)
    ui = period / 2
    stream = input_stream(t, data["e"], data["o"], rises, period, level)
    delay = output_phase(t, data, rises, ui, level)
    slots, bits = sampled_lines(t, data, rises, ui, delay, level)
    offset, total, counts, compared = align(stream, slots, bits)

    figures = {
        "input_prbs7_violations": prbs7_violations(stream),
        "input_delay_ps": round(input_delay(t, data, rises, level) * 1e12, 1),
        "align_offset_slots": offset,
        "tap_delay_ps": round(delay * 1e12, 1),
        "bits_compared_per_line": compared,
    }
    for tap in TAPS:
        for parity in ("even", "odd"):
            both = counts[f"{tap}_t", parity] + counts[f"{tap}_c", parity]
            figures[f"{tap}_errors_{parity}"] = both
            for side in ("t", "c"):
                figures[f"{tap}_{side}_errors_{parity}"] = counts[f"{tap}_{side}", parity]
    figures["tap_errors"] = total

    start = rises[SETTLE_CYCLES]
    late = t >= start
    for tap in TAPS:
        rising, falling = tc_skew(t[late], data[f"{tap}_t"][late], data[f"{tap}_c"][late], level, ui)
        if rising.size == 0 or falling.size == 0:
            raise TapCheckError(f"{tap}: no true and complement transitions pair up")
        figures[f"{tap}_tc_skew_rise_ps"] = round(float(np.mean(rising)) * 1e12, 2)
        figures[f"{tap}_tc_skew_fall_ps"] = round(float(np.mean(falling)) * 1e12, 2)
        both = np.concatenate((rising, falling))
        figures[f"{tap}_tc_skew_ps_max"] = round(float(np.max(np.abs(both))) * 1e12, 2)
        for side in ("t", "c"):
            rise, fall = edge_times(t[late], data[f"{tap}_{side}"][late], vdd)
            if rise.size == 0 or fall.size == 0:
                raise TapCheckError(f"{tap}_{side}: no full-swing edge")
            figures[f"{tap}_{side}_rise_ps_max"] = round(float(rise.max()) * 1e12, 1)
            figures[f"{tap}_{side}_fall_ps_max"] = round(float(fall.max()) * 1e12, 1)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wrdata", type=Path, help="wrdata file of the ffe_taps bench")
    args = parser.parse_args(argv)
    figures = check(args.wrdata)
    for name, value in figures.items():
        print(f"{name} = {value}")
    failed = figures["tap_errors"] > 0 or figures["input_prbs7_violations"] > 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
