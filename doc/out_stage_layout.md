# Output stage layout

The drawn output stage `out_stage` holds the 48 segments of both legs, the pad trunk of each leg, and the straps that join the trim buses and supplies of the two rows. It is drawn by `layout/out_stage.py` (gdstk), which reads `WIDTH`, `HEIGHT` and `PINS` from the segment's own script `layout/seg_out.py` and places its cell `seg_out`. `make layout` writes `build/layout/out_stage.gds`, and `make layout-plot` draws it into `doc/plots/out_stage_layout.png` with KLayout's layout view (`layout/plot_stage.py`, run by `$PYTHON_EXE`, which has the klayout module).

## Placement

The segments sit in two rows of 24 at a pitch of `WIDTH`. The bottom row is placed as drawn, with its PAD pins on its top edge. The top row is mirrored about the x axis, so its PAD pins face down. The rows are 6 um apart, and the two pad trunks run in that gap. In each row the first 12 columns belong to leg P and the last 12 to leg N.

| Port | Segment |
|---|---|
| PGP*k*, NGP*k*, k = 0 to 11 | leg P, bottom row, column k |
| PGP*k*, NGP*k*, k = 12 to 23 | leg P, top row, column k - 12 |
| PGN*k*, NGN*k*, k = 0 to 11 | leg N, bottom row, column 12 + k |
| PGN*k*, NGN*k*, k = 12 to 23 | leg N, top row, column k |

Every segment's PAD, PUB0 to PUB8, PD0 to PD8, VDD and VSS are joined as in `spice/out_stage.spice`, so the order above only decides which gate pins carry which label.

## Segment

`layout/seg_out.py` draws one seg_out as a cell of 41.455 x 81.6 um. Every size of the schematic sits in the `UP` and `DOWN` tables at the top of the script. The pull-up is drawn in the left half, the pull-down in the right half, and the pad-side nets of a side (PAD, UF or DF and the finger ends UC4 to UC8 or DC4 to DC8) are kept in the middle of the cell.

| Part | Pull-up (left half) | Pull-down (right half) |
|---|---|---|
| PAD line | met1 over the twelve strips, 17 um, with a 2 um met1 and met2 pad under the 2.4 um met3 PAD pin | the same line |
| Strips, outside in | UC8, UC7, UC6, UF, UC5, UC4 | DC8, DC7, DC6, DF, DC5, DC4 |
| Fixed switch | right under UF | right under DF |
| Units of bits 8 to 5 | each at its own finger end, under the shorter strips outside it, stacked down towards the left edge | the same towards the right edge |
| Unit of bit 4 | under UC4's end, below the fine block | under DC4's end |
| Fine fingers, fine enables, rail piece | lower left, from the UX line | lower right, from the DX line |
| Supply straps and gate spine | VSS (met1), VDD (met3) and PG (met3) along the left edge | VDD (met1), VSS (met3) and NG (met3) along the right edge |

A coarse unit is the bit's switch with its gate block beyond it, away from the strips. The switch's drains face up to a drain line that runs on in met1 to the finger's end head. Its gates are joined by a poly strip below, and the gate line (UG*k* or DG*k*) runs straight on in met1 to the pass devices of the block beside it, 1 to 5 um. The block holds two rows, the keeper's type level with the switch and the other type above it. The near row has the inverter half, the keeper and the pass device driven by the enable, and the far row the other inverter half and the pass device driven by the inverter's output (UN*k* or DN*k*), which is taken across between the rows on li to a poly contact. The keeper's rail comes from the switch's tap, the other rail from a tap above the far row, and the PG or NG side of the pass devices leaves on a met1 line to the spine at the edge. The pull-up's bit 8 has its 16 fingers in two rows mirrored about their shared drain line, so that unit is 8.3 um wide, no wider than the pull-down's.

A unit's switch sits one strip clearance from its own strip (1.335 um on the pull-up, 1.3 um on the pull-down), under the strips outside it, which end higher. Its drain line is then 1.8 to 5.5 um long (bits 5 to 8), and on bits 7 and 8 more than half of that spans the switch's own drains. The units of bits 8 to 5 still stack down the side, each at least 0.5 um below the one above, and the gate, tap and supply lines run from each unit out to the spine and straps at the edge.

Each enable bus runs across the whole cell on met2, at the height of its block. A unit steps down from its finger end until its bus, its supply stacks and its gate stack all clear the met2 already drawn, and the finger head continues down on met1 to the drain line. The units of bits 6 and 7 sit 2.5 to 4.9 um below their finger ends, held by the unit above them and by the stacks of the fixed switches, which the enable buses must clear, and the units of bit 4 3.1 and 1.8 um, below their own strip's implant. The fixed switches are drawn as before, four fingers around two drains, and their middle nodes UX and DX go down on met3 to the lines of the fine blocks. Their taps reach the tap line of bit 5 on met3, and their gates take a met3 branch from the spine. The fine block and rail pieces are those of the earlier cell, with the rail pieces at the outer end next to the straps. The VDD and VSS rails run on met2 along the bottom edge, and PG and NG come up from their pins at the bottom on met3.

Magic's extraction of the segment alone (`signoff extract` on a configuration that lists only seg_out, capacitance only) gives each pad-side net the wiring below. Each figure is the sum of Magic's capacitors on that net, to substrate and to every other net.

| Net | Pull-up (fF) | Net | Pull-down (fF) |
|---|---|---|---|
| UF | 2.52 | DF | 1.97 |
| UC4 | 0.97 | DC4 | 0.82 |
| UC5 | 0.94 | DC5 | 0.94 |
| UC6 | 1.44 | DC6 | 1.37 |
| UC7 | 1.86 | DC7 | 1.53 |
| UC8 | 1.82 | DC8 | 1.54 |
| PAD (both sides) | 5.88 | | |

The pad-side nets carry 23.6 fF a segment (23.4 fF counting each capacitor between two of them once), against 26.2 fF before the units moved in to their strips and 45.1 fF on the cell before that. PAD holds 5.9 fF of it, most of that in its twelve heads, and the rest of each coarse net is mostly the head at its finger end, the head's continuation down to a unit that sits lower, and the switch's own drain contacts. Behind the switches, UX and DX carry 10.6 and 8.2 fF, mostly on their met3 runs to the fine blocks. The gate nets read 1.0 to 5.4 fF (UG8 the largest, with its two switch rows), and PG and NG carry 20.5 and 20.6 fF each, most of it the 78 um spine and the branches to the units, which the predriver drives. That is about 1 fF more than with the units at the edge, because the gate lines of bits 5 to 7 now start near the middle of the cell.

The stage on this segment reads 1.120, 1.139 and 1.166 pF on the pad node and -13.55, -13.41 and -13.21 dB of SDD22 at tt, ss and ff (`make layout`, then `signoff run signoff/out_stage.toml` on commit 1ac29e6, extracted). That meets the specification's -11 dB and the -12 dB row at every corner, and it is 20, 39 and 66 fF over the 1.1 pF row (`doc/failures.md`).

## Pad trunks

Each leg's trunk is a 5 um met5 strip, 0.5 um clear of both rows, from the first PAD of the leg to the last (457.9 um with the 41.455 um segment). The P and N trunks are 39.56 um apart. The pad node of a leg is the middle of its trunk, where the PADP or PADN label sits, and the pad connects there from above.

Each PAD is reached inside its own footprint: met4 0.25 um inside the PAD's 2.4 um of met3, via3 and one via4 over that met4, and a met5 tab from the via4 to the trunk's centre line. The tabs run to the centre line so that a narrower piece of trunk drawn about that line still reaches every PAD.

We use met5 alone because the trunk's capacitance to substrate is mostly fringe, and every layer added under met5 brought its own fringe with it. In Magic's extraction (the sky130A tech file, `extract all` and `ext2spice cthresh 0` on the flattened stage), a 334 um trunk of met4 9 um wide under met5 7 um wide had 75 fF to substrate, against 52 fF for met5 alone 12 um wide, and met3 landings across the gap added more. The attempts are listed in `doc/failures.md`.

With the present segment, Magic's netlist of the stage (`make layout`) gives each pad node 193.1 fF to substrate and 2.8 fF to the segments' own nets. That is the trunk, its tabs and via stacks, and the PAD line and finger heads of the 24 segments, which hang on the pad directly (5.9 fF a segment by the extraction of the segment alone, 141 fF a leg). The remaining 55 fF or so is the trunk, its tabs and its stacks. The 7 um trunk came to 56.9 fF a leg around a stand-in segment that held only its pins, and narrowing it to 5 um took 7.7 fF off each pad node (Magic's netlist of the stage before and after).

The wiring resistance is measured from the drawn shapes by `make wiring` (`doc/wiring.md`): 0.247 ohm on each leg, from the pad label to the contacts of the fingers of all 24 segments, with the kit's sheet and via values. The replica's copy was set to it (0.247 ohm, `spice/rep_wire.spice`), so the distance is 0.0002 ohm. The leg read 0.156 ohm with the 7 um trunk and the segment's 4 um PAD stack, and the narrower trunk and the fewer cuts of the 2 um stack raised it.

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

`signoff run signoff/out_stage.toml` on the present stage (commit 8c88fe6) passes the sign-off's DRC (the kit's KLayout deck and Magic's full rules) and LVS against `spice/out_stage.spice` with `spice/seg_out.spice`, with an area of 190,561 um^2. The rows and the layout fault are in `signoff/out_stage.toml` and in the README.

The sign-off's DRC does not hold the kit's licon.15, npc at least 0.1 um round every contact on poly: it passed on the drawing of 7bd80d3, whose enable strips had 0.09 um of npc past their end contacts, 192 on the stage by the deck below. The kit's full KLayout deck, `sky130A.lydrc` from `$PDK_ROOT/sky130A/libs.tech/klayout/drc` with `FEOL` set to true in a copy outside the repository, run on the drawn shapes (`build/layout/out_stage.gds`) of 8c88fe6 (`klayout -b -r`, 12 s), reports no licon.15 and no other rule except licon.7. It reports licon.7 on 70 contacts of each segment, which are the 0.19 x 2.0 um contacts of the res_high_po resistors inside rpm, none of them on tap. licon.7 asks 0.12 um of tap round a contact on tap, and the deck reports every contact wider than 0.17 um both ways, on tap or not, so these reports come from the deck and not from the drawing. This run is not part of CI. In CI, `tests/test_layout_seg.py` checks that npc covers 0.1 um round every contact on poly of the segment, taken square, and stands in for licon.15.

`tests/test_layout_stage.py` builds the stage around two stand-in segments and checks the top cell, the 48 references and one label on a pin shape for every port. The layout fault `tests/faults/trunk_too_narrow.patch` draws the PADP trunk at 1.6 um. Measured on the shapes, leg P goes from 0.247 to 0.449 ohm, 0.202 ohm from the replica, and the fault run of the same sign-off catches it on wiring_rep_diff_ohm.
