"""Netlist generator for drv_out and its output stage, out_stage, both legs of 24 segments."""

import sys
from dataclasses import dataclass
from pathlib import Path

from voltlaunch.ports import SEGMENTS, TAPS, all_select_ports, select_ports, trim_ports

COMMAND = "python3 -m voltlaunch.drvgen spice/levels/drv_out.spice spice/out_stage.spice"
LEGS = ("P", "N")
SUPPLIES = ("VPWR", "VGND")

# Leg N takes the complement of each tap line in place of the true one and back.
LEG_INPUTS = {
    "P": TAPS,
    "N": ("PRE_C", "PRE_T", "MAIN_C", "MAIN_T", "POST_C", "POST_T"),
}

# drawn stage (layout/seg_out.py WIDTH and HEIGHT, layout/out_stage.py ROW_GAP)
COLUMN_UM = 41.455
ROW_UM = 81.6
ROW_GAP_UM = 6.0
GROUP = SEGMENTS // 2
ROWS = ("bottom", "top")

# Until drv_array is drawn, we take the six tap lines to run 10 um outside each row along its
# strip, and the entry at the stage's centre line where the two met4 runs meet.
STRIP_UM = 10.0
RISER_UM = ROW_UM + ROW_GAP_UM / 2 + STRIP_UM


@dataclass(frozen=True)
class Metal:
    name: str
    width_um: float
    sheet_ohm: float
    cap_ff_per_um: float
    tc1: float
    tc2: float

    def ohm(self, length):
        return length / self.width_um * self.sheet_ohm


# Sheet values are the kit's typical ones (libs.tech/ngspice r+c/res_typical__cap_typical.spice,
# temperature coefficients from sky130_fd_pr__model__r+c.model.spice). The 0.15 fF/um covers area
# and fringe over the strip's met1 and the neighbouring tap lines (magic tech, 17.5 to 134 aF/um^2
# area, 38 to 67 aF/um fringe a side, for met2).
MET2 = Metal("met2", 0.5, 0.125, 0.15, 3.161e-3, -7.272e-7)
MET4 = Metal("met4", 1.0, 0.047, 0.15, 3.424e-3, -7.739e-7)
VIA_CUT_OHM = 3.41
VIA_CUTS = 2
VIA_TC = (2.366e-3, -1.025e-5)


def ports():
    return [*TAPS, "PADP", "PADN", *all_select_ports(), *trim_ports(), *SUPPLIES]


def gate_ports(leg, segment):
    return [f"PG{leg}{segment}", f"NG{leg}{segment}"]


def stage_ports():
    gates = [name for leg in LEGS for segment in range(SEGMENTS) for name in gate_ports(leg, segment)]
    return ["PADP", "PADN", *gates, *trim_ports(), *SUPPLIES]


def wrap(words, indent="+ ", width=100):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = indent + word
        else:
            line = f"{line} {word}" if line else word
    lines.append(line)
    return lines


def column(leg, segment):
    """Drawn column of a segment: leg P in columns 0 to 11 of each row, leg N in 12 to 23."""
    return GROUP * LEGS.index(leg) + segment % GROUP


def row(segment):
    return ROWS[segment // GROUP]


def tap_node(line, leg, segment):
    return f"{line.lower()}_{row(segment)}{column(leg, segment)}"


def segment_lines(leg, segment):
    select_out = f"Y{leg}{segment}"
    gate_up, gate_down = gate_ports(leg, segment)
    inputs = [tap_node(line, leg, segment) for line in LEG_INPUTS[leg]]
    return [
        *wrap([f"XSEL{leg}{segment}", *inputs, *select_ports(segment), select_out, *SUPPLIES, "seg_sel"]),
        f"XPRE{leg}{segment} {select_out} {gate_up} {gate_down} {' '.join(SUPPLIES)} predrv",
    ]


def wire_cap(name, node, length, metal, share=1.0):
    value = length * metal.cap_ff_per_um * share
    part = "" if share == 1.0 else ", half of it"
    return [f"* {length:g} um at {metal.cap_ff_per_um} fF/um, {metal.name} {metal.width_um} um area and fringe{part}",
            f"cw_{name} {node} VGND {value:.5g}f"]


def wire_resistor(name, node_a, node_b, ohm, tc, basis):
    return [f"* {basis}", f"rw_{name} {node_a} {node_b} {ohm:.5g} tc1={tc[0]:g} tc2={tc[1]:g}"]


def metal_resistor(name, node_a, node_b, length, metal):
    basis = f"{length:g} um of {metal.name} {metal.width_um} um at {metal.sheet_ohm} ohm/sq"
    return wire_resistor(name, node_a, node_b, metal.ohm(length), (metal.tc1, metal.tc2), basis)


def branch(name, node_a, node_b, length, metal):
    """A run with no tap on it, its capacitance split half to each end."""
    return [*wire_cap(f"{name}_near", node_a, length, metal, 0.5),
            *metal_resistor(name, node_a, node_b, length, metal),
            *wire_cap(f"{name}_far", node_b, length, metal, 0.5)]


def group_order():
    """Group columns from the feed outwards, each with the column it is fed from (None: the feed)."""
    left = [(column, column + 1 if column < GROUP // 2 - 1 else None) for column in range(GROUP // 2 - 1, -1, -1)]
    right = [(column, column - 1 if column > GROUP // 2 else None) for column in range(GROUP // 2, GROUP)]
    return left + right


def tap_line_lines(line):
    """One tap line: entry, a met4 run to each strip, from there a met2 branch to the middle of
    each leg's 12 columns, and the ladder of the 12 column taps each way from that feed."""
    name = line.lower()
    lines = [f"* {line}"]
    for row_name in ROWS:
        riser = f"{name}_{row_name}_met4"
        strip = f"{name}_{row_name}"
        lines += branch(f"{name}_{row_name}_riser", line, riser, RISER_UM, MET4)
        basis = f"via3 and via2, {VIA_CUTS} cuts each at {VIA_CUT_OHM} ohm"
        lines += wire_resistor(f"{name}_{row_name}_via", riser, strip, 2 * VIA_CUT_OHM / VIA_CUTS, VIA_TC, basis)
        for leg in LEGS:
            feed = f"{name}_{row_name}_feed{leg.lower()}"
            lines += branch(f"{name}_{row_name}_feed{leg.lower()}", strip, feed, GROUP / 2 * COLUMN_UM, MET2)
            first = GROUP * LEGS.index(leg)
            for local, inner in group_order():
                node = f"{name}_{row_name}{first + local}"
                source = feed if inner is None else f"{name}_{row_name}{first + inner}"
                length = COLUMN_UM / 2 if inner is None else COLUMN_UM
                lines += metal_resistor(f"{name}_{row_name}{first + local}", source, node, length, MET2)
                lines += wire_cap(f"{name}_{row_name}{first + local}", node, COLUMN_UM, MET2)
    return lines


def netlist():
    lines = [f"* generated by {COMMAND}", *wrap([".subckt", "drv_out", *ports()]), ""]
    for leg in LEGS:
        lines.append(f"* leg {leg} selects and predrivers")
        for segment in range(SEGMENTS):
            lines += segment_lines(leg, segment)
        lines.append("")

    lines.append("* output stage")
    lines += wrap(["XOUT", *stage_ports(), "out_stage"])
    lines.append("")

    # Each column's tap node carries one column pitch of line, so the half pitch past the outer
    # taps is counted there. Resistors are at typical sheet and via values, with the kit's
    # temperature coefficients.
    lines.append("* tap lines")
    for line in TAPS:
        lines += tap_line_lines(line)
        lines.append("")
    lines.append(".ends drv_out")
    return "\n".join(lines) + "\n"


def stage_netlist():
    """Both legs' segments on their pads; the drawn stage's wiring comes from its extraction."""
    lines = [f"* generated by {COMMAND}", *wrap([".subckt", "out_stage", *stage_ports()]), ""]
    for leg in LEGS:
        lines.append(f"* leg {leg}")
        for segment in range(SEGMENTS):
            lines += wrap([f"XSEG{leg}{segment}", *gate_ports(leg, segment), f"PAD{leg}", *trim_ports(),
                           *SUPPLIES, "seg_out"])
        lines.append("")
    lines.append(".ends out_stage")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m voltlaunch.drvgen DRV_OUT OUT_STAGE", file=sys.stderr)
        return 2
    Path(argv[0]).write_text(netlist())
    Path(argv[1]).write_text(stage_netlist())
    return 0


if __name__ == "__main__":
    sys.exit(main())
