"""Whole lane with extra delay in leg N between the pad and the channel, against the same lane
without it: common-mode noise and P/N skew at the channel's input."""

import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from voltlaunch import corner, kit, measure, scan

ROOT = Path(__file__).resolve().parent.parent
BASE = ROOT / "build" / "cmskew"


def run_case(args):
    name, skew_ps, workdir, corner_name, commit, command = args
    record = {"case": name, "skew_n_ps": skew_ps, "corner": corner_name, "commit": commit, "command": command}
    try:
        env = scan.prepare(workdir, corner_name)
        record["figures"] = corner.lane(env, "long", with_model=False, skew_n_ps=skew_ps)
    except Exception as error:  # recorded, and the run fails below
        record["error"] = f"{type(error).__name__}: {error}"
    Path(workdir).mkdir(parents=True, exist_ok=True)
    (Path(workdir) / scan.RECORD).write_text(json.dumps(record, indent=1, default=scan.plain) + "\n")
    return record


def channel_input(workdir, record):
    """Waveforms of a run and its common mode and skew at the channel's input, over the window
    of the lane's own cm_noise_mv."""
    skewed = record["skew_n_ps"] is not None
    vectors = corner.LANE_VECTORS + (["v(chan_inn)"] if skewed else [])
    waves = measure.read_wrdata(Path(workdir) / "lane.txt", vectors)
    time_ns = waves["time"] * 1e9
    stop_ns = corner.word_edge_ns() + corner.RUN_AFTER_WORD_NS
    t_pad = corner.word_time_ns() + record["figures"]["arrival_pad_ns"]
    window, bits = corner.noise_window(t_pad, stop_ns - corner.UI_NS)
    leg_n = waves["v(chan_inn)" if skewed else "v(padn)"]
    noise, skews, _ = corner.common_mode(time_ns, waves["v(padp)"], leg_n, window)
    return {
        "time_ns": time_ns,
        "common": (waves["v(padp)"] + leg_n) / 2,
        "leg_n": leg_n,
        "window": window,
        "bits": bits,
        "cm_noise_mv": noise,
        "pn_skew_ps": measure.largest_magnitude(skews),
        "pn_skew_median_ps": float(np.median(skews)),
        "transitions": len(skews),
    }


def number(value):
    return str(value) if isinstance(value, int) else f"{value:.3f}"


def report(records, skew_ps):
    reference, skewed = records
    ref = channel_input(BASE / "reference", reference)
    line = channel_input(BASE / "skew", skewed)
    added = 1e3 * measure.difference_ac_rms(ref["time_ns"], ref["common"], line["time_ns"], line["common"],
                                            *ref["window"])
    # the first-order common mode of a delay d on one leg is d/2 times that leg's slope
    slope = measure.slope_ac_rms(ref["time_ns"], ref["leg_n"], *ref["window"])
    estimate = skew_ps / 2 * slope
    rows = [
        ("cm noise at the channel input (mV)", ref["cm_noise_mv"], line["cm_noise_mv"]),
        ("P/N skew at the channel input, largest (ps)", ref["pn_skew_ps"], line["pn_skew_ps"]),
        ("P/N skew at the channel input, median (ps)", ref["pn_skew_median_ps"], line["pn_skew_median_ps"]),
        ("cm noise at the pads, cm_noise_mv (mV)", reference["figures"]["cm_noise_mv"],
         skewed["figures"]["cm_noise_mv"]),
        ("P/N skew at the pads, pn_skew_ps (ps)", reference["figures"]["pn_skew_ps"], skewed["figures"]["pn_skew_ps"]),
        ("far-end bit errors", reference["figures"]["bit_errors"], skewed["figures"]["bit_errors"]),
        ("far-end eye width (UI)", reference["figures"]["eye_width_ui"], skewed["figures"]["eye_width_ui"]),
        ("far-end eye height (mV)", reference["figures"]["eye_height_mv"], skewed["figures"]["eye_height_mv"]),
    ]
    lines = [f"{'figure':<46} {'0 ps':>10} {f'{skew_ps:g} ps':>10}"]
    lines += [f"{label:<46} {number(a):>10} {number(b):>10}" for label, a, b in rows]
    lines += [
        f"cm noise that the line adds, AC RMS of the difference of the two common modes: {added:.3f} mV",
        f"first-order estimate, {skew_ps:g} ps / 2 times the RMS slope of leg N in the 0 ps run "
        f"({slope:.3f} V/ns): {estimate:.3f} mV",
        f"window {ref['window'][0]:.3f} to {ref['window'][1]:.3f} ns, {ref['bits']} bits "
        f"({line['bits']} in the skewed run), {ref['transitions']} and {line['transitions']} transitions paired",
    ]
    for record in records:
        figures = record["figures"]
        cpu = sum(figures[key] for key in scan.CPU_PARTS) / 60
        lines.append(f"{record['case']}: {cpu:.1f} CPU-min, commit {record['commit']}, `{record['command']}`")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m voltlaunch.cmskew")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--skew-ps", type=float, default=5.0)
    parser.add_argument("--command", help="command named in the records, this one unless given")
    parser.add_argument("--reuse", action="store_true", help="measure the waveforms of an earlier run again")
    args = parser.parse_args(argv)
    command = args.command or "python3 -m voltlaunch.cmskew " + " ".join(argv if argv is not None else sys.argv[1:])
    # folder names stay in lower case because ngspice lowers the paths in a deck
    jobs = [("reference", None), ("skew", args.skew_ps)]
    if args.reuse:
        records = [json.loads((BASE / name / scan.RECORD).read_text()) for name, _ in jobs]
    else:
        try:
            scan.cell_netlists()
        except scan.ScanError as error:
            print(f"cm skew run: {error}", file=sys.stderr)
            return 1
        commit = scan.source_commit()
        with ProcessPoolExecutor(max_workers=2) as pool:
            records = list(pool.map(run_case, [(name, skew, BASE / name, args.corner, commit, command)
                                               for name, skew in jobs]))
    failed = [f"{record['case']}: {record['error']}" for record in records if "error" in record]
    if failed:
        print("cm skew run failed:\n" + "\n".join(failed), file=sys.stderr)
        return 1
    text = report(records, args.skew_ps)
    (BASE / "result.txt").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
