# seg_out trim

## Design

Each segment has a pull-up and a pull-down of about 1200 ohm, so 24 segments in parallel make a 50 ohm leg. Each side starts at the pad with a series res_generic_po resistor of 200 ohm (1.5 um wide). Behind it sit a fixed finger and seven coarse trim fingers in parallel, and the two fine trim bits sit inside the fixed finger.

| Part | Pull-up | Pull-down |
|---|---|---|
| series resistor | 200 ohm, res_generic_po 1.5 x 6.0 um | 200 ohm, res_generic_po 1.5 x 6.0 um |
| fixed finger | 1175 ohm of 1 um res_generic_po, pfet 12.48 / 0.15 | 1490 ohm of 1 um res_generic_po, nfet 8.06 / 0.20 |
| fine bits 0 and 1 | pfet 0.68 and 0.69 / 0.15 across 140 and 200 ohm of the fixed finger | nfet 0.44 / 0.15 across 105 and 150 ohm |
| coarse bits 2 to 5 | res_high_po 0.35 um, 123.1, 60.0, 26.2 and 12.6 um | res_high_po 0.35 um, 137.6, 66.9, 30.0 and 13.0 um |
| coarse bits 6 to 8 | 1, 2 and 4 strips of one 6.76 kohm unit (res_high_po 0.35 x 5.83 um) | 1, 2 and 4 strips of 6.94 kohm (0.35 x 6.01 um) |
| coarse switches | data pfet with an enable pfet next to VDD; bits 4 to 8 m = 1 to 16 of one pair (data 0.50 / 0.15, enable 1.35 / 0.15), bits 2 and 3 minimum pairs | bits 5 to 8 m = 1 to 8 of one pair (data 0.55 / 0.20, enable 0.84 / 0.15), bits 2 to 4 minimum pairs |

Every capacitance inside a segment reaches the pad through a few hundred ohm at most, so at 1.25 GHz the 24 segments of a leg act as one capacitance on the pad node. The first 9-bit cell built the coarse fingers of 48 ohm/sq poly, 0.35 um wide and up to 840 um long, and the return loss fell to -7.1 dB. The coarse fingers are now res_high_po (325 ohm/sq at tt), which needs a seventh of the area for the same resistance, and the series and fixed resistors are narrower. Each finger keeps the resistance that the earlier cell's finger had at tt, so the switches and the fit of bits 2 to 4 carry over.

res_high_po moves less than res_generic_po over the corners (by 0.86 to 1.15 of its tt value against 0.77 to 1.34 for 0.35 um res_generic_po, from tt to ff and ss), so the coarse fingers are relatively stronger at ss and weaker at ff, which eases the range. It also changes the transistor share. At ss and -40 C the fingers now grow less than the switches, and with the earlier 0.42 um data pfets the pull-up's dV/dI reached 1.066 times its V/I, more than 4% from the mean. The data pfets of bits 4 to 8 are therefore 0.50 um.

Every coarse finger is 0.35 um, so the width bias of the transistor corner moves them alike. The heads of res_high_po have no temperature coefficient and a unit strip's heads are 14% of it, against under 1% for bit 2. Bits 6 to 8 are strips of one unit, so they track each other exactly, and bits 2 to 5 (60 of the 511 codes) drift against them by under 0.5% over temperature.

The coarse fingers carry the range. The kit's poly moves with its own corner, with temperature and with a width bias that follows the transistor corner, so the segment spreads by about 1.5 times between ff and ss. The fingers give the parallel part a binary conductance, and because every coarse finger is poly of one width with switches scaled to its conductance, a step keeps its size in percent at every corner. The switches of bits 4 to 8 (pull-up) and 5 to 8 (pull-down) are multiples of one device pair, so their ratios hold too. The smallest coarse bits use minimum pairs, and their poly is made 11 to 24% longer than the binary length to land on weight at tt.

The fine bits are single transistors that shunt the last poly pieces of the fixed finger. A shunt of a few kohm across 100 to 200 ohm of poly moves the finger by one or two steps while it carries a few percent of the finger current with millivolts across it. Its weight follows the transistor and not the poly, so it drifts between 0.7 and 1.7 of a step over the corners and crossings. Two fine bits keep that drift below two steps at the bit-2 and bit-3 boundaries, where three bits gave up to 4 steps.

Each coarse finger is ordered poly, data switch, enable, rail. The enable is stacked because gating the drive of each finger would add a gate a finger in each of the 48 segments. The enables sit next to the rail and are wider than the data switches, so the data switches keep nearly the full gate drive. A segment holds 34 transistors.

The data switches load PG and NG as follows, against the cell before the 9-bit trim (same pad at VDD/2, codes at the tt calibration point, from a gate-charge run at tt):

| Gate | 9-bit seg_out | 7-bit seg_out | Change |
|---|---|---|---|
| PG | 24.1 fF | 24.3 fF | -1% |
| NG | 25.4 fF | 21.9 fF | +16% |

The table is from the cell with 48 ohm/sq coarse fingers and 0.42 um data pfets. The 0.50 um data pfets of bits 4 to 8 add 2.5 um of gate to PG, about 9% of its width, and the gate-charge run was not repeated.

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

All figures on this page are from the schematic netlist `spice/seg_out.spice` without extraction or mismatch, made by `make seg-sweep` (`python3 -m voltlaunch.trimsweep`). It runs `benches/seg_out_dc.sp` at tt, ss and ff and at the four crossings of `voltlaunch.kit.CROSSINGS`, all at once. For each of the 512 codes of each side the deck sweeps the pad from VDD/2 - 0.5 V to VDD/2 + 0.5 V in 50 mV steps with the other side off, and prints the transistor share of the dissipation with the pad at VDD/2 (one minus the power in the poly over the power in the side).

The pull-up's V/I is taken at its balance point against 1200 ohm to ground, and the pull-down's at VDD/2, where it balances against the calibrated pull-up. The script fits a cubic spline to each current curve and takes dV/dI from its slope. The pad levels are the FFE-off setting (17 and 7 segments pulling up) and the long preset (24, 16, 8 and 0), each solved with the leg into 50 ohm to VDD/2, which is the 100 ohm differential load with both legs mirrored. The ratio of a side is its segment dV/dI at every level where it drives, over its V/I at the balance point.

The calibrated codes come from the two-step calibration with taps set from the mean ratios r_pu and r_pd over all corners, crossings and levels: the pull-up lands on 1200/r_pu ohm, and the pull-down on the pull-up's actual value times r_pu/r_pd. The mean ratios are recomputed at the calibrated codes until they settle. Spare is the share of the code range beyond the calibrated code towards each end. The weak-half step is the largest change of R between neighbouring codes from code 0 to 256, and the step at the code is the larger of the two steps next to the calibrated code.

## Results

The run took 8 minutes with the seven corners at once on a shared eight-core machine. The ff sweeps at -40 C take about five minutes each, because the pull-down's fixed nfet has only about 40 mV across it there and the kit model needs gmin stepping at every DC point. The other corners take about one minute.

Every side at every corner and crossing, at its calibrated code (leg figures are one segment over 24):

| corner | side | R code 0 | R code 511 | code | V/I at balance | spare weak | spare strong | weak-half step | step at code | leg dV/dI of the side | dV/dI over V/I | transistor share at code | largest transistor share |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | pull-up | 1662 | 853 | 205 | 1178.4 | 40% | 60% | 0.43% | 0.11% | 49.06 to 50.58 | 0.999 to 1.030 | 18.8% | 19.4% |
| tt | pull-down | 1812 | 845 | 214 | 1191.7 | 42% | 58% | 0.61% | 0.14% | 49.64 to 50.18 | 1.000 to 1.011 | 10.1% | 11.2% |
| ss | pull-up | 2082 | 1040 | 379 | 1177.9 | 74% | 26% | 0.47% | 0.18% | 49.04 to 50.53 | 0.999 to 1.030 | 19.2% | 19.2% |
| ss | pull-down | 2325 | 1060 | 393 | 1191.6 | 77% | 23% | 0.64% | 0.08% | 49.62 to 50.59 | 1.000 to 1.019 | 13.6% | 14.0% |
| ff | pull-up | 1353 | 707 | 75 | 1178.4 | 15% | 85% | 0.39% | 0.31% | 49.06 to 50.80 | 0.999 to 1.035 | 18.9% | 19.4% |
| ff | pull-down | 1449 | 687 | 89 | 1192.3 | 17% | 83% | 0.57% | 0.23% | 49.68 to 49.94 | 1.000 to 1.005 | 7.1% | 9.2% |
| ss_cold | pull-up | 1877 | 963 | 304 | 1178.4 | 59% | 41% | 0.60% | 0.21% | 49.01 to 51.80 | 0.998 to 1.055 | 20.9% | 21.3% |
| ss_cold | pull-down | 1992 | 913 | 270 | 1192.7 | 53% | 47% | 0.68% | 0.14% | 49.68 to 50.23 | 1.000 to 1.011 | 9.2% | 10.1% |
| ff_hot_low | pull-up | 1546 | 786 | 150 | 1178.7 | 29% | 71% | 0.42% | 0.13% | 49.08 to 50.66 | 0.999 to 1.032 | 19.3% | 19.7% |
| ff_hot_low | pull-down | 1714 | 802 | 180 | 1191.3 | 35% | 65% | 0.56% | 0.27% | 49.58 to 50.31 | 0.999 to 1.014 | 12.0% | 13.7% |
| ss_rc_low | pull-up | 1665 | 835 | 197 | 1178.1 | 39% | 61% | 0.65% | 0.09% | 49.03 to 51.43 | 0.999 to 1.048 | 23.2% | 24.1% |
| ss_rc_low | pull-down | 1806 | 839 | 211 | 1193.8 | 41% | 59% | 0.72% | 0.42% | 49.70 to 51.18 | 0.999 to 1.029 | 15.7% | 17.7% |
| ff_rc_high | pull-up | 1705 | 892 | 234 | 1177.5 | 46% | 54% | 0.24% | 0.15% | 49.04 to 49.99 | 1.000 to 1.019 | 15.2% | 15.4% |
| ff_rc_high | pull-down | 1886 | 889 | 246 | 1191.7 | 48% | 52% | 0.45% | 0.21% | 49.65 to 49.87 | 1.000 to 1.004 | 6.7% | 7.2% |

The leg's dV/dI at each pad level after calibration, in ohm, with the number of segments pulling up:

| corner | pull-up code | pull-down code | 17 up | 7 up | 24 up | 16 up | 8 up | 0 up | worst |
|---|---|---|---|---|---|---|---|---|---|
| tt | 205 | 214 | 49.78 | 50.06 | 49.06 | 49.84 | 50.07 | 49.64 | 49.06 |
| ss | 379 | 393 | 49.87 | 50.14 | 49.04 | 49.95 | 50.16 | 49.62 | 49.04 |
| ff | 75 | 89 | 49.76 | 50.07 | 49.06 | 49.83 | 50.08 | 49.68 | 49.06 |
| ss_cold | 304 | 270 | 50.02 | 50.43 | 49.01 | 50.12 | 50.46 | 49.68 | 49.01 |
| ff_hot_low | 150 | 180 | 49.85 | 50.09 | 49.08 | 49.92 | 50.11 | 49.58 | 49.08 |
| ss_rc_low | 197 | 211 | 50.24 | 50.57 | 49.03 | 50.35 | 50.62 | 49.70 | 49.03 |
| ff_rc_high | 234 | 246 | 49.53 | 49.81 | 49.04 | 49.58 | 49.81 | 49.65 | 49.04 |

The mean ratios over the seven corners, both sides' levels and the calibrated codes are r_pu = 1.0186 and r_pd = 1.0070. Every pull-up ratio lies within 3.56% of its mean and every pull-down ratio within 2.17%. The calibration taps that follow are 0.5046 and 0.5029 of VDD.

## Against the targets

Every side of every corner and crossing reaches its calibration target with at least 15% of the code range to spare at both ends. The tightest are ff (codes 75 and 89 of 511) and ss (379 and 393). The largest step in the weak half is 0.72% (ss_rc_low pull-down), below the 0.75% limit. R falls monotonically with the code on both sides at every corner and crossing except at ff_rc_high, where the fine bits weigh more than a step and R rises at 112 codes of the pull-down (by up to 1.65 steps) and 23 of the pull-up (up to 0.12 steps), each at a carry into bit 2.

The transistors hold at most 24.1% of R (ss_rc_low pull-up), below 30% at every corner and code. This keeps the ratio of dV/dI to V/I between 0.998 and 1.055 on the pull-up and between 0.999 and 1.029 on the pull-down, so after calibration the leg's dV/dI is 49.01 to 50.62 ohm at every level, corner and crossing, inside 45 to 55 ohm. The largest departures are the 24:0 level of the long preset, where the pull-ups carry the full leg current with little voltage across them, and the 8:16 level at ss_rc_low, where the pfets are weakest against the poly.

## Edges

The poly bodies behind the series resistor set the pad edges. With the 48 ohm/sq coarse fingers of the first 9-bit cell the pad edges slowed from about 50 ps to 124 ps (rise) and 110 ps (fall) at tt, and with the res_high_po fingers they are back near 60 ps.

`make drv-tran` drives drv_out with FFE off, eight ones and eight zeros, into 50 ohm to VDD/2 and 200 fF on each pad. With `DRV_CORNER=<corner>` it first sweeps one seg_out at that corner and takes the codes that calibration settles on there with r_pu = 1.0186 and r_pd = 1.0070, and the deck is never run without codes. These codes match the Results table at every corner except ff_rc_high, where the pull-down is not monotonic near its target and code 248 (1190.6 ohm) lands half an ohm closer than 246. The figures below are from the schematic. tt and the crossings come from `make crossed-drv` (see doc/crossed_corners.md), and ss and ff from `python3 -m voltlaunch.trimsweep --drv-tran --corner ss` and `--corner ff`. Each run took 350 to 390 CPU-s of transient after a sweep of one to five minutes.

| Corner | Codes (up, down) | Swing (mVppd) | Rise (ps) | Fall (ps) | P/N skew (ps) | Tap-line skew (ps) | Supply power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 205, 214 | 759 | 64.9 | 55.3 | -4.6 | 1.5 | 33.4 |
| ss | 379, 393 | 722 | 51.0 | 68.0 | -63.3 | -20.8 | 30.4 |
| ff | 75, 89 | 797 | 52.5 | 45.1 | 15.3 | 13.9 | 36.5 |
| ss_cold | 304, 270 | 723 | 66.4 | 23.2 | 111.0 | 52.3 | 29.4 |
| ff_hot_low | 150, 180 | 722 | 63.3 | 49.8 | 13.8 | -2.8 | 30.2 |
| ss_rc_low | 197, 211 | 725 | 44.9 | 60.5 | -59.3 | -20.8 | 30.2 |
| ff_rc_high | 234, 248 | 795 | 60.5 | 50.0 | 16.6 | 13.9 | 36.7 |

Rise and fall are 20-80% of PADP between its own settled levels, and PADN is within 0.1 ps of them. The P/N skew is the midpoint crossing of PADP minus that of PADN with PADP rising. With PADP falling it has the same size and the opposite sign at every corner. The tap-line skew is MAIN_T rising minus MAIN_C falling at the drv_out inputs.

The swing is inside the 650 to 900 mVppd of the specification at every corner. The P/N skew misses the 3 ps budget of the plan everywhere, with 4.6 ps at tt, 63.3 ps at ss and 111.0 ps at ss_cold. Part of it belongs to the bench. Each tap line comes from one clkbuf_16, and the rising PWL edges are moved 32 ps early to line the lines up at tt, so at the other corners they arrive up to 52 ps apart. The lines are slow as well. A rerun of the ss and ss_cold decks with `wrdata` on the pads and tap lines shows 260 to 410 ps 20-80% on MAIN_T and MAIN_C, against at most 68 ps on the tap lines of the taps bench, and about 430 ps from the MAIN_T midpoint to the PADP midpoint. While both lines sit near mid-rail the two pads first move the same way, so the common mode rises by 170 mV at ss and falls by 340 mV at ss_cold before the pads part. In such an edge the 20-80% times (23.2 ps fall at ss_cold) and the midpoint skew describe the bump rather than the driver alone. The predriver has not been retuned, and the skew at ss can only be judged with tap lines that have the lane's edges at each corner.

## Not run here

Mismatch samples of the segment alone and extraction of the drawn segment were not run for this cell. The calibration loop and the driver bench's return loss run in the sign-off benches `cal` and `blocks`.
