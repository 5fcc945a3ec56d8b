"""Bit order, delays and domain margins of the 2:1 mux tree on a muxtree_tran run."""

import argparse
import sys

import numpy as np

from voltlaunch.measure import crossings, read_wrdata
from voltlaunch.prbs import prbs7

PERIOD = {"ck156": 6.4e-9, "ck312": 3.2e-9, "ck625": 1.6e-9, "ck1250": 0.8e-9}
LINES = 16
WORDS = 20

# stage name, its clock, the line it samples and the line it drives
STAGES = [
    ("mux16to8", "ck156", "d0", "d8_0"),
    ("mux8to4", "ck312", "d8_0", "d4_0"),
    ("mux4to2", "ck625", "d4_0", "e"),
]

NAMES = ["v(vdd_tree)", "i(vtree)"]
for _clock in PERIOD:
    NAMES += [f"v({_clock}_src)", f"v({_clock}_in)", f"v({_clock})", f"v(ckb{_clock[2:]})"]
NAMES += ["v(d0)", "v(d8_0)", "v(d4_0)", "v(e)", "v(o)"]

# time left for the clock buffers and the pipeline to fill before anything is judged
SETTLE = 20e-9
MAX_PAIR_OFFSET = 60
MIN_BITS = 64


class MuxCheckError(ValueError):
    pass


# bench data sources

LEVEL = {0: "0", 1: "{vdd}"}


def data_sources(first_change_ns, words=WORDS, period_ns=6.4, edge_ns=0.05):
    """PWL and buffer lines for D0..D15; word k goes out at first_change_ns + (k-1) periods."""
    s = prbs7(LINES * words)
    lines = []
    for j in range(LINES):
        bits = [s[LINES * k + j] for k in range(words)]
        points = [f"0 {LEVEL[bits[0]]}"]
        for k in range(1, words):
            if bits[k] != bits[k - 1]:
                start = first_change_ns + (k - 1) * period_ns
                points.append(f"{start:.4f}n {LEVEL[bits[k - 1]]}")
                points.append(f"{start + edge_ns:.4f}n {LEVEL[bits[k]]}")
        lines.append(f"vd{j} d{j}_pwl 0 PWL({' '.join(points)})")
        lines.append(f"xd{j} d{j}_pwl 0 0 vdd_bench vdd_bench d{j} sky130_fd_sc_hd__buf_2")
    return lines


# waveform helpers

def clock_edges(t, v, level, period, name):
    """Rising and falling edges of a clock, checked against its period."""
    times, sense = crossings(t, v, level)
    rises, falls = times[sense > 0], times[sense < 0]
    if rises.size < 4 or falls.size < 4:
        raise MuxCheckError(f"{name} has {rises.size} rising and {falls.size} falling edges")
    if np.any(np.abs(np.diff(rises) - period) > 0.05 * period):
        raise MuxCheckError(f"{name} rising edges are not {period * 1e9:g} ns apart")
    return rises, falls


def following(edges, times):
    """For each time, the first edge at or after it, or nan."""
    index = np.searchsorted(edges, times)
    out = np.full(times.shape, np.nan)
    ok = index < edges.size
    out[ok] = edges[index[ok]]
    return out


def preceding(edges, times):
    """For each time, the last edge before it, or nan."""
    index = np.searchsorted(edges, times) - 1
    out = np.full(times.shape, np.nan)
    ok = index >= 0
    out[ok] = edges[index[ok]]
    return out


def circular_mean(values, period):
    angle = 2 * np.pi * np.asarray(values) / period
    return float((np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi)) * period / (2 * np.pi))


# figures

def clock_figures(t, data, level):
    """Source to CK delay of each domain, CKIN to CK and CKB delays and the CK/CKB skew."""
    out, edges = {}, {}
    for clock, period in PERIOD.items():
        name = clock[2:]
        src_r, src_f = clock_edges(t, data[f"v({clock}_src)"], level, period, f"{clock}_src")
        pin_r, pin_f = clock_edges(t, data[f"v({clock}_in)"], level, period, f"{clock}_in")
        ck_r, ck_f = clock_edges(t, data[f"v({clock})"], level, period, clock)
        cb_r, cb_f = clock_edges(t, data[f"v(ckb{name})"], level, period, f"ckb{name}")
        pin_r, pin_f, late_src = pin_r[pin_r > SETTLE], pin_f[pin_f > SETTLE], src_r[src_r > SETTLE]
        rise = following(ck_r, pin_r) - pin_r
        fall = following(ck_f, pin_f) - pin_f
        comp_fall = following(cb_f, pin_r) - pin_r
        comp_rise = following(cb_r, pin_f) - pin_f
        out[f"clkbuf{name}_rise_ps"] = np.nanmean(rise) * 1e12
        out[f"clkbuf{name}_fall_ps"] = np.nanmean(fall) * 1e12
        out[f"clkbuf{name}_skew_rise_ps"] = np.nanmean(rise - comp_fall) * 1e12
        out[f"clkbuf{name}_skew_fall_ps"] = np.nanmean(fall - comp_rise) * 1e12
        out[f"source_to_ck{name}_ps"] = np.nanmean(following(ck_r, late_src) - late_src) * 1e12
        edges[clock] = (src_r, ck_r, ck_f)
    return out, edges


def stage_figures(t, data, level, edges):
    """Clock to output delay at each clock edge, and the setup and hold room of each capture."""
    out = {}
    for stage, clock, source, target in STAGES:
        _, ck_r, ck_f = edges[clock]
        times, _ = crossings(t, data[f"v({target})"], level)
        times = times[times > SETTLE]
        if times.size < 8:
            raise MuxCheckError(f"{target} has {times.size} transitions after settling, the stage is stuck")
        after_rise = times - preceding(ck_r, times)
        after_fall = times - preceding(ck_f, times)
        by_rise = after_rise < after_fall
        for edge, mask, delay in (("rise", by_rise, after_rise), ("fall", ~by_rise, after_fall)):
            if not mask.any():
                raise MuxCheckError(f"{target} never changes after a {edge} of {clock}")
            out[f"{stage}_ck_{edge}_to_out_ps_min"] = float(np.min(delay[mask])) * 1e12
            out[f"{stage}_ck_{edge}_to_out_ps_max"] = float(np.max(delay[mask])) * 1e12

        # room around each rising edge that samples the input line
        inputs, _ = crossings(t, data[f"v({source})"], level)
        capture = ck_r[ck_r > SETTLE]
        setup = capture - preceding(inputs, capture)
        hold = following(inputs, capture) - capture
        if np.all(np.isnan(setup)) or np.all(np.isnan(hold)):
            raise MuxCheckError(f"{source} does not change around the {clock} capture edges")
        out[f"{stage}_setup_room_ps"] = float(np.nanmin(setup)) * 1e12
        out[f"{stage}_hold_room_ps"] = float(np.nanmin(hold)) * 1e12
    return out


def half_rate_figures(t, data, level, edges):
    """E and O change times after the 1.25 GHz edges, at the taps' clock pins and at the source."""
    src_r, ck_r, _ = edges["ck1250"]
    period = PERIOD["ck1250"]
    delays, source_delays = [], []
    for line in ("e", "o"):
        times, _ = crossings(t, data[f"v({line})"], level)
        times = times[times > SETTLE]
        delays.append(times - preceding(ck_r, times))
        source_delays.append(times - preceding(src_r, times))
    delays = np.concatenate(delays)
    source_delays = np.concatenate(source_delays)
    if np.isnan(delays).any() or np.isnan(source_delays).any():
        raise MuxCheckError("an E or O transition has no 1.25 GHz edge before it")
    if delays.size < 8:
        raise MuxCheckError(f"E and O have {delays.size} transitions after settling")
    phase = circular_mean(delays, period)
    return {
        "eo_after_ck1250_ps": phase * 1e12,
        "eo_after_ck1250_ps_min": float(np.nanmin(delays)) * 1e12,
        "eo_after_ck1250_ps_max": float(np.nanmax(delays)) * 1e12,
        "eo_after_source1250_ps": circular_mean(source_delays, period) * 1e12,
    }, phase


def bit_figures(t, data, level, edges, phase, words):
    """E[k] and O[k] sampled mid-bit against s[2k] and s[2k+1] at one pair offset."""
    _, ck_r, _ = edges["ck1250"]
    period = PERIOD["ck1250"]
    sent = np.array(prbs7(LINES * words), dtype=np.int8)
    times = ck_r[ck_r > SETTLE] + phase + period / 2
    times = times[times < t[-1]]
    e = (np.interp(times, t, data["v(e)"]) > level).astype(np.int8)
    o = (np.interp(times, t, data["v(o)"]) > level).astype(np.int8)
    best = None
    for offset in range(MAX_PAIR_OFFSET + 1):
        pairs = min(times.size, sent.size // 2 - offset)
        if 2 * pairs < MIN_BITS:
            break
        wrong = (np.count_nonzero(e[:pairs] != sent[2 * offset:2 * (offset + pairs):2])
                 + np.count_nonzero(o[:pairs] != sent[2 * offset + 1:2 * (offset + pairs):2]))
        if best is None or wrong < best[1]:
            best = (offset, wrong, 2 * pairs)
    if best is None:
        raise MuxCheckError(f"{times.size} sample pairs after settling, too few to compare")
    offset, wrong, compared = best
    return {"bit_errors": wrong, "bits_compared": compared, "pair_offset": offset}


def check(path, words=WORDS):
    data = read_wrdata(path, NAMES)
    t = data["time"]
    vdd = float(np.median(data["v(vdd_tree)"]))
    if not 1.0 < vdd < 2.5:
        raise MuxCheckError(f"supply reads {vdd:.3f} V, the vdd column is garbled")
    if t[-1] < SETTLE + 20 * PERIOD["ck1250"]:
        raise MuxCheckError(f"run ends at {t[-1] * 1e9:.1f} ns, too short to judge")
    level = vdd / 2

    figures, edges = clock_figures(t, data, level)
    figures.update(stage_figures(t, data, level, edges))
    half_rate, phase = half_rate_figures(t, data, level, edges)
    figures.update(half_rate)
    figures.update(bit_figures(t, data, level, edges, phase, words))

    # mux tree and its three clock buffers, per serial bit at 2.5 Gb/s
    late = t > SETTLE
    charge = -np.trapezoid(data["i(vtree)"][late], t[late])
    figures["tree_energy_pj_per_bit"] = charge * vdd / ((t[-1] - SETTLE) * 2.5e9) * 1e12
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="muxcheck", description=__doc__)
    parser.add_argument("wrdata", nargs="?", help="wrdata file of benches/muxtree_tran.sp")
    parser.add_argument("--words", type=int, default=WORDS, help="16-bit words the bench sends")
    parser.add_argument("--sources", type=float, metavar="NS",
                        help="print the bench's data sources with the first change at NS")
    args = parser.parse_args(argv)
    if args.sources is not None:
        print("\n".join(data_sources(args.sources, args.words)))
        return 0
    if not args.wrdata:
        parser.error("a wrdata file is needed")
    try:
        figures = check(args.wrdata, args.words)
    except (MuxCheckError, ValueError, FileNotFoundError) as error:
        print(f"muxcheck failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, float):
            print(f"{name} = {value:.2f}" if abs(value) < 10 else f"{name} = {value:.1f}")
        else:
            print(f"{name} = {value}")
    return 0 if figures["bit_errors"] == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
