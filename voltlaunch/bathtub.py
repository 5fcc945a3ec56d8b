"""Bathtub plot of the model's bit error ratio against the sampling phase, as a small PNG."""

import argparse
import sys
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from voltlaunch import model

MARKED = {"1e6": 1e-6, "1e12": 1e-12}
LINE = 1e-6
BOTTOM_LOG = -18

# Below about 1e-14 the ratio is the rounding of the FFT in phase_distributions, not a tail.
FLOOR = 1e-14


def figures(tub):
    out = {"ber_centre": float(tub.ber[int(np.argmin(np.abs(tub.phase_ui)))]),
           "ber_lowest": float(tub.ber.min())}
    for name, ber in MARKED.items():
        out[f"width_{name}_ui"] = model.bathtub_width(tub, ber)
    return out


def draw(tub, caption, path):
    figure, axes = plt.subplots(figsize=(6.4, 5.0), dpi=90)
    levels = np.log10(np.maximum(tub.ber, 10.0 ** BOTTOM_LOG))
    axes.plot(tub.phase_ui, levels, color="tab:blue", linewidth=1.2)
    axes.axhline(np.log10(LINE), color="tab:red", linewidth=0.8, linestyle="--")
    axes.axhspan(BOTTOM_LOG, np.log10(FLOOR), color="0.9", zorder=0)
    axes.text(0.0, BOTTOM_LOG + 0.3, "numerical floor of the estimate", ha="center", va="bottom",
              fontsize=7, color="0.4")

    for ber in MARKED.values():
        opening = model.bathtub_opening(tub, ber)
        if opening is None:
            continue
        left, right = opening
        level = np.log10(ber)
        axes.annotate("", xy=(left, level), xytext=(right, level),
                      arrowprops={"arrowstyle": "<->", "color": "black", "linewidth": 0.8})
        axes.text(0.0, level + 0.3, f"{right - left:.3f} UI at 1e{level:.0f}", ha="center", va="bottom",
                  fontsize=8)

    axes.set_xlim(tub.phase_ui[0], tub.phase_ui[-1])
    axes.set_ylim(BOTTOM_LOG, 0)
    axes.set_xlabel("sampling phase from the eye centre (UI)")
    axes.set_ylabel("log10(bit error ratio)")
    axes.grid(linewidth=0.3)
    figure.text(0.01, 0.01, "\n".join(textwrap.wrap(caption, 125)), fontsize=6, va="bottom")
    figure.tight_layout(rect=(0, 0.17, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m voltlaunch.bathtub")
    parser.add_argument("pulses", help="pulse file of voltlaunch.pulses")
    parser.add_argument("--preset", nargs=4, type=int, required=True,
                        metavar=("PRE", "MAIN", "POST", "CANCEL"),
                        help="segment counts, pre and post without their minus sign")
    parser.add_argument("--caption", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        preset = model.Preset(*args.preset)
        pulses = model.read_pulses(args.pulses)
        meta = pulses[2]
        tub = model.preset_bathtub(pulses, preset)
        caption = (f"{args.caption} Pulse file: {meta['channel']} channel at {meta['corner']}, "
                   f"trim codes {meta['pu_code']} (pull-up) and {meta['pd_code']} (pull-down).")
        draw(tub, caption, args.out)
    except (ValueError, OSError) as error:
        print(f"bathtub: {error}", file=sys.stderr)
        return 1
    print(f"preset = {preset}")
    for name, value in figures(tub).items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
