#!/usr/bin/env python3
# out_stage: 48 seg_out in two facing rows around the PADP and PADN trunks
import sys
from pathlib import Path

import gdstk

MET1, MET2, MET3, MET4, MET5 = (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)
TEXT, PIN = 5, 16

# cut size, spacing, enclosure by the metal below and above (um), each above the kit's minimum
VIAS = {
    (MET1, MET2): ((68, 44), 0.15, 0.17, 0.09, 0.09),
    (MET2, MET3): ((69, 44), 0.2, 0.2, 0.1, 0.1),
    (MET3, MET4): ((70, 44), 0.2, 0.2, 0.1, 0.1),
    (MET4, MET5): ((71, 44), 0.8, 0.8, 0.2, 0.35),
}
# A 0.3 um met2 bus takes one row of via2 with 0.05 um of met2 beside the cut (kit minimum 0.04).
THIN_ENCLOSURE = 0.05
STACK = [MET1, MET2, MET3, MET4, MET5]
GRID = 0.005

# pad trunk
# The trunk is met5 alone, because met4 or met3 stacked under it added more capacitance to
# substrate than it saved in resistance. At each PAD, met4, via3 and via4 stay 0.25 um inside
# the PAD, where they add the least fringe.
TRUNK = 5.0
ROW_CLEARANCE = 0.5
ROW_GAP = TRUNK + 2 * ROW_CLEARANCE
LEG_GAP = 4.0
PAD_INSET = 0.25

# straps at both ends of the rows
# A supply carries at most 43 mA (48 segments at 0.9 mA), shared by the straps at both ends,
# so each end's 12 um of met3 under 12 um of met4 carries 0.9 mA per um of metal width.
END_CLEARANCE = 2.0
SUPPLY_STRAP = 12.0
SUPPLY_SPACING = 2.0
BUS_STRAP = 1.0
BUS_PITCH = 2.0
STRAP_OVERHANG = 0.5
MET2_PAD_SPACING = 0.3
MET2_PAD_MIN = 0.6

SEGMENTS = 12
BITS = 9
SUPPLIES = {"VGND": "VSS", "VPWR": "VDD"}
BUSES = [f"PUB{bit}" for bit in range(BITS)] + [f"PD{bit}" for bit in range(BITS)]


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def via_array(cell, lower, upper, x0, y0, x1, y1, thin=None):
    """Fills the overlap (x0, y0, x1, y1) of two adjacent metals with cuts; returns the count.

    A span too narrow for the usual margin takes one cut if it leaves thin on either side.
    """
    layer, size, spacing, enclose_lower, enclose_upper = VIAS[(lower, upper)]
    margin = max(enclose_lower, enclose_upper)
    pitch = size + spacing

    def count(span):
        if span - 2 * margin - size >= -1e-9:
            return int((span - 2 * margin - size) / pitch + 1e-9) + 1
        if thin is not None and span - 2 * thin - size >= -1e-9:
            return 1
        raise ValueError(f"no room for a {layer} cut in ({x0}, {y0}, {x1}, {y1})")

    count_x = count(x1 - x0)
    count_y = count(y1 - y0)
    start_x = snap((x0 + x1 - (count_x - 1) * pitch - size) / 2)
    start_y = snap((y0 + y1 - (count_y - 1) * pitch - size) / 2)
    for i in range(count_x):
        for j in range(count_y):
            x = start_x + i * pitch
            y = start_y + j * pitch
            rect(cell, layer, x, y, x + size, y + size)
    return count_x * count_y


def via_stack(cell, bottom, top, x0, y0, x1, y1):
    """Cuts from metal bottom up to metal top over one rectangle, with the metals between."""
    levels = STACK[STACK.index(bottom):STACK.index(top) + 1]
    for lower, upper in zip(levels, levels[1:]):
        if upper != top:
            rect(cell, upper, x0, y0, x1, y1)
        thin = THIN_ENCLOSURE if lower == MET2 else None
        via_array(cell, lower, upper, x0, y0, x1, y1, thin=thin)


def clear_span(y0, y1, blocked):
    """Longest part of [y0, y1] at least MET2_PAD_SPACING from every blocked span."""
    free, start = [], y0
    for low, high in sorted(blocked):
        free.append((start, min(low - MET2_PAD_SPACING, y1)))
        start = max(start, high + MET2_PAD_SPACING)
    free.append((start, y1))
    low, high = max(free, key=lambda span: span[1] - span[0])
    if high - low < MET2_PAD_MIN:
        raise ValueError(f"no {MET2_PAD_MIN} um of the met1 rail at {y0} to {y1} is clear of met2")
    return low, high


def label(cell, text, metal, x0, y0, x1, y1):
    """Port text on the metal's text layer over a pin shape of the same metal."""
    rect(cell, (metal[0], PIN), x0, y0, x1, y1)
    cell.add(gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                         layer=metal[0], texttype=TEXT))


def build(library, segment):
    width, height, pins = segment.WIDTH, segment.HEIGHT, segment.PINS
    cell = segment.draw(library)
    top = gdstk.Cell("out_stage")
    library.add(top)
    columns = 2 * SEGMENTS
    row_width = columns * width
    top_origin = 2 * height + ROW_GAP

    def placed(name, column, mirrored):
        layer, datatype, (x0, y0, x1, y1) = pins[name]
        dx = column * width
        if mirrored:
            return (layer, datatype), (x0 + dx, top_origin - y1, x1 + dx, top_origin - y0)
        return (layer, datatype), (x0 + dx, y0, x1 + dx, y1)

    # rows
    for column in range(columns):
        top.add(gdstk.Reference(cell, (column * width, 0)))
        top.add(gdstk.Reference(cell, (column * width, top_origin), x_reflection=True))

    # gate pins
    # Leg P segment k is column k of the bottom row for k < 12 and column k - 12 of the top
    # row above; leg N takes columns 12 to 23 in the same order.
    for leg, first in (("P", 0), ("N", SEGMENTS)):
        for k in range(2 * SEGMENTS):
            column = first + k % SEGMENTS
            mirrored = k >= SEGMENTS
            for gate in ("PG", "NG"):
                metal, box = placed(gate, column, mirrored)
                rect(top, metal, *box)
                label(top, f"{gate}{leg}{k}", metal, *box)

    # pad trunks
    trunk_y0 = height + ROW_CLEARANCE
    trunk_y1 = trunk_y0 + TRUNK
    pad_x0, pad_x1 = pins["PAD"][2][0::2]
    for leg, first in (("P", 0), ("N", SEGMENTS)):
        x0 = max(first * width + pad_x0 + PAD_INSET, first * width + LEG_GAP / 2)
        x1 = min((first + SEGMENTS - 1) * width + pad_x1 - PAD_INSET,
                 (first + SEGMENTS) * width - LEG_GAP / 2)
        rect(top, MET5, x0, trunk_y0, x1, trunk_y1)

        # down to every PAD
        # The met5 tabs run on to the trunk's centre line, so the PADs stay joined to any
        # narrower piece of trunk drawn about that line.
        centre = trunk_y0 + TRUNK / 2
        for column in range(first, first + SEGMENTS):
            for mirrored in (False, True):
                box = placed("PAD", column, mirrored)[1]
                px0, py0 = max(box[0] + PAD_INSET, x0), box[1] + PAD_INSET
                px1, py1 = min(box[2] - PAD_INSET, x1), box[3] - PAD_INSET
                rect(top, MET4, px0, py0, px1, py1)
                via_array(top, MET3, MET4, px0, py0, px1, py1)
                via_array(top, MET4, MET5, px0, py0, px1, py1)
                if mirrored:
                    rect(top, MET5, px0, centre, px1, py1)
                else:
                    rect(top, MET5, px0, py0, px1, centre)

        middle = (x0 + x1) / 2
        label(top, f"PAD{leg}", MET5, middle - 0.5, centre - 0.5, middle + 0.5, centre + 0.5)

    # supply and bus straps, innermost first
    names = list(SUPPLIES) + BUSES
    offsets = {}
    edge = END_CLEARANCE
    for name in names:
        strap = SUPPLY_STRAP if name in SUPPLIES else BUS_STRAP
        offsets[name] = (edge, edge + strap)
        edge += strap + (SUPPLY_SPACING if name in SUPPLIES else BUS_PITCH - BUS_STRAP)

    met2_spans = [placed(strip, 0, mirrored)[1][1::2] for strip in BUSES + list(SUPPLIES.values())
                  for mirrored in (False, True) if pins[strip][:2] == MET2]
    for side in ("left", "right"):
        for name in names:
            near, far = offsets[name]
            if side == "left":
                strap_x0, strap_x1 = -far, -near
                column = 0
            else:
                strap_x0, strap_x1 = row_width + near, row_width + far
                column = columns - 1
            pin = SUPPLIES.get(name, name)
            ends = [placed(pin, column, mirrored) for mirrored in (False, True)]
            strap_y0 = min(box[1] for _, box in ends) - STRAP_OVERHANG
            strap_y1 = max(box[3] for _, box in ends) + STRAP_OVERHANG
            top_metal = MET4 if name in SUPPLIES else MET3
            rect(top, MET3, strap_x0, strap_y0, strap_x1, strap_y1)
            if top_metal == MET4:
                rect(top, MET4, strap_x0, strap_y0, strap_x1, strap_y1)

            for metal, (x0, y0, x1, y1) in ends:
                if side == "left":
                    rect(top, metal, strap_x0, y0, 0, y1)
                else:
                    rect(top, metal, row_width, y0, strap_x1, y1)
                # A met1 rail needs a met2 pad under the strap, which must keep clear of the
                # met2 strips that pass beneath the same strap.
                if metal == MET1:
                    y0, y1 = clear_span(y0, y1, met2_spans)
                via_stack(top, metal, top_metal, strap_x0, y0, strap_x1, y1)

            if side == "left":
                middle = height + ROW_GAP / 2
                label(top, name, top_metal, strap_x0, middle - 1, strap_x1, middle + 1)
    return top


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: out_stage.py OUT.gds")
    sys.path.insert(0, str(Path(__file__).resolve().parent))
    import seg_out

    library = gdstk.Library("out_stage", unit=1e-6, precision=1e-9)
    build(library, seg_out)
    output = Path(sys.argv[1])
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)


if __name__ == "__main__":
    main()
