"""Eye diagram of a lane run's far-end waveform, as a small PNG."""

import argparse
import sys
import textwrap
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from voltlaunch import corner, measure



def fold(time_ns, volts, sample_ns, start_ns, stop_ns, ui_ns=corner.UI_NS):
    """Traces of two UI each, centred on the sampling instants."""
    traces = []
    grid = np.linspace(-ui_ns, ui_ns, 161)
    centre = sample_ns + ui_ns * np.ceil((start_ns - sample_ns) / ui_ns)
    while centre + ui_ns <= stop_ns:
        traces.append(np.interp(centre + grid, time_ns, volts))
        centre += ui_ns
    if not traces:
        raise ValueError("no complete trace between the given times")
    return grid / ui_ns, np.array(traces)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m voltlaunch.eyeplot")
    parser.add_argument("waveform", help="lane.txt of a lane_long run")
    parser.add_argument("--sample-ns", type=float, required=True,
                        help="far-end sampling instant of the run (far_sample_ns plus the word edge)")
    parser.add_argument("--caption", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    waves = measure.read_wrdata(Path(args.waveform), corner.LANE_VECTORS)
    time_ns = waves["time"] * 1e9
    far = (waves["v(outp)"] - waves["v(outn)"]) * 1e3
    phase, traces = fold(time_ns, far, args.sample_ns, args.sample_ns + 8 * corner.UI_NS,
                         time_ns[-1] - corner.UI_NS)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=80)
    axes.plot(phase, traces.T, color="tab:blue", linewidth=0.4, alpha=0.35)
    axes.axvline(0, color="grey", linewidth=0.6)
    axes.set_xlabel("time from sampling instant (UI)")
    axes.set_ylabel("far-end V(P) - V(N) (mV)")
    axes.set_title(textwrap.fill(f"{args.caption}, {len(traces)} bits", 66), fontsize=8)
    figure.tight_layout()
    figure.savefig(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
