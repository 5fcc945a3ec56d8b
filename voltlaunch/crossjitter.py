"""Far-end crossing jitter of the lane runs."""

import argparse
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from voltlaunch import corner, measure, prbs

BENCHES = ("lane_long", "lane_short")
CORNERS = ("tt", "ss", "ff")
MIN_TRANSITIONS = 20
COMMAND = "python3 -m voltlaunch.crossjitter"
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)\s*$")


class CrossingJitter(NamedTuple):
    bits: int
    transitions: int
    ddj_ps: float
    ddj_ui: float
    dcd_ps: float
    even_odd_ps: float


# bench log

def read_figures(path, names):
    """Figures that a bench printed as `name = value` lines, as floats."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"bench log not found: {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if match and match[1] in names:
            if match[1] in found and found[match[1]] != match[2]:
                raise ValueError(f"{path}: {match[1]} printed twice, {found[match[1]]} and {match[2]}")
            found[match[1]] = match[2]
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    values = {}
    for name in names:
        try:
            values[name] = float(found[name])
        except ValueError:
            raise ValueError(f"{path}: {name} = {found[name]!r} is not a number") from None
        if not np.isfinite(values[name]):
            raise ValueError(f"{path}: {name} = {found[name]} is not finite")
    return values


# crossings against the sent bits

def crossing_jitter(time_ns, diff, first_ns, sent, ui_ns=corner.UI_NS, skip=0,
                    min_transitions=MIN_TRANSITIONS):
    """Crossing jitter of a differential waveform whose bit k, sent[k], is centred at
    first_ns + k ui_ns, over the bits from skip on.

    Each transition between two bits must cross zero exactly once between their centres, and
    every bit centre must read its sent bit. The crossings are compared with a grid of period
    ui_ns whose phase is their mean. A boundary that ends bit k ends an even UI when k is even,
    so the even/odd difference is twice the mean offset of the boundaries after even bits less
    that of the boundaries after odd bits."""
    sent = np.asarray(sent)
    if sent.ndim != 1 or sent.size < 2 or not np.all((sent == 0) | (sent == 1)):
        raise ValueError("sent must be a sequence of at least two bits of 0 and 1")
    if not 0 <= skip < sent.size - 1:
        raise ValueError(f"skip {skip} leaves no pair of bits out of {sent.size}")
    times, senses = measure.crossings(time_ns, diff, 0.0)
    time_ns = np.asarray(time_ns, dtype=float)
    centres = first_ns + ui_ns * np.arange(sent.size)
    if centres[0] < time_ns[0] or centres[-1] > time_ns[-1]:
        raise ValueError(f"bit centres {centres[0]:.3f} to {centres[-1]:.3f} ns are outside the waveform "
                         f"({time_ns[0]:.3f} to {time_ns[-1]:.3f} ns)")

    # every bit where it was sent
    levels = np.interp(centres[skip:], time_ns, np.asarray(diff, dtype=float))
    wrong = np.flatnonzero((levels > 0) != (sent[skip:] == 1))
    if wrong.size:
        k = skip + int(wrong[0])
        raise ValueError(f"{wrong.size} bit centres do not read the sent bit, the first bit {k} at "
                         f"{centres[k]:.3f} ns ({levels[wrong[0]]:.4g} against {sent[k]})")

    # one crossing a transition
    offsets, rising, after_even = [], [], []
    for k in range(skip, sent.size - 1):
        if sent[k] == sent[k + 1]:
            continue
        inside = np.flatnonzero((times > centres[k]) & (times < centres[k + 1]))
        if inside.size != 1:
            raise ValueError(f"{inside.size} crossings between the centres of bits {k} and {k + 1} "
                             f"({centres[k]:.3f} to {centres[k + 1]:.3f} ns)")
        offsets.append(times[inside[0]] - centres[k] - ui_ns / 2)
        rising.append(senses[inside[0]] == 1)
        after_even.append(k % 2 == 0)
    offsets, rising, after_even = np.array(offsets), np.array(rising), np.array(after_even)
    if offsets.size < min_transitions:
        raise ValueError(f"{offsets.size} transitions in the bits from {skip} on, need {min_transitions}")
    if rising.all() or not rising.any() or after_even.all() or not after_even.any():
        raise ValueError("the transitions need both senses and both parities")

    ddj_ns = np.ptp(offsets - offsets.mean())
    dcd_ns = offsets[rising].mean() - offsets[~rising].mean()
    even_odd_ns = 2 * (offsets[after_even].mean() - offsets[~after_even].mean())
    return CrossingJitter(int(sent.size - skip), int(offsets.size), 1e3 * ddj_ns, ddj_ns / ui_ns,
                          1e3 * dcd_ns, 1e3 * even_odd_ns)


def run_jitter(folder, skip=corner.EYE_FIRST_BIT):
    """Crossing jitter of one lane run's folder (lane.txt and command.log) over its compared bits.

    The bench compared sent bit k at the word instant plus far_sample_ns plus k UI. The first
    skip bits follow the zeros before data, as in the bench's eye, and are left out."""
    folder = Path(folder)
    figures = read_figures(folder / "command.log", ("far_sample_ns", "bits_compared"))
    bits = figures["bits_compared"]
    if bits != int(bits) or bits <= skip + 1:
        raise ValueError(f"{folder / 'command.log'}: bits_compared = {bits:g} is no usable count")
    waves = measure.read_wrdata(folder / "lane.txt", corner.LANE_VECTORS)
    far = waves["v(outp)"] - waves["v(outn)"]
    first_ns = corner.word_time_ns() + figures["far_sample_ns"]
    return crossing_jitter(waves["time"] * 1e9, far, first_ns, prbs.prbs7(int(bits)), skip=skip)


# table

def table_text(results, run, source, command):
    made = COMMAND if command == COMMAND else f"{COMMAND} ({command})"
    lines = [
        f"<!-- generated by {made}; do not edit -->",
        "# Far-end crossing jitter",
        "",
        f"The crossings are the far-end differential's zero crossings in the lane runs of {run} "
        f"({source}), with PRBS7 and each channel's stored preset. The runs are noiseless, so "
        "random jitter is not simulated, and every figure below is deterministic jitter of the "
        "pattern, the channel and the lane's own timing.",
        "",
        "Every bit that the bench compared is used, apart from the first "
        f"{corner.EYE_FIRST_BIT}, which follow the zeros before data. Each transition is the one "
        "crossing between the centres of its two bits at the bench's sampling instants. DDJ is "
        "the peak-to-peak of the crossing times about a grid of one UI fitted to their mean. DCD "
        "is the mean rising crossing less the mean falling crossing. The even/odd difference is "
        "the mean length of the UIs of even word bits less that of odd word bits, twice the mean "
        "offset of the crossings after even bits less that of the crossings after odd bits, and "
        "shows the duty cycle of the 1.25 GHz clock.",
        "",
        "| Bench | Corner | Bits | Transitions | DDJ (ps) | DDJ (UI) | DCD (ps) | Even less odd UI (ps) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for (bench, corner_name), found in results.items():
        lines.append(f"| {bench} | {corner_name} | {found.bits} | {found.transitions} | {found.ddj_ps:.2f} | "
                     f"{found.ddj_ui:.4f} | {found.dcd_ps:+.2f} | {found.even_odd_ps:+.2f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("run_dir", type=Path, help="folder of the runs, <run_dir>/<bench>/<corner>/")
    parser.add_argument("--benches", nargs="+", choices=BENCHES, default=list(BENCHES))
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("--run", required=True, help="the run, as the table names it")
    parser.add_argument("--source", default="extracted out_stage, other blocks schematic")
    parser.add_argument("--command", default=COMMAND, help="the command that made the table")
    parser.add_argument("--out", type=Path, required=True)
    args = parser.parse_args(argv)
    results = {}
    for bench in args.benches:
        for corner_name in args.corners:
            try:
                results[(bench, corner_name)] = run_jitter(args.run_dir / bench / corner_name)
            except (OSError, ValueError) as error:
                print(f"crossjitter: {bench} at {corner_name}: {error}", file=sys.stderr)
                return 1
    text = table_text(results, args.run, args.source, args.command)
    args.out.write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
