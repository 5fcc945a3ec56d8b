# seg_out trim

## How the figures were made

The table comes from the schematic netlist `spice/seg_out.spice`, without extraction or mismatch. `make seg-sweep` runs `benches/seg_out_dc.sp` through `voltlaunch/trimsweep.py` at tt (1.80 V, 25 C), ss (1.71 V, 105 C, res and cap high) and ff (1.89 V, -40 C, res and cap low), with each corner header built from the kit's combined models.

R is V/I of one side alone with the pad held at VDD/2, which is the balance point of the calibration (pull-up against 1200 ohm to ground, pull-down against 1200 ohm to VDD). The code counts enabled trim fingers in binary. The pull-up enables are active low, so PUBk carries the complement of bit k of the pull-up code and PDk carries bit k of the pull-down code. Code 0 is the weak end on both sides.

The spare columns give the share of the code range beyond the chosen code towards each end. The weak-half step is the largest change of R between neighbouring codes from code 0 to code 64, in percent of R. The step at code is the larger of the two steps next to the chosen code, which is what one calibration decision can be off by. Leg figures are one segment divided by 24, and dV/dI is the slope of pad voltage against pad current with the pad between VDD/2 - 0.2 V and VDD/2 + 0.2 V at the chosen code.

## Results

| corner | side | R code 0 | R code 127 | code | R at code | spare weak | spare strong | weak-half step | step at code | leg V/I | leg dV/dI at VDD/2 | leg dV/dI over VDD/2 +-0.2 V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | pull-up | 1739 | 937 | 45 | 1197.0 | 35% | 65% | 1.29% | 0.51% | 49.87 | 56.93 | 53.13 to 62.44 |
| tt | pull-down | 2831 | 875 | 40 | 1203.8 | 31% | 69% | 5.04% | 0.86% | 50.16 | 57.46 | 53.40 to 64.07 |
| ss | pull-up | 2060 | 1156 | 107 | 1199.0 | 84% | 16% | 1.33% | 0.23% | 49.96 | 52.51 | 51.18 to 54.16 |
| ss | pull-down | 4074 | 1152 | 107 | 1201.5 | 84% | 16% | 4.42% | 0.26% | 50.06 | 52.46 | 51.20 to 54.07 |
| ff | pull-up | 1476 | 773 | 18 | 1201.4 | 14% | 86% | 1.48% | 0.96% | 50.06 | 63.84 | 56.31 to 76.27 |
| ff | pull-down | 2012 | 689 | 16 | 1203.7 | 13% | 87% | 5.72% | 2.14% | 50.15 | 65.77 | 56.22 to 95.91 |

All steps are positive, so R falls monotonically with the code on both sides at every corner.

## Sizes

| side | resistor | fixed finger | trim fingers |
|---|---|---|---|
| pull-up | res_generic_po 3 x 40.92 um, 670 ohm at tt | pfet 4.40 / 0.15 | pfet data 0.42 / 0.15 with enable 0.42 / 0.86 and 0.42 / 0.24 for bits 0 and 1, then pairs of 0.68 / 0.15 with m = 1, 2, 4, 8, 16 |
| pull-down | res_generic_po 3 x 42.76 um, 700 ohm at tt | nfet 2.20 / 0.75 | nfet data 0.42 / 0.15 with enable 0.42 / 2.13, 0.90 and 0.29 for bits 0 to 2, then pairs of 0.64 / 0.15 with m = 1, 2, 4, 8 |

Each trim finger is a data device next to the resistor in series with an enable device next to the rail. The upper bits are m-multiples of one pair, so their ratios hold at every corner. The lower bits get their weight from the enable length, and their weights drift with the corner, which shows as uneven steps at the 8-code boundaries (at ff the step from code 7 to 8 is 1.0% against 3.3% around it).

## Against the targets

Every corner reaches 1200 ohm within 0.3% with at least 13% of the code range to spare at each end, so the range target is met on both sides.

The pull-up meets the step target, with at most 1.48% in the weak half (ff). The pull-down does not. Its weak-half step is 4.4 to 5.7%, and at the ff code it is 2.1%. The nfet triode resistance changes by a factor of 2.1 between ss at 105 C and ff at -40 C, and the poly by a factor of 1.54, so the trim conductance has to span about four times between code 13 at ff and code 114 at ss. With binary fingers that makes the unit about 6% of the fixed finger. A first-order model of both sides says that a 1.5% step at code 0 would need the pull-down poly below about 200 ohm, which puts 0.75 V across the nfet and drives it into saturation at ff.

At VDD/2 the leg dV/dI is 52.5 ohm at ss, 57 ohm at tt and 64 to 66 ohm at ff, so only ss is inside the 45 to 55 ohm window. At ff the poly is 19% below nominal, so the transistors carry about half of R with about 0.5 V across them, where dV/dI of a triode device is 1.5 to 1.6 times its V/I. More poly would help at ff, but the poly alone reaches 1200 ohm at ss once it is above about 960 ohm at tt, and the ss range already sets the size of the trim. The pull-down fixed finger uses L 0.75 because a 0.15 um nfet at ff with 0.5 V across has dV/dI near four times its V/I.

Not run here: mismatch samples, the calibration loop, and extraction of the drawn segment.
