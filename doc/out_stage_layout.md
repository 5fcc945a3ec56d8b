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

`layout/seg_out.py` draws one seg_out as a cell of 35.05 x 81.185 um. Every size of the schematic sits in the `UP` and `DOWN` tables at the top of the script, so a change of a finger or a switch is one edit there. The pull-up is drawn in the left half with its pfets in nwell, and the pull-down in the right half. The seven pad-side nets of a side (PAD, UF or DF and the finger ends UC4 to UC8 or DC4 to DC8) are kept short, and everything behind a data switch goes down near the rails.

| Part | Pull-up (left half) | Pull-down (right half) |
|---|---|---|
| PAD line | met1 across the top edge, under the PAD pin | the same line |
| Long fingers, bits 4 and 5 | along the left edge | along the right edge |
| Short fingers, bits 6 to 8 | over the top row, from x = 4.4 | over the top row, beside the fixed finger |
| Fixed finger and its switch | near the middle, switch right under the finger end | near the middle, switch right under the finger end |
| Top row | 16 pairs of bit 8 | 8 pairs of bit 8 |
| Middle row | bits 5, 7 and 6 | bits 7, 6 and 5 |
| Fine row | bit 4 and the four fine enables | the four fine enables and bit 4 |
| Fine fingers and rail piece | over the fine row, from the UX line | over the fine row, from the DX line |

Every finger hangs from the PAD line. The strips of bit 8 end about 0.8 um above the top row and reach its drain line on met1, and the strips of bits 6 and 7 reach the middle row's drain lines on met3, about 10 um down. The middle row sits right under the top row, so the finger end of bit 5 reaches its drain on a short met1 run from the head beside it. The fine row is placed with its drain line at the height of the pull-down's bit 4 head, so DC4 is one met1 run and UC4 runs about 7 um down the left edge. Each data switch of a fixed finger is drawn as four fingers around two drains, with its middle node (UX or DX) on both outer contacts and the centre one, so UF and DF have two drain contacts and a 1 um line up to the finger head. The middle node goes down on met3 to the UX or DX line of the fine block. The rail piece lies across the top of that block, from the line to the supply strap.

The fine enables sit right beside their drains, so their gate strip runs above the drain lines, and each fine finger reaches its drain line on met3 past the bus contacts. The trim buses run across the cell on met2 above their rows, one strip a bus, and the VDD and VSS rails run on met2 along the bottom edge. PG and NG come up from their pins at the bottom on met3 and tap every gate line on the way.

Magic's extraction of the segment alone (`signoff extract` on a configuration that lists only seg_out, capacitance only) gives each pad-side net the wiring below. Each figure is the sum of Magic's capacitors on that net, to substrate and to every other net.

| Net | Pull-up (fF) | Net | Pull-down (fF) |
|---|---|---|---|
| UF | 2.14 | DF | 1.59 |
| UC4 | 2.33 | DC4 | 1.33 |
| UC5 | 1.28 | DC5 | 1.32 |
| UC6 | 3.43 | DC6 | 3.01 |
| UC7 | 4.76 | DC7 | 3.87 |
| UC8 | 6.55 | DC8 | 3.86 |
| PAD (both sides) | 9.63 | | |

The stage on this segment reads 1.659 pF on the pad node and -10.66 dB of SDD22 at tt (`make layout`, then `signoff sim signoff/out_stage.toml stage_ac --corner tt`, extracted). That is still over the 1.1 pF row and the -11 dB of the specification (`doc/failures.md`). ss and ff have not been run on it.

The pad-side nets carry 45.1 fF a segment, of which PAD holds 9.6 fF (almost all of it to substrate: the 33 um line, the 20 finger heads and the pin). UC8 is the largest finger end, with 1.9 fF to the PUB8 strip that its drop crosses and a 15 um drain line under 16 pairs. Behind the switches, UX and DX carry 12.6 and 10.1 fF, mostly on their met3 runs to the fine block, and UE8 carries 9.0 fF on the line that joins its 16 pairs under the top row.

## Pad trunks

Each leg's trunk is a 7 um met5 strip, 0.5 um clear of both rows, from the first PAD of the leg to the last (389.45 um with the 35.05 um segment). The P and N trunks are 31.15 um apart. The pad node of a leg is the middle of its trunk, where the PADP or PADN label sits, and the pad connects there from above.

Each PAD is reached inside its own footprint: met4 0.25 um inside the PAD's met3, via3 and via4 arrays over that met4, and a met5 tab from the via4 array to the trunk's centre line. The tabs run to the centre line so that a narrower piece of trunk drawn about that line still reaches every PAD.

We use met5 alone because the trunk's capacitance to substrate is mostly fringe, and every layer added under met5 brought its own fringe with it. In Magic's extraction (the sky130A tech file, `extract all` and `ext2spice cthresh 0` on the flattened stage), a 334 um trunk of met4 9 um wide under met5 7 um wide had 75 fF to substrate, against 52 fF for met5 alone 12 um wide, and met3 landings across the gap added more. The attempts are listed in `doc/failures.md`.

With the present segment, Magic's netlist of the stage (`make layout`) gives each pad node 278.6 fF to substrate and 1.4 fF to the segments' own nets. That is the trunk, its tabs and via stacks, and the PAD line and finger heads of the 24 segments, which now hang on the pad directly (9.6 fF a segment). Built around a stand-in segment that holds only its pins, the same trunk, tabs and stacks came to 56.9 fF a leg against the budget of 60 fF, and the rest is the segments' PAD metal and the fringe that the drawn segments add near their top edge.

The wiring resistance is measured from the drawn shapes by `make wiring` (`doc/wiring.md`): 0.149 ohm on leg P and 0.149 ohm on leg N, from the pad label to the contacts of the fingers of all 24 segments, with the kit's sheet and via values. That is 0.037 ohm from the replica's copy (0.186 ohm). An earlier segment, whose PAD pin sat right over its two series resistors, gave 0.182 ohm.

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

`signoff run signoff/out_stage.toml --only drc,lvs` on the present stage passes DRC in the kit's KLayout deck and Magic's full rules and LVS against `spice/out_stage.spice` with `spice/seg_out.spice`, with an area of 165,660 um^2. The rows and the layout fault are in `signoff/out_stage.toml` and in the README.

`tests/test_layout_stage.py` builds the stage around two stand-in segments and checks the top cell, the 48 references and one label on a pin shape for every port. The layout fault `tests/faults/trunk_too_narrow.patch` draws the PADP trunk at 1.6 um. Measured on the shapes, leg P goes from 0.182 to 0.365 ohm, 0.18 ohm from the replica, and PADP loses 5.3 fF to substrate by the stand-in's extraction.
