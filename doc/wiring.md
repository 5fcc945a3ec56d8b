# Pad wiring and poly heads of the drawn stage

The extraction of `out_stage` holds capacitance only, so the resistance between a pad and its 24 segments shows up in no simulated figure. That resistance adds in series with the whole leg, and the replica in `cal_front` carries a copy of it (`spice/rep_wire.spice`, the leg's wiring scaled by 24), so the drawn wiring must stay below 0.5 ohm and within 0.1 ohm of the copy. We measure it from the drawn shapes with `voltlaunch/wiring.py`:

```
make wiring                                   # on build/layout/out_stage.gds
python3 -m voltlaunch.wiring path/to/out_stage.gds
```

## What is measured

A leg's wiring is the resistance from its pad label (PADP or PADN in the top cell) to all the poly contacts on the pad side of its segments' series resistors, with every one of those contacts held at the same potential. The poly contacts themselves belong to the resistor heads and are counted there, not in the wiring.

The net is found by connectivity. Starting from the shape under the label, the script follows every overlapping shape on the same layer and every cut (mcon, via, via2, via3, via4) whose centre lies on it, down to li. The sinks are the licon cuts under that li which sit on poly. A licon on diffusion is not a sink, and the script notes how many it found.

Each layer of the net is then rasterised on its own grid (0.05 um on li, 0.1 um on met1 and met2, 0.25 um on met3, 0.5 um on met4 and met5). Every cell keeps the fraction of its area that the metal covers, and neighbouring cells are joined by the sheet conductance scaled by those fractions, so a run along either axis keeps its exact width at any pitch. Each cut is its own resistor, split into two halves that spread over the cells it overlaps above and below. The label is a single cell, as in Magic, so the figure includes the spreading resistance around it. The grid is solved with a sparse direct solve. A 48-segment test stage of two rows about a met3 to met5 trunk takes about 10 s, and halving every pitch moved its figure by 1.6 %.

The head figures count the licon cuts on every head of every res_generic_po in the stage, that is poly under the resistor marker (66/13) and outside the res_high_po and res_xhigh_po implants. Bare poly that joins two resistor bodies without a contact is taken as a link and not as a head. A head with no contact at all stops the run.

## Figures

| Figure | Meaning | Limit |
|---|---|---|
| `wiring_p_ohm`, `wiring_n_ohm` | pad label to the leg's poly contacts | |
| `wiring_ohm` | the larger of the two legs | 0.5 ohm |
| `rep_wire_ohm` | the replica resistor's squares at the met4 sheet, divided by 24 | |
| `wiring_rep_diff_ohm` | the larger distance of a leg from `rep_wire_ohm` | 0.1 ohm |
| `head_contacts_min` | fewest contacts on one res_generic_po head | |
| `head_ohm_max` | poly contact resistance over `head_contacts_min` | |

Sheet, cut and poly contact resistances are the nominal values of the extract section of `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech` (for example 0.047 ohm/sq on met4, 0.38 ohm a via4 and 152 ohm a poly contact). The replica uses the same met4 sheet, which is also the typical sheet of the kit's SPICE model of res_generic_m4, so the comparison is between squares. Both follow the metal's corner together.

The run stops with a message and a non-zero exit on a missing or unreadable GDS, a missing label, a label on no shape, a leg with no poly contact, the two legs on one net, a value missing from the tech file, a grid that loses a contact, and a grid without a solution.

## The drawn stage

On the drawn stage (`make layout`, then `make wiring`, commit 1ac29e6) each leg reads 0.247 ohm: 0.24687 ohm for PADP and 0.24689 ohm for PADN, with the 5 um trunk and the segment's 2 um PAD stack. The replica was set to that figure, 126 squares of met4, so `rep_wire_ohm` is 0.247 ohm and the distance 0.0001 ohm. Every res_generic_po head holds at least 18 contacts, so the largest head is 8.4 ohm. In the sign-off (`signoff/out_stage.toml`, bench `wiring`) the script also reads the stage's netlist from `$SIGNOFF_NETLIST` and fails unless every port of out_stage has a label in the top cell, so the figures belong to the cell that the benches simulate.

The layout fault `tests/faults/trunk_too_narrow.patch` draws the PADP trunk at the met5 minimum width of 1.6 um over its whole length. Leg P then reads 0.449 ohm, still under 0.5 ohm, and 0.202 ohm from the replica, which row wiring_rep_diff_ohm catches (`signoff run signoff/out_stage.toml`, commit 1ac29e6). The narrow trunk has less capacitance, so the return loss would not have shown it.

## Tests

`python3 -m pytest -q tests/test_wiring.py` builds small layouts with gdstk: met4 strips of known squares in both directions (within 1 % of squares times sheet plus the via stack), mcon arrays of two and four cuts between a met1 plate and li, two legs of unequal length in both orders, a strip with a narrowed stretch, resistor heads of unequal contact counts in both orders, a head drawn as two abutting shapes, and the failures listed above.
