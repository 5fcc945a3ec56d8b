# seg_out trim

## Design

Each segment has a pull-up and a pull-down of about 1200 ohm, so 24 segments in parallel make a 50 ohm leg. Each side starts at the pad with a series res_generic_po resistor of 200 ohm (3 um wide). Behind it sit a fixed finger and seven coarse trim fingers in parallel, and the two fine trim bits sit inside the fixed finger.

| Part | Pull-up | Pull-down |
|---|---|---|
| series resistor | 200 ohm, 3 x 12.2 um | 200 ohm, 3 x 12.2 um |
| fixed finger | 1175 ohm of 2 um poly, pfet 12.48 / 0.15 | 1490 ohm of 2 um poly, nfet 8.06 / 0.20 |
| fine bits 0 and 1 | pfet 0.68 and 0.69 / 0.15 across 140 and 200 ohm of the fixed finger | nfet 0.44 / 0.15 across 105 and 150 ohm |
| coarse bits 2 to 8 | 0.35 um poly, 10.3 um for bit 8 and twice as long for each lower bit, data pfet with an enable pfet next to VDD | the same with nfets, 10.6 um for bit 8 |
| coarse switches | bits 4 to 8 are m = 1 to 16 of one pair (data 0.42 / 0.15, enable 1.35 / 0.15), bits 2 and 3 minimum pairs | bits 5 to 8 are m = 1 to 8 of one pair (data 0.55 / 0.20, enable 0.84 / 0.15), bits 2 to 4 minimum pairs |

The coarse fingers carry the range. The kit's poly moves with its own corner, with temperature and with a width bias that follows the transistor corner, so the segment spreads by about 1.5 times between ff and ss. The fingers give the parallel part a binary conductance, and because every coarse finger is poly of one width with switches scaled to its conductance, a step keeps its size in percent at every corner. The switches of bits 4 to 8 (pull-up) and 5 to 8 (pull-down) are multiples of one device pair, so their ratios hold too. The smallest coarse bits use minimum pairs, and their poly is made 11 to 24% longer than the binary length to land on weight at tt.

The fine bits are single transistors that shunt the last poly pieces of the fixed finger. A shunt of a few kohm across 100 to 200 ohm of poly moves the finger by one or two steps while it carries a few percent of the finger current with millivolts across it. Its weight follows the transistor and not the poly, so it drifts between 0.7 and 1.7 of a step over the corners and crossings. Two fine bits keep that drift below two steps at the bit-2 and bit-3 boundaries, where three bits gave up to 4 steps.

Each coarse finger is ordered poly, data switch, enable, rail. The enable is stacked because gating the drive of each finger would add a gate a finger in each of the 48 segments. The enables sit next to the rail and are wider than the data switches, so the data switches keep nearly the full gate drive. A segment holds 34 transistors.

The data switches load PG and NG as follows, against the cell before the 9-bit trim (same pad at VDD/2, codes at the tt calibration point, from a gate-charge run at tt):

| Gate | 9-bit seg_out | 7-bit seg_out | Change |
|---|---|---|---|
| PG | 24.1 fF | 24.3 fF | -1% |
| NG | 25.4 fF | 21.9 fF | +16% |

## Ports

| Port | Function |
|---|---|
| PG | pull-up data gate, low turns the pull-up on |
| NG | pull-down data gate, high turns the pull-down on |
| PAD | leg pad |
| PUB0 to PUB8 | complement of pull-up code bit 0 to 8, low enables the finger |
| PD0 to PD8 | pull-down code bit 0 to 8, high enables the finger |
| VDD, VSS | supplies |

Code 0 is the weakest on both sides and the codes are binary.

## How the figures were made

All figures on this page are from the schematic netlist `spice/seg_out.spice` without extraction or mismatch, made by `make seg-sweep` (`python3 -m voltlaunch.trimsweep`). It runs `benches/seg_out_dc.sp` at tt, ss and ff and at the four crossings of `voltlaunch.kit.CROSSINGS`, two corners at a time. For each of the 512 codes of each side the deck sweeps the pad from VDD/2 - 0.5 V to VDD/2 + 0.5 V in 50 mV steps with the other side off, and prints the transistor share of the dissipation with the pad at VDD/2 (one minus the power in the poly over the power in the side).

The pull-up's V/I is taken at its balance point against 1200 ohm to ground, and the pull-down's at VDD/2, where it balances against the calibrated pull-up. The script fits a cubic spline to each current curve and takes dV/dI from its slope. The pad levels are the FFE-off setting (17 and 7 segments pulling up) and the long preset (24, 15, 9 and 0), each solved with the leg into 50 ohm to VDD/2, which is the 100 ohm differential load with both legs mirrored. The ratio of a side is its segment dV/dI at every level where it drives, over its V/I at the balance point.

The calibrated codes come from the two-step calibration with taps set from the mean ratios r_pu and r_pd over all corners, crossings and levels: the pull-up lands on 1200/r_pu ohm, and the pull-down on the pull-up's actual value times r_pu/r_pd. The mean ratios are recomputed at the calibrated codes until they settle. Spare is the share of the code range beyond the calibrated code towards each end. The weak-half step is the largest change of R between neighbouring codes from code 0 to 256, and the step at the code is the larger of the two steps next to the calibrated code.

## Results

The run took about 9 minutes on two cores. The ff sweeps at -40 C take about five minutes each, because the pull-down's fixed nfet has only about 40 mV across it there and the kit model needs gmin stepping at every DC point. The other corners take about one minute.

Every side at every corner and crossing, at its calibrated code (leg figures are one segment over 24):

| corner | side | R code 0 | R code 511 | code | V/I at balance | spare weak | spare strong | weak-half step | step at code | leg dV/dI of the side | dV/dI over V/I | transistor share at code | largest transistor share |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | pull-up | 1662 | 868 | 215 | 1176.9 | 42% | 58% | 0.43% | 0.12% | 48.99 to 50.75 | 0.999 to 1.035 | 19.9% | 20.5% |
| tt | pull-down | 1812 | 845 | 214 | 1191.4 | 42% | 58% | 0.61% | 0.14% | 49.63 to 50.17 | 1.000 to 1.011 | 10.1% | 11.2% |
| ss | pull-up | 2063 | 1104 | 436 | 1176.5 | 85% | 15% | 0.35% | 0.13% | 48.99 to 50.42 | 0.999 to 1.029 | 18.9% | 19.3% |
| ss | pull-down | 2300 | 1112 | 436 | 1191.7 | 85% | 15% | 0.61% | 0.16% | 49.64 to 50.38 | 1.000 to 1.015 | 12.2% | 12.6% |
| ff | pull-up | 1365 | 699 | 76 | 1177.6 | 15% | 85% | 0.48% | 0.39% | 49.02 to 50.73 | 0.999 to 1.034 | 18.9% | 21.4% |
| ff | pull-down | 1465 | 661 | 84 | 1194.1 | 16% | 84% | 0.65% | 0.23% | 49.75 to 50.04 | 1.000 to 1.006 | 7.2% | 9.9% |
| ss_cold | pull-up | 1860 | 1000 | 332 | 1177.2 | 65% | 35% | 0.52% | 0.25% | 48.96 to 51.81 | 0.998 to 1.056 | 21.1% | 21.7% |
| ss_cold | pull-down | 1970 | 940 | 287 | 1192.4 | 56% | 44% | 0.63% | 0.35% | 49.67 to 50.15 | 1.000 to 1.009 | 8.8% | 9.5% |
| ff_hot_low | pull-up | 1560 | 792 | 156 | 1177.2 | 31% | 69% | 0.47% | 0.31% | 49.02 to 50.63 | 0.999 to 1.032 | 19.8% | 21.0% |
| ff_hot_low | pull-down | 1731 | 791 | 177 | 1191.8 | 35% | 65% | 0.56% | 0.13% | 49.60 to 50.40 | 0.999 to 1.015 | 12.5% | 14.1% |
| ss_rc_low | pull-up | 1651 | 889 | 227 | 1178.0 | 44% | 56% | 0.53% | 0.32% | 49.02 to 51.50 | 0.999 to 1.049 | 23.5% | 24.1% |
| ss_rc_low | pull-down | 1788 | 878 | 230 | 1192.8 | 45% | 55% | 0.56% | 0.08% | 49.67 to 50.84 | 0.999 to 1.023 | 14.5% | 16.0% |
| ff_rc_high | pull-up | 1721 | 875 | 226 | 1177.5 | 44% | 56% | 0.26% | 0.15% | 49.04 to 50.18 | 0.999 to 1.023 | 16.6% | 17.1% |
| ff_rc_high | pull-down | 1907 | 851 | 224 | 1193.3 | 44% | 56% | 0.57% | 0.34% | 49.72 to 49.95 | 1.000 to 1.005 | 6.9% | 7.8% |

The leg's dV/dI at each pad level after calibration, in ohm, with the number of segments pulling up:

| corner | pull-up code | pull-down code | 17 up | 7 up | 24 up | 15 up | 9 up | 0 up | worst |
|---|---|---|---|---|---|---|---|---|---|
| tt | 215 | 214 | 49.78 | 50.10 | 48.99 | 49.93 | 50.12 | 49.63 | 48.99 |
| ss | 436 | 436 | 49.76 | 50.06 | 48.99 | 49.89 | 50.08 | 49.64 | 48.99 |
| ff | 76 | 84 | 49.75 | 50.11 | 49.02 | 49.90 | 50.12 | 49.75 | 49.02 |
| ss_cold | 332 | 287 | 49.97 | 50.41 | 48.96 | 50.17 | 50.44 | 49.67 | 48.96 |
| ff_hot_low | 156 | 177 | 49.83 | 50.11 | 49.02 | 49.98 | 50.15 | 49.60 | 49.02 |
| ss_rc_low | 227 | 230 | 50.16 | 50.49 | 49.02 | 50.36 | 50.56 | 49.67 | 49.02 |
| ff_rc_high | 226 | 224 | 49.60 | 49.92 | 49.04 | 49.71 | 49.91 | 49.72 | 49.04 |

The mean ratios over the seven corners, both sides' levels and the calibrated codes are r_pu = 1.0192 and r_pd = 1.0063. Every pull-up ratio lies within 3.64% of its mean and every pull-down ratio within 1.66%. The calibration taps that follow are 0.5048 and 0.5032 of VDD.

## Against the targets

Every side of every corner and crossing reaches its calibration target with at least 15% of the code range to spare at both ends. The tightest are ss (code 436 of 511 on both sides) and ff (76 and 84). The largest step in the weak half is 0.65% (ff pull-down), below the 0.75% limit. R falls monotonically with the code on both sides at every corner and crossing except the ff_rc_high pull-down, where the fine bits weigh about 1.6 steps and R rises by up to 1.1 steps at 96 of the codes that carry into bit 2.

The transistors hold at most 24.1% of R (ss_rc_low pull-up), below 30% at every corner and code. This keeps the ratio of dV/dI to V/I between 0.998 and 1.056 on the pull-up and between 0.999 and 1.023 on the pull-down, so after calibration the leg's dV/dI is 48.96 to 50.56 ohm at every level, corner and crossing, inside 45 to 55 ohm. The largest departures are the 24:0 level of the long preset, where the pull-ups carry the full leg current with only 0.45 V across them, and the 9:15 level at ss_rc_low, where the pfets are weakest against the poly.

## Edges

The predriver is unchanged. Its PG load is the same as before and its NG load 16% higher. In a one-segment edge bench at tt (predrv into one seg_out, leg load scaled by 24, pad at 1200 ohm to VDD/2) the pad edges of the 7-bit cell were 48 ps (fall) and 51 ps (rise) and those of this cell are 89 ps and 100 ps, 20-80%. The slower edges come from the poly of the coarse fingers (the long thin fingers of bits 2 to 4 put about 25 fF a side on the node behind the series resistor) and from the junctions of the fixed finger's switch behind its poly.

`make drv-tran` (drv_out at tt with FFE off, codes 215 and 214, schematic) gives:

| Figure | This cell | Before the 9-bit trim |
|---|---|---|
| launched swing | 756 mVppd | 795 mVppd |
| pad rise, 20-80% | 123.7 ps | within 2% of the fall |
| pad fall, 20-80% | 110.1 ps | within 2% of the rise |
| P/N skew | 22.1 ps | 1.6 ps |

The rise and fall now differ by 12%, against about 2% before, and the P/N skew is 22 ps, against the 3 ps budget. A sizing with more pfet and less nfet (pull-up share 17%, pull-down 15%) gave 97 ps rise, 154 ps fall and -5.9 ps of skew, so the split of the transistor share between the sides moves rise, fall and skew together and can't match both. The skew trim of the predriver's input stage was set for the 7-bit cell and has not been set again.

## Not run here

Mismatch samples, the calibration loop at transistor level, return loss with the new node capacitance, and extraction of the drawn segment were not run for this cell.
