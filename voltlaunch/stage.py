"""AC bench of the output stage alone, run by the sign-off command at each corner."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from voltlaunch import blocks, drvgen, logicsim, memory, model, parts, polybody, ports, pulses, runs, trimcodes

ROOT = Path(__file__).resolve().parent.parent
STATES = tuple(state for which, state in blocks.static_states() if which == "ffe_off")
PROBE_PADS = (("p", "n"), ("n", "p"))
SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)


class StageError(runs.BenchError):
    pass


# gate levels

def line_levels(state):
    """Level of every tap line with (pre, main, post) held, each complement line the opposite."""
    levels = {}
    for name, level in zip(("PRE", "MAIN", "POST"), state):
        levels[f"{name}_T"] = level
        levels[f"{name}_C"] = 1 - level
    return levels


def gate_levels(selects, state):
    """PG and NG of every segment, as seg_sel and predrv leave them with the tap lines held.

    The selector passes its one selected input and the three inverting predriver stages put
    both gates at the complement of it. Leg N's selectors take the complement lines in place
    of the true ones (drvgen.LEG_INPUTS)."""
    blocks.count_selects(selects)
    lines = line_levels(state)
    levels = {}
    for leg in drvgen.LEGS:
        for segment in range(ports.SEGMENTS):
            tap = next(tap for tap in ports.TAPS if selects[f"S{segment}_{tap}"])
            line = drvgen.LEG_INPUTS[leg][ports.TAPS.index(tap)]
            for name in drvgen.gate_ports(leg, segment):
                levels[name] = 1 - lines[line]
    return levels


# netlists

def stage_ports(netlist):
    """out_stage's port list in the netlist, which must be the generator's."""
    names = pulses.subckt_ports(netlist, "out_stage")
    if [name.upper() for name in names] != drvgen.stage_ports():
        raise StageError(f"out_stage ports in {netlist} differ from voltlaunch.drvgen.stage_ports")
    return drvgen.stage_ports()


def with_bodies(text):
    """A netlist with both halves of every res_generic_po body in each seg_out, at cap high.

    For study of the schematic only: the drawn stage's own netlist carries them."""
    lines = text.splitlines()
    out, inside, found = [], None, 0
    for line in lines:
        match = SUBCKT.match(line.strip())
        if match:
            inside = [] if match.group(1).lower() == "seg_out" else None
        elif ENDS.match(line.strip()) and inside is not None:
            halves = polybody.fixed_halves(inside, "VSS")
            if not halves:
                raise StageError("a seg_out holds no res_generic_po")
            out += ["* res_generic_po bodies at cap high", *halves]
            found += 1
            inside = None
        elif inside is not None:
            inside.append(line)
        out.append(line)
    if not found:
        raise StageError("no seg_out subcircuit to add the bodies to")
    return "\n".join(out) + "\n"


# deck

def stage_deck(corner_name, header, netlist, vdd, codes, gates, names, cold=False):
    """out_stage with pads, ESD and the load, its gates held by ideal sources, two probe runs a state.

    gates holds the gate levels of each state of STATES."""
    gate_names = [name for name in names if name[:2] in ("PG", "NG")]
    lines = [f"* voltlaunch output stage AC bench, {corner_name}", f".include {header}", f".include {netlist}",
             "", f"vpwr vpwr 0 {vdd:g}", "", "* output stage and trim"]
    rails = {"VPWR": "vpwr", "VGND": "0", "PADP": "padp", "PADN": "padn"}
    lines += pulses.wrap(["xstage", *[rails.get(name, name) for name in names], "out_stage"])
    lines += pulses.trim_lines(codes, names)
    lines += ["", "* gates at the FFE-off levels"]
    lines += [f"v{name.lower()} {name} 0 dc 0" for name in gate_names]
    lines += ["", "* pad and ESD, the 100 ohm load and the probe currents",
              f"cpadp padp 0 {blocks.PAD_FARAD:g}", f"cpadn padn 0 {blocks.PAD_FARAD:g}",
              f"rload padp padn {blocks.LOAD_OHM}", "iprobep 0 padp dc 0 ac 0", "iproben 0 padn dc 0 ac 0", ""]
    lines += [".save v(padp) v(padn)", ".option keepopinfo"] + pulses.control_head(cold=cold)
    analyses = 0
    for state in STATES:
        name = blocks.state_name("ffe_off", state)
        lines += [f"alter v{gate.lower()} dc = {vdd * gates[state][gate]:g}" for gate in gate_names]
        for pad, other in PROBE_PADS:
            lines += [f"alter @iprobe{pad}[acmag] = 1", f"alter @iprobe{other}[acmag] = 0",
                      f"ac lin {blocks.BAND_POINTS} {blocks.BAND_HZ[0]:g} {blocks.BAND_HZ[1]:g}",
                      f"wrdata sdd_{name}_{pad}.txt v(padp) v(padn)"]
            analyses += 1
            if pad == "p":
                lines += [f"let level_p = op{analyses}.v(padp)", f"let level_n = op{analyses}.v(padn)",
                          f"echo level {name} $&level_p $&level_n"]
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# figures

def pad_levels(text):
    """Pad voltages of each state; data high must put PADP above PADN and data low below."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["level"]:
            continue
        if len(words) != 4 or words[1] in found:
            raise StageError(f"bad level line {line!r}")
        try:
            found[words[1]] = (float(words[2]), float(words[3]))
        except ValueError:
            raise StageError(f"unparsed level line {line!r}") from None
    for state in STATES:
        name = blocks.state_name("ffe_off", state)
        if name not in found:
            raise StageError(f"no pad levels for {name}")
        high = state[1] == 1
        if (found[name][0] > found[name][1]) != high:
            raise StageError(f"{name}: PADP at {found[name][0]:g} V against PADN at {found[name][1]:g} V")
    return found


def stage_figures(log, workdir):
    pad_levels(log)
    worst, farads = [], []
    for state in STATES:
        name = blocks.state_name("ffe_off", state)
        sweeps, freqs = [], []
        for pad, _ in PROBE_PADS:
            freq, data = blocks.read_ac(Path(workdir) / f"sdd_{name}_{pad}.txt", ["v(padp)", "v(padn)"])
            sweeps.append((data["v(padp)"], data["v(padn)"]))
            freqs.append(freq)
        if freqs[0].shape != freqs[1].shape or not np.allclose(freqs[0], freqs[1], rtol=1e-9):
            raise StageError(f"{name}: the two probe runs have different frequencies")
        z = blocks.impedance_matrix(*sweeps)
        worst.append(blocks.worst_in_band(freqs[0], 20 * np.log10(np.abs(blocks.sdd22(z)))))
        farads.extend(blocks.pad_capacitance(freqs[0], z))
    return {"sdd22_max_db": blocks.largest(worst), "pad_cap_pf": 1e12 * blocks.largest(farads)}


# bench

def ffe_off_gates(workdir):
    result = logicsim.preset_selects("ffe_off", Path(workdir) / "logic")
    if result["sum_ok"] != 1:
        raise StageError("segment map flags the ffe_off preset's sum")
    selects = pulses.select_levels(result["sel"], result["sel_b"])
    blocks.check_map(selects, model.Preset(*result["counts"]))
    return {state: gate_levels(selects, state) for state in STATES}


def stage_ac(env, bodies=False):
    workdir = Path(env["dir"]).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    spent = parts.snapshot()

    # The replica cells are not drawn and take no part in the drawn stage's netlist, so the
    # codes come from their schematics in spice/ at this corner, as the lane's do.
    with parts.part("codes"):
        codes, warm = trimcodes.probed_codes(workdir / "cal", env["corner"], env["header"], None, env["vdd"])
    with parts.part("selects"):
        gates = ffe_off_gates(workdir)

    with parts.part("stage"):
        netlist = Path(env["netlist"]).resolve()
        if bodies:
            text = with_bodies(netlist.read_text())
            netlist = workdir / "cells_with_bodies.spice"
            netlist.write_text(text)
        names = stage_ports(netlist)
        deck = workdir / "stage_ac.sp"
        deck.write_text(stage_deck(env["corner"], Path(env["header"]).resolve(), netlist, env["vdd"], codes,
                                   gates, names, cold=not warm))
        log, _ = runs.ngspice(deck, workdir, memory.STAGE_GB, memory.SHORT_PRIORITY)
        pulses.check_operating_points(log, deck.with_suffix(".log"))
        out = stage_figures(log, workdir)

    out["trim_pu"], out["trim_pd"] = codes["pu"], codes["pd"]
    out.update(parts.cpu_figures(spent, ("codes", "selects", "stage")))
    return out


def study_environment(corner_name, workdir):
    """Inputs of a run outside the sign-off command: the kit's header and the project's cells."""
    workdir = Path(workdir).resolve()
    header, netlists, vdd = runs.corner_inputs(workdir, corner_name, ("seg_out", "out_stage"))
    netlist = workdir / "cells.spice"
    netlist.write_text("".join(path.read_text() for path in netlists))
    return {"dir": workdir, "header": header, "netlist": netlist, "corner": corner_name, "vdd": vdd}


BENCHES = {"stage_ac": stage_ac}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m voltlaunch.stage")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--poly-bodies", action="store_true",
                        help="add the res_generic_po bodies to seg_out, for study of the schematic")
    parser.add_argument("--corner", help="run outside the sign-off command at this corner")
    parser.add_argument("--workdir", default=str(ROOT / "build" / "stage"))
    args = parser.parse_args(argv)

    def run():
        if args.corner:
            env = study_environment(args.corner, Path(args.workdir) / args.corner)
        else:
            env = runs.environment()
        return BENCHES[args.bench](env, bodies=args.poly_bodies)

    return runs.bench_main(args.bench, run)


if __name__ == "__main__":
    sys.exit(main())
