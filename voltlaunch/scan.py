"""Phase margin scan of the whole lane: each bench phase moved early and late."""

import argparse
import json
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from voltlaunch import corner, kit, measure, prbs

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "lane.toml"
DOMAINS = (("CK625",), ("CK312",), ("CK156", "CKWORD"))
FIGURES = ("bit_errors", "bits_compared", "latency_ui", "eye_width_ui", "near_bit_errors")
CPU_PARTS = ("cpu_codes_s", "cpu_lane_s", "cpu_figures_s")
RECORD = "record.json"


class ScanError(RuntimeError):
    pass


def drawn_cells(config_path=CONFIG):
    """Extracted netlist of each [[cell]] entry that names one."""
    config = tomllib.loads(Path(config_path).read_text())
    return {entry["name"]: entry["extracted"] for entry in config.get("cell", []) if entry.get("extracted")}


def cell_netlists(config_path=CONFIG, root=ROOT):
    """Netlist of each listed cell as the sign-off benches simulate it: a cell's extracted
    netlist where its [[cell]] entry names one, otherwise its schematic."""
    library = tomllib.loads(Path(config_path).read_text())["library"]
    drawn = drawn_cells(config_path)
    paths = {}
    for cell in library["cells"]:
        if cell in drawn:
            path = Path(root) / drawn[cell]
            if not path.is_file():
                raise ScanError(f"extracted netlist of {cell} missing: {path} (make layout)")
        else:
            path = Path(root) / library["schematic"].format(cell=cell)
            if not path.is_file():
                raise ScanError(f"schematic of {cell} missing: {path}")
        paths[cell] = path
    return paths


def prepare(workdir, corner_name):
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "header.spice"
    header.write_text(kit.corner_header(corner_name))
    netlist = workdir / "cells.spice"
    texts = [path.read_text() for path in cell_netlists().values()]
    netlist.write_text("".join(text if text.endswith("\n") else text + "\n" for text in texts))
    setting = kit.CORNERS[corner_name]
    return {"dir": workdir, "header": header, "netlist": netlist, "corner": corner_name,
            "vdd": setting.vdd, "stdcells": kit.standard_cells()}


def source_commit():
    """Short commit of the tree, marked when tracked files differ from it."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    commit = git("rev-parse", "--short", "HEAD").strip()
    return commit + (" with local changes" if git("status", "--porcelain", "--untracked-files=no").strip() else "")


def cases(step_ns):
    yield "nominal", {}
    for group in DOMAINS:
        for sign, word in ((-1, "early"), (1, "late")):
            yield f"{group[0]} {word}", {name: sign * step_ns for name in group}


def read_record(workdir):
    path = Path(workdir) / RECORD
    return json.loads(path.read_text()) if path.is_file() else {}


def plain(value):
    return value.item() if hasattr(value, "item") else str(value)


def measured_case(name, shift, workdir, corner_name):
    """Figures of a case from the waveform file that an earlier scan left in its folder; the
    CPU seconds and commit come from that scan's record."""
    waves = measure.read_wrdata(Path(workdir) / "lane.txt", corner.LANE_VECTORS)
    stop_ns = waves["time"][-1] * 1e9
    env = {"vdd": kit.CORNERS[corner_name].vdd}
    out = corner.figures(env, waves, prbs.prbs7(corner.SENT_BITS), stop_ns, shift)
    out.pop("eye")
    record = read_record(workdir)
    out.update({key: record["figures"][key] for key in CPU_PARTS if key in record.get("figures", {})})
    return {"name": name, "figures": out, "error": None, "commit": record.get("commit", "unknown"),
            "command": record.get("command", "unknown")}


def run_case(args):
    name, shift, workdir, corner_name, reuse, commit, command = args
    if reuse:
        try:
            return measured_case(name, shift, workdir, corner_name)
        except Exception as error:  # every failure is recorded as a failed case
            record = read_record(workdir)
            return {"name": name, "figures": None, "error": f"{type(error).__name__}: {error}",
                    "commit": record.get("commit", "unknown"), "command": record.get("command", "unknown")}
    record = {"case": name, "shift_ns": shift, "corner": corner_name, "commit": commit, "command": command}
    try:
        env = prepare(workdir, corner_name)
        record["figures"] = corner.lane_long(env, shift_ns=shift, with_model=False)
    except Exception as error:  # every failure is recorded as a failed case
        record["error"] = f"{type(error).__name__}: {error}"
    Path(workdir).mkdir(parents=True, exist_ok=True)
    (Path(workdir) / RECORD).write_text(json.dumps(record, indent=1, default=plain) + "\n")
    return {"name": name, "figures": record.get("figures"), "error": record.get("error"), "commit": commit,
            "command": command}


def cpu_minutes(figures):
    if not all(key in figures for key in CPU_PARTS):
        return "not recorded"
    return f"{sum(figures[key] for key in CPU_PARTS) / 60:.1f}"


def table(results, corner_name, step_ns, remeasured_by=None):
    commits = sorted({result["commit"] for result in results})
    commands = sorted({result["command"] for result in results})
    drawn = ", ".join(f"{cell} from `{path}`" for cell, path in drawn_cells().items())
    compared = [result["figures"]["bits_compared"] for result in results if result["figures"] is not None]
    if not compared:
        bits = "No run compared any bits."
    else:
        span = str(min(compared)) if min(compared) == max(compared) else f"{min(compared)} to {max(compared)}"
        bits = f"Each run compares {span} PRBS7 bits at the far end after its own alignment."
    lines = [
        "<!-- generated by `make margin-scan`; do not edit -->",
        f"# Phase margin scan at {corner_name}",
        "",
        f"Whole transistor lane on the long channel at {corner_name}, with the drawn output stage "
        f"as extracted ({drawn}, `make layout`) and every other block as its schematic in `spice/`, "
        "the netlists that the sign-off benches simulate. Each bench phase is moved "
        f"{step_ns * 1000:.0f} ps early and late against the 1.25 GHz clock. The 156.25 MHz clock "
        "and the word clock move together, and latency counts from each case's own word-clock edge. "
        f"{bits} The channel's pulse deck and the model comparison are not run in the scan.",
        "",
        "Simulated by " + " and ".join(f"`{command}`" for command in commands)
        + f" at commit {', '.join(commits)}. The waveforms stay in `build/scan/{corner_name}/`. "
        "CPU minutes count the trim-code sweep, the lane deck and the figures of each case.",
        "",
        "| case | " + " | ".join(FIGURES) + " | cpu_min |",
        "|---" * (len(FIGURES) + 2) + "|",
    ]
    if remeasured_by:
        lines[6:6] = [f"The figures were measured again from those waveforms by `{remeasured_by}`."]
    for result in results:
        name, figures, error = result["name"], result["figures"], result["error"]
        if figures is None:
            lines.append(f"| {name} | run failed: {error} |" + " |" * len(FIGURES))
            continue
        cells_text = []
        for key in FIGURES:
            value = figures[key]
            cells_text.append(f"{value:.3f}" if isinstance(value, float) else str(value))
        lines.append(f"| {name} | " + " | ".join(cells_text) + f" | {cpu_minutes(figures)} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m voltlaunch.scan")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.CORNERS))
    parser.add_argument("--step-ps", type=float, default=100.0)
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--out", help="table file, doc/margin_scan_<corner>.md unless given")
    parser.add_argument("--command", help="command named in the table, this one unless given")
    parser.add_argument("--cases", type=int, nargs="*",
                        help="run only these case numbers and measure the others from their folders")
    parser.add_argument("--reuse", action="store_true",
                        help="measure the waveforms of an earlier scan instead of running it")
    args = parser.parse_args(argv)
    step_ns = args.step_ps / 1000
    base = ROOT / "build" / "scan" / args.corner
    out = Path(args.out) if args.out else ROOT / "doc" / f"margin_scan_{args.corner}.md"
    command = args.command or "python3 -m voltlaunch.scan " + " ".join(argv if argv is not None else sys.argv[1:])
    command = command.replace("`", "'")
    if not args.reuse:
        try:
            cell_netlists()
        except ScanError as error:
            print(f"margin scan: {error}", file=sys.stderr)
            return 1
    commit = source_commit()
    jobs = [(name, shift, base / f"case{index}", args.corner,
             args.reuse or (args.cases is not None and index not in args.cases), commit, command)
            for index, (name, shift) in enumerate(cases(step_ns))]
    with ProcessPoolExecutor(max_workers=args.workers) as pool:
        results = list(pool.map(run_case, jobs))
    out.write_text(table(results, args.corner, step_ns, command if args.reuse else None))
    failed = [result["name"] for result in results
              if result["figures"] is None or result["figures"]["bit_errors"]]
    print(f"margin scan at {args.corner}: {len(results)} cases, {len(failed)} with errors or failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
