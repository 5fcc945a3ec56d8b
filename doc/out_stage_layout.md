# Output stage layout

The drawn output stage `out_stage` holds the 48 segments of both legs, the pad trunk of each leg, and the straps that join the trim buses and supplies of the two rows. It is drawn by `layout/out_stage.py` (gdstk), which reads `WIDTH`, `HEIGHT` and `PINS` from the segment's own script `layout/seg_out.py` and places its cell `seg_out`. `make layout` writes `build/layout/out_stage.gds`, and `make layout-plot` draws it into `doc/plots/out_stage_layout.png` with KLayout's layout view (`layout/plot_stage.py`, run by `$PYTHON_EXE`, which has the klayout module).

## Placement

The segments sit in two rows of 24 at a pitch of `WIDTH`. The bottom row is placed as drawn, with its PAD pins on its top edge. The top row is mirrored about the x axis, so its PAD pins face down. The rows are 8 um apart, and the two pad trunks run in that gap. In each row the first 12 columns belong to leg P and the last 12 to leg N.

| Port | Segment |
|---|---|
| PGP*k*, NGP*k*, k = 0 to 11 | leg P, bottom row, column k |
| PGP*k*, NGP*k*, k = 12 to 23 | leg P, top row, column k - 12 |
| PGN*k*, NGN*k*, k = 0 to 11 | leg N, bottom row, column 12 + k |
| PGN*k*, NGN*k*, k = 12 to 23 | leg N, top row, column k |

Every segment's PAD, PUB0 to PUB8, PD0 to PD8, VDD and VSS are joined as in `spice/out_stage.spice`, so the order above only decides which gate pins carry which label.

## Segment

`layout/seg_out.py` draws one seg_out as a cell of 30.55 x 147 um. The two series resistors lie across the top on either side of the PAD pin, and the NU line (pull-up, left half) and the ND line (pull-down, right half) run on met1 just under them. Every finger hangs from its line: the three long coarse fingers of a side (bits 2 to 4) along the outer edge, and one set in the middle of the half that holds the short fingers of bits 5 to 8 and the fixed finger with its two fine-bit pieces. The four switch rows sit under that set in two pairs, each pair mirrored about its taps, with the pfets of the pull-up on the left in nwell and the nfets of the pull-down on the right. The VDD and VSS rails run under the rows, and the PG and NG pins are at the bottom edge.

| Row | Drains face | Pull-up | Pull-down |
|---|---|---|---|
| 0 | up | bit 6, fixed switch, fine bits 0 and 1 | bit 4, fixed switch, fine bits 0 and 1 |
| 1 | down | bits 7 and 5 | bits 7, 6 and 5 |
| 2 | up | bit 3, 8 pairs of bit 8 | bit 8 |
| 3 | down | bit 2, 8 pairs of bit 8, bit 4 | bits 2 and 3 |

A finger-end net leaves the highest row that holds it on a met3 track beside its drains, crosses on its own met2 track just under its finger's head, and reaches the head on met1. The switches of bits 2 to 4 that sit in the lower pair go down instead, to met2 tracks under the rows, because their fingers end far down the cell, and run along the finger on met1. A net drawn in two rows (UC8 and the middle nodes UE*k*) is joined between the rows on met3. The fixed switches are drawn as four fingers around two drains, which keeps row 0 low and so shortens every route from the rows below it.

The reason for this floorplan is the weight each net has on the pad node. NU and ND sit 200 ohm from the pad and count in full, the finger ends of bits 5 to 8 and the fixed-finger nets nearly so while their switch is off, and the far ends of the long fingers hardly at all, because at 1.25 GHz 10 fF is 13 kohm and those fingers are 30 to 150 kohm. One fF in a segment is 24 fF on a pad node. We measured the weights by removing Magic's capacitors of one group of nets from the extracted netlist of the earlier segment (which had its finger sets at three heights joined by NU and ND spines) and running `stage_ac` at ff on the copy.

| Capacitors removed | Wiring a segment (fF) | Pad node at ff (pF) |
|---|---|---|
| none | | 2.721 |
| NU and ND | 32.1 | 2.182 |
| finger ends and middle nodes of bits 5 to 8 | 63.7 | 2.244 |
| UF1, UF2, UX, DF1, DF2, DX | 34.6 | 2.488 |
| finger ends of bits 2 to 4 | 46.4 | 2.656 |

The wiring column sums Magic's capacitors on each net of the group, so a capacitor between two nets of one group counts twice. On the present segment, removing the capacitors of every UE*k* and DE*k* in the same way takes the pad node at ff from 2.346 to 2.270 pF. Removing every capacitor of the pull-up's nets (NU, UF1, UF2, UX, UC*k*, UE*k*) gives 1.925 pF, and of the pull-down's nets 1.869 pF, so both sides weigh about the same.

The stage on the present segment (`make layout`, then `signoff sim signoff/out_stage.toml stage_ac --corner CORNER`, extracted) reads:

| Corner | Pad node (pF) | SDD22 (dB) |
|---|---|---|
| tt | 2.133 | -8.72 |
| ss | 1.891 | -9.55 |
| ff | 2.346 | -8.21 |

This is still far over the 1.1 pF row and the -12 dB row (`doc/failures.md`). Summed per net over the 48 segments of `build/layout/out_stage_extracted.spice`, a segment still carries about 11 fF on NU and ND together, 73 fF on the finger ends and middle nodes of bits 5 to 8 (UC8 11.7 fF and UE8 9.2 fF the largest) and 29 fF on the fixed-finger nets.

## Pad trunks

Each leg's trunk is a 7 um met5 strip, 0.5 um clear of both rows, from the first PAD of the leg to the last (333.5 um with a 30 um segment and its PAD in the middle). The P and N trunks are 26.5 um apart. The pad node of a leg is the middle of its trunk, where the PADP or PADN label sits, and the pad connects there from above.

Each PAD is reached inside its own footprint: met4 0.25 um inside the PAD's met3, via3 and via4 arrays over that met4, and a met5 tab from the via4 array to the trunk's centre line. The tabs run to the centre line so that a narrower piece of trunk drawn about that line still reaches every PAD.

We use met5 alone because the trunk's capacitance to substrate is mostly fringe, and every layer added under met5 brought its own fringe with it. In Magic's extraction (the sky130A tech file, `extract all` and `ext2spice cthresh 0` on the flattened stage), a 334 um trunk of met4 9 um wide under met5 7 um wide had 75 fF to substrate, against 52 fF for met5 alone 12 um wide, and met3 landings across the gap added more. The attempts are listed in `doc/failures.md`.

With the drawn segment, Magic's netlist of the stage (`make layout`) gives each pad node 103.2 fF to substrate and 9.0 fF to the segments' own nets, which is the trunk, its tabs and via stacks and the 24 PAD pins of the segments together. Built around a stand-in segment that holds only its pins, the same trunk, tabs and stacks came to 56.9 fF a leg against the budget of 60 fF, and the rest is the segments' PAD metal and the fringe that the drawn segments add near their top edge.

The wiring resistance is measured from the drawn shapes by `make wiring` (`doc/wiring.md`): 0.182 ohm on each leg, from the pad label to the 24 segments' series-resistor contacts, with the kit's sheet and via values. A first estimate with the trunk as a line and the 24 segments as equal loads gave 0.14 ohm, and 0.28 ohm for the via stack and tab of one PAD (48 via3, 2 via4), which is in series with that segment alone.

## Straps

At both ends of the rows, every row strip is carried out on its own layer to a vertical strap that joins the bottom row to the top row.

| Strap | Layers | Width | Joins |
|---|---|---|---|
| VGND | met3 and met4 | 12 um | VSS of both rows |
| VPWR | met3 and met4 | 12 um | VDD of both rows |
| PUB0 to PUB8, PD0 to PD8 | met3 | 1 um at a 2 um pitch | each trim bus of both rows |

The supply straps are nearest the rows, 2 um out, and the bus straps lie beyond them. A supply carries at most 43 mA (48 segments at 0.9 mA), shared by the two ends. A met1 rail gets a met2 pad under its strap, kept 0.3 um from every met2 strip that passes beneath, and the script stops if less than 0.6 um of the rail is left for it.

## Labels

Every port of `spice/out_stage.spice` has one label in the top cell: the text on the metal's label layer (70/5, 71/5 or 72/5) over a pin shape on its pin layer (70/16, 71/16 or 72/16), over drawn metal.

| Ports | Metal | Place |
|---|---|---|
| PADP, PADN | met5 | middle of the trunk |
| PGP*k*, NGP*k*, PGN*k*, NGN*k* | met3 | the segment's PG or NG pin, copied into the top cell |
| PUB0 to PUB8, PD0 to PD8 | met3 | the left bus strap, in the gap between the rows |
| VPWR, VGND | met4 | the left supply strap, in the gap between the rows |

## Checks

`signoff run signoff/out_stage.toml` on the drawn stage passes DRC in the kit's KLayout deck and Magic's full rules, LVS against `spice/out_stage.spice` with `spice/seg_out.spice`, and pex, with an area of 260,690 um^2. The rows and the layout fault are in `signoff/out_stage.toml` and in the README.

`tests/test_layout_stage.py` builds the stage around two stand-in segments and checks the top cell, the 48 references and one label on a pin shape for every port. The layout fault `tests/faults/trunk_too_narrow.patch` draws the PADP trunk at 1.6 um. Measured on the shapes, leg P goes from 0.182 to 0.365 ohm, 0.18 ohm from the replica, and PADP loses 5.3 fF to substrate by the stand-in's extraction.
