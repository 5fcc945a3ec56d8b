"""Pad capacitance of one seg_out at 1.25 GHz, at the FFE-off pad levels and calibrated codes of each corner."""

import argparse
import math
import re
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from voltlaunch import polybody, ports
from voltlaunch import trimsweep as ts

ROOT = Path(__file__).resolve().parent.parent
WORKDIR = ROOT / "build" / "driver" / "segcap"
FREQ_HZ = 1.25e9
LIMIT_FF = 33.0
SEGMENTS = ports.SEGMENTS
DEFAULT_CORNERS = ("tt", "ss", "ff")

# A segment pulls up with both data gates low and pulls down with both high.
STATES = {"up": 0, "down": 1}

# The kit's cap_p2ps is the only device that reads sw_fox_poly_cap, so a copy of the cap
# parameters with it at zero drops every poly body and leaves the devices as they were.
# A second .param after the header does not override the kit's value, hence the copy.
POLY_FACTOR = re.compile(r"^\.param\s+sw_fox_poly_cap\s*=.*$", re.MULTILINE)
CAP_PARAMETERS = re.compile(r"^\.include\s+(\S*parameters_cap_\w+\.spice)\s*$", re.MULTILINE)


class CapError(RuntimeError):
    pass


@dataclass(frozen=True)
class Probe:
    name: str
    state: str
    volts: float


def probes(levels):
    """One probe for each pad level and segment state; levels maps a name to pad volts."""
    return [Probe(f"{level}_{state}", state, volts) for level, volts in levels.items() for state in STATES]


def instance_params(rcontact=None):
    return "" if rcontact is None else f" rcontact={rcontact:g}"


def ac_deck(codes, levels, rcontact=None, title="seg_out pad admittance at 1.25 GHz"):
    """Deck body after its title: one seg_out per probe, each on its own pad source."""
    trim = ["vdd" if level else "0" for level in ports.trim_levels(*codes)]
    lines = [title, "", "Vsup vdd 0 {vdd}"]
    for probe in probes(levels):
        gate = "vdd" if STATES[probe.state] else "0"
        lines.append(f"Vp_{probe.name} pad_{probe.name} 0 dc {probe.volts:.6f} ac 1")
        lines.append(f"X_{probe.name} {gate} {gate} pad_{probe.name} {' '.join(trim)} vdd 0 seg_out"
                     + instance_params(rcontact))
    lines += ["", ".control", "set num_threads=1", f"ac lin 1 {FREQ_HZ:g} {FREQ_HZ:g}",
              "let freq = real(frequency)", "echo frequency $&freq"]
    for probe in probes(levels):
        lines.append(f"let y = -i(vp_{probe.name})/v(pad_{probe.name})")
        lines.append("let g = real(y)")
        lines.append("let b = imag(y)")
        lines.append(f"echo admittance {probe.name} $&g $&b")
    lines += ["echo done", "quit", ".endc", "", ".end", ""]
    return "\n".join(lines)


def parse_admittance(text, names):
    """Capacitance Im(Y)/omega of each named probe in farad, from the deck's output."""
    freq = None
    found = {}
    finished = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "frequency":
            freq = _number(words, 1, line)
        elif words[0] == "admittance":
            if len(words) != 4 or words[1] in found:
                raise CapError(f"bad admittance line {line!r}")
            found[words[1]] = (_number(words, 2, line), _number(words, 3, line))
        elif words[0] == "done":
            finished = True
    if not finished:
        raise CapError("AC run did not finish")
    if freq is None or not freq > 0:
        raise CapError("frequency not reported")
    if not math.isclose(freq, FREQ_HZ, rel_tol=1e-6):
        raise CapError(f"AC run at {freq:g} Hz, not {FREQ_HZ:g}")
    missing = [name for name in names if name not in found]
    if missing:
        raise CapError("missing admittance of " + ", ".join(missing))
    caps = {}
    for name in names:
        conductance, susceptance = found[name]
        if conductance < 0:
            raise CapError(f"{name}: negative conductance {conductance:g}")
        caps[name] = susceptance / (2 * math.pi * freq)
    return caps


def _number(words, index, line):
    try:
        value = float(words[index])
    except (IndexError, ValueError) as exc:
        raise CapError(f"unparsed line {line!r}") from exc
    if not math.isfinite(value):
        raise CapError(f"non-finite value in {line!r}")
    return value


def header_without_poly(header_path, workdir):
    """A copy of the corner header whose cap parameters give the poly bodies no capacitance."""
    text = Path(header_path).read_text()
    includes = CAP_PARAMETERS.findall(text)
    if len(includes) != 1:
        raise CapError(f"{header_path}: {len(includes)} cap parameter includes, not one")
    source = Path(includes[0])
    if not source.is_file():
        raise CapError(f"missing cap parameters {source}")
    parameters, count = POLY_FACTOR.subn(".param sw_fox_poly_cap = 0", source.read_text())
    if count != 1:
        raise CapError(f"{source}: {count} sw_fox_poly_cap lines, not one")
    copy = Path(workdir) / "no_poly_cap_parameters.spice"
    copy.write_text(parameters)
    header = Path(workdir) / "no_poly.hdr.spice"
    header.write_text(CAP_PARAMETERS.sub(lambda _: f".include {copy.resolve()}", text))
    return header


def run_ac(header_path, cell_path, workdir, codes, levels, tag, poly=True, rcontact=None):
    """Capacitance of each probe, with or without the poly bodies."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    for path in (header_path, cell_path):
        if not Path(path).is_file():
            raise CapError(f"missing input {path}")
    if not poly:
        header_path = header_without_poly(header_path, workdir)
    # The schematic holds no res_generic_po bodies (the drawn stage's netlist adds them), so the
    # segment is measured with them as they will be extracted.
    cell = workdir / "seg_out_bodies.spice"
    cell.write_text(polybody.with_model_halves(Path(cell_path).read_text()))
    body = ac_deck(codes, levels, rcontact)
    deck_text = ts.compose_deck(body, Path(header_path).resolve(), cell.resolve())
    deck = workdir / f"{tag}.sp"
    deck.write_text(deck_text)
    try:
        text = ts.run_ngspice(deck, workdir / f"{tag}.log")
    except ts.SweepError as error:
        raise CapError(str(error)) from error
    return parse_admittance(text, [probe.name for probe in probes(levels)])


def split(total, devices):
    """Poly and device parts of each probe, in fF."""
    if set(total) != set(devices):
        raise CapError("the two runs hold different probes")
    return {name: {"total": 1e15 * total[name], "devices": 1e15 * devices[name],
                   "poly": 1e15 * (total[name] - devices[name])} for name in total}


def segment_mean(parts, level, pull_ups):
    """Capacitance a segment adds to the pad node at one level, averaged over the leg's 24."""
    up, down = parts[f"{level}_up"], parts[f"{level}_down"]
    return {key: (pull_ups * up[key] + (SEGMENTS - pull_ups) * down[key]) / SEGMENTS for key in up}


def measure(header_path, cell_path, workdir, codes, volts, rcontact=None):
    """Figures of one corner at the given codes and FFE-off pad volts (17 up, 7 up)."""
    counts = ts.LEVELS["ffe_off"]
    if len(volts) != len(counts):
        raise CapError(f"need {len(counts)} pad levels, got {len(volts)}")
    levels = {f"up{count}": float(value) for count, value in zip(counts, volts)}
    total = run_ac(header_path, cell_path, workdir, codes, levels, "total", rcontact=rcontact)
    devices = run_ac(header_path, cell_path, workdir, codes, levels, "devices", poly=False, rcontact=rcontact)
    parts = split(total, devices)
    means = {name: segment_mean(parts, name, count) for name, count in zip(levels, counts)}
    worst = max(means, key=lambda name: means[name]["total"])
    return {"codes": tuple(codes), "levels": levels, "parts": parts, "means": means, "worst": worst}


def corner_figures(name, cell_path, workdir, pdk_root, rcontact=None, coarse_bits=None):
    """Sweep one corner for its calibrated codes and levels, then measure."""
    workdir = Path(workdir) / name
    workdir.mkdir(parents=True, exist_ok=True)
    header = workdir / "corner.hdr.spice"
    try:
        header.write_text(ts.corner_header(name, pdk_root))
        sweep = ts.sweep_corner(header, cell_path, workdir, tag="sweep")
        codes = ts.corner_codes(sweep, coarse_bits)
        volts = [ts.level_volts(sweep, *codes, count) for count in ts.LEVELS["ffe_off"]]
    except ts.SweepError as error:
        raise CapError(f"{name}: {error}") from error
    return measure(header, cell_path, workdir, codes, volts, rcontact=rcontact)


def format_report(results):
    lines = ["| corner | codes (up, down) | level | pad (V) | pulling up: total, poly, devices (fF) "
             "| pulling down: total, poly, devices (fF) | segment mean: total, poly, devices (fF) |",
             "|" + "---|" * 7]
    for corner, figures in results.items():
        for level, volts in figures["levels"].items():
            up = figures["parts"][f"{level}_up"]
            down = figures["parts"][f"{level}_down"]
            mean = figures["means"][level]
            lines.append(f"| {corner} | {figures['codes'][0]}, {figures['codes'][1]} | {level.replace('up', '')} up "
                         f"| {volts:.3f} | {_triple(up)} | {_triple(down)} | {_triple(mean)} |")
    lines.append("")
    for corner, figures in results.items():
        mean = figures["means"][figures["worst"]]
        lines.append(f"{corner}: segment pad capacitance {mean['total']:.1f} fF "
                     f"(poly {mean['poly']:.1f}, devices {mean['devices']:.1f}) at {figures['worst'][2:]} up")
    return "\n".join(lines)


def _triple(part):
    return f"{part['total']:.1f}, {part['poly']:.1f}, {part['devices']:.1f}"


def misses(results, limit=LIMIT_FF):
    found = []
    for corner, figures in results.items():
        mean = figures["means"][figures["worst"]]["total"]
        if mean > limit:
            found.append(f"{corner}: {mean:.1f} fF a segment, above {limit:g} fF")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cell", default=str(ts.CELL))
    parser.add_argument("--workdir", default=str(WORKDIR))
    parser.add_argument("--corners", nargs="+", default=list(DEFAULT_CORNERS), choices=list(ts.ALL_CORNERS))
    parser.add_argument("--rcontact", type=float, help="poly contact resistance in ohm (seg_out default if unset)")
    parser.add_argument("--coarse-bits", type=int, default=ports.COARSE_BITS,
                        help="top bits of a split code, searched first with the fine bits at zero")
    args = parser.parse_args(argv)
    try:
        ts.fine_size(args.coarse_bits)
    except ts.SweepError as error:
        raise CapError(str(error)) from error
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise CapError("PDK_ROOT is not set")

    def one(name):
        return corner_figures(name, Path(args.cell), args.workdir, pdk_root, args.rcontact, args.coarse_bits)

    with ThreadPoolExecutor(max_workers=min(len(args.corners), ts.MAX_WORKERS)) as pool:
        results = dict(zip(args.corners, pool.map(one, args.corners)))
    print(format_report(results))
    found = misses(results)
    for line in found:
        print("missed:", line)
    return 1 if found else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CapError as exc:
        print(f"segcap: {exc}", file=sys.stderr)
        sys.exit(2)
