# seg_out trim

## Design

Each segment has a pull-up and a pull-down of about 1200 ohm, so 24 segments in parallel make a 50 ohm leg. Each side starts at the pad with a series res_generic_po resistor of 200 ohm (1.5 um wide). Behind it sit a fixed finger and seven coarse trim fingers in parallel, and the two fine trim bits sit inside the fixed finger.

| Part | Pull-up | Pull-down |
|---|---|---|
| series resistor | 200 ohm with heads, res_generic_po 1.5 x 5.23 um | as the pull-up |
| fixed finger | 835 ohm of res_high_po 1.41 x 2.42 um, then the two fine pieces, pfet 12.48 / 0.15 | 1238 ohm of res_high_po 1.41 x 4.16 um, then the fine pieces, nfet 8.06 / 0.20 |
| fine bits 0 and 1 | pfet 0.68 and 0.69 / 0.15 across 140 and 200 ohm pieces of 1 um res_generic_po | nfet 0.44 / 0.15 across 105 and 150 ohm |
| coarse bits 2 to 5 | res_high_po 0.35 um, 123.1, 60.0, 26.2 and 12.6 um | res_high_po 0.35 um, 137.6, 66.9, 30.0 and 13.0 um |
| coarse bits 6 to 8 | 1, 2 and 4 strips of one 6.76 kohm unit (res_high_po 0.35 x 5.83 um) | 1, 2 and 4 strips of 6.94 kohm (0.35 x 6.01 um) |
| coarse switch order | finger, data pfet, enable pfet, VDD | finger, data nfet, enable nfet, VSS |
| coarse switches | bits 4 to 8 m = 1 to 16 of one pair (data 0.50 / 0.15, enable 1.35 / 0.15), bits 2 and 3 minimum pairs (0.42 / 0.15) | bits 5 to 8 m = 1 to 8 of one pair (data 0.55 / 0.20, enable 0.84 / 0.15), bits 2 to 4 minimum pairs (data 0.42 / 0.20, enable 0.42 / 0.15) |

The coarse fingers carry the range. The kit's poly moves with its own corner, with temperature and with a width bias that follows the transistor corner, so the segment spreads by about 1.5 times between ff and ss. The fingers give the parallel part a binary conductance, and because every coarse finger is res_high_po of one width, with the switches of bits 4 to 8 (pull-up) and 5 to 8 (pull-down) scaled to their conductance, a step keeps its size in percent at every corner. The smallest coarse bits use minimum switch pairs, and their poly is made 11 to 24% above the binary value to land on weight at tt. The fixed finger's body is res_high_po too, 1.41 um wide for the finger current, so the fixed and the coarse parts keep their ratio over the corners.

The fine bits are single transistors that shunt the last poly pieces of the fixed finger. A shunt of a few kohm across 100 to 200 ohm of poly moves the finger by one or two steps while it carries a few percent of the finger current with millivolts across it. Its weight follows the transistor and not the poly, so it drifts by about a step over the corners and crossings.

Each coarse finger has a data switch at the finger end and a stacked enable at the rail, on both sides. A segment holds 34 transistors.

## Pad capacitance

Every capacitance inside a segment reaches the pad through a few hundred ohm at most, so at 1.25 GHz the 24 segments of a leg act as one capacitance on the pad node, and that capacitance sets the return loss. The budget is at most 33 fF a segment at every corner (1.1 pF a pad node with 200 fF of pad and ESD and 60 fF of trunk).

`make seg-cap` (`python3 -m voltlaunch.segcap`) measures it. At each corner it sweeps one seg_out for the codes that calibration settles on (with the stored mean ratios of the trimsweep module) and solves the two FFE-off pad levels, 17 and 7 segments pulling up, into the 50 ohm leg load. Then an AC run holds the pad of one seg_out at each level, once pulling up and once pulling down, and reads Im(Y)/omega at 1.25 GHz. A second run with the kit's poly capacitance factor (sw_fox_poly_cap) at zero gives the devices, and the difference is the poly. The figure of a level is the mean over the leg, 17 segments in one state and 7 in the other, and the segment figure is the larger of the two levels.

The first measurement showed that the devices, not the poly, held most of it: 24 to 41 fF of devices against 14 to 20 fF of poly. A coarse finger whose enable is off still has its data switch on while its side drives, and that switch's channel hangs on the pad through the finger. So the low codes of ff were the worst. The channel of a switch that conducts is hidden only behind a finger many times its own resistance, and every coarse switch is a fifth of its finger or more.

The reworked cell keeps the former switch order on both sides and takes the capacitance off in the drawing and the poly instead. On the pull-up, pairs with m of 2 and more are mirrored to share the finger-end drain, and the two devices of a pair share an uncontacted diffusion. The fixed switches of both sides are drawn as four fingers around two drains. The fixed fingers moved from 1 um res_generic_po to res_high_po 1.41 um, which needs about a third of the area. The fine-bit pieces, which had no cap_p2ps halves before, now carry them (about 2 fF a segment).

Two steps of the rework were taken back. Bits 2 and 3 were res_xhigh_po for a while, which takes a sixth of the area of res_high_po and saved 3 to 4 fF a segment. The kit models its body with a resistance that falls with the voltage across it, and the drv_out transient at tt (`make drv-tran`) then found an operating point with padp at 2.03 V and the far end of bit 2 at -1788 V, where that resistance is negative, and stopped on a time step too small. With res_high_po in those two bits the same deck finds the 0.712 V level, so every coarse finger is res_high_po again.

The pull-down also had its enables at the finger end for a while, with the data nfet at VSS grown from 0.55 to 0.93 um to keep the pair's resistance (32% more gate on NG). A disabled finger then showed the pad only the enable's drain, and that cell read 37.1 to 41.8 fF at tt, ss and ff. It failed in the whole lane, though. `signoff sim signoff/lane.toml lane_long` (schematic, with the clock-buffer change in) read 20.3 mV of common-mode noise at tt and 21.6 mV at ss against the 17.5 mV limit, with a P/N skew of -6.2 ps and -7.2 ps. The drv_out transient at tt (`make drv-tran`, schematic) showed the cause, a pad rise of 96.9 ps against a fall of 37.3 ps. The pull-down is therefore back in its former order and sizes, with the data nfet at the finger end and the enable at VSS, and its coarse pairs are drawn with a contacted diffusion on every terminal as before. NG's extra gate and the new order went in and out together, so which of the two slowed the rise was not separated.

Segment pad capacitance at 1.25 GHz at the worse FFE-off level (17 up at every corner), in fF, as the total with poly and devices in brackets (schematic). The cell before the rework was run with `make seg-cap SEG_CAP_CORNERS="tt ss ff ss_cold ff_hot_low ss_rc_low ff_rc_high"`, the cell with finger-end enables with `make seg-cap` and `python3 -m voltlaunch.segcap --corners ss_cold ff_hot_low ss_rc_low ff_rc_high`, and the final cell with `make seg-cap` at codes 205/215 (tt), 352/370 (ss) and 91/104 (ff) and with `python3 -m voltlaunch.segcap --corners ss_cold ff_hot_low ss_rc_low ff_rc_high`.

| corner | before the rework | finger-end enables | final | budget |
|---|---|---|---|---|
| tt | 50.0 (17.1 + 32.9) | 39.7 (15.7 + 24.1) | 44.0 (15.7 + 28.3) | 33 |
| ss | 43.4 (19.2 + 24.2) | 37.1 (18.0 + 19.1) | 39.0 (17.7 + 21.3) | 33 |
| ff | 55.4 (14.2 + 41.1) | 41.8 (13.1 + 28.8) | 47.1 (13.0 + 34.1) | 33 |
| ss_cold | 46.2 (19.9 + 26.3) | 38.5 (18.6 + 19.9) | 41.6 (18.5 + 23.0) | 33 |
| ff_hot_low | 49.9 (13.9 + 36.0) | 39.9 (12.8 + 27.1) | 43.6 (12.8 + 30.8) | 33 |
| ss_rc_low | 51.0 (14.6 + 36.4) | 40.9 (13.5 + 27.4) | 45.3 (13.4 + 31.8) | 33 |
| ff_rc_high | 47.3 (19.1 + 28.2) | 38.8 (17.7 + 21.1) | 41.6 (17.5 + 24.2) | 33 |

The final cell misses 33 fF at every corner and crossing, by 6 fF at ss and by 14 fF at ff, and takes 4 to 8 fF off the segment against the cell before the rework. Against the finger-end enables it gives back 2 to 5 fF of devices, because the disabled data nfets of the pull-down show on the pad again while it drives (35.8 to 43.3 fF pulling down at tt, ss and ff, against 26.1 to 33.0 fF). A pull-up that pulls up is still the largest part (40.2 to 48.8 fF), for the same reason: the channels of its disabled fingers' data switches show while it drives, most at the low codes of ff. Moving the pull-up's enables to the finger end as well, with res_xhigh_po bits 2 and 3, brought every corner to 24 to 33 fF in the same AC run at the former cell's codes (exploration script outside the repository), but then the data pfets at VDD must carry the pair's resistance, which puts about 94 um of pfet gate on PG against 28.8 um today. That needs a larger predriver and was not done. One data switch shared by all fingers of a side, with only an enable at each coarse finger's end, keeps today's gate on PG and NG, but while a side is off its enabled enables then hang on the pad through the fingers. That cell read 39.2, 44.3 and 34.9 fF at tt, ss and ff (`python3 -m voltlaunch.segcap --cell <candidate>`, schematic, attempt 7 in `doc/failures.md`). With the 277 fF of pad, ESD and estimated wiring, 47.1 fF a segment makes a pad node of about 1.41 pF at ff, against 1.6 pF before the rework.

The driver bench at ff, the worst return-loss corner (`signoff sim signoff/lane.toml blocks --corner ff`, schematic, 1761 CPU-s), reads a worst SDD22 of -12.13 dB on the final cell and 1.385 pF on the pad node with pad and ESD (pad_cap_pf), against -13.46 dB with the finger-end enables and -11.20 dB before the rework. It also reads rout 48.96 ohm (dV/dI, worst level) and 797.4 mVppd of FFE-off swing. That run still had the divider taps of the finger-end-enable cell (0.50458 and 0.50229 of VDD) and settled on codes 92 and 105. The same bench at ss read -13.19 dB and 1.170 pF on the finger-end-enable cell. tt and ss were not run on the final cell.

## Heads

A poly contact is 152 ohm nominal and 252 ohm at the kit's high-resistance corner, and neither the res_generic_po model nor capacitance-only extraction holds it. Each res_generic_po is drawn with three rows of contacts at each end. A row holds four contacts at 1.5 um and three at 1 um (licon 0.17 um, spacing 0.17 um, poly enclosure 0.05 um), so a series resistor carries 2 x 152/12 = 25.3 ohm of heads and a fine piece 2 x 152/9 = 33.8 ohm. The heads go into the model's r as 2*rcontact/12 and 2*rcontact/9, from one parameter of seg_out, `rcontact=152`, which a deck can set per instance. The bodies were shortened so that body and heads give the former resistances at tt. res_high_po and res_xhigh_po hold their heads in the kit model.

The names keep the two parasitic kinds apart for the netlist that LVS compares. The heads are only the `r={heads_...}` term of a res_generic_po instance, and the poly bodies of res_generic_po are the cap_p2ps instances XC<resistor>A and XC<resistor>B.

`make seg-sweep-contacts` sweeps ss once more with every contact at 252 ohm, with the codes from the stored mean ratios (r_pu = 1.0186, r_pd = 1.0070). On the final cell (schematic) it reads:

| corner | side | code | spare weak | spare strong | weak-half step | dV/dI over V/I |
|---|---|---|---|---|---|---|
| ss, 252 ohm | pull-up | 378 | 74% | 26% | 0.35% | 0.999 to 1.029 |
| ss, 252 ohm | pull-down | 388 | 76% | 24% | 0.46% | 1.000 to 1.018 |

At 152 ohm the same corner settles on codes 352 and 368 with 31% and 28% spare at the strong end (Results), so the high contact value costs 4 to 5% of the range. The leg's dV/dI stays within 49.04 to 50.15 ohm at every level.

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

All figures on this page are from the schematic netlist `spice/seg_out.spice` without extraction or mismatch, made by `make seg-sweep` (`python3 -m voltlaunch.trimsweep`) unless a section names another command. It runs `benches/seg_out_dc.sp` at tt, ss and ff and at the four crossings of `voltlaunch.kit.CROSSINGS`, all at once. For each of the 512 codes of each side the deck sweeps the pad from VDD/2 - 0.5 V to VDD/2 + 0.5 V in 50 mV steps with the other side off, and prints the transistor share of the dissipation with the pad at VDD/2 (one minus the power in the poly over the power in the side).

The pull-up's V/I is taken at its balance point against 1200 ohm to ground, and the pull-down's at VDD/2, where it balances against the calibrated pull-up. The script fits a cubic spline to each current curve and takes dV/dI from its slope. The pad levels are the FFE-off setting (17 and 7 segments pulling up) and the long preset (24, 16, 8 and 0), each solved with the leg into 50 ohm to VDD/2, which is the 100 ohm differential load with both legs mirrored. The ratio of a side is its segment dV/dI at every level where it drives, over its V/I at the balance point.

The calibrated codes come from the two-step calibration with taps set from the mean ratios r_pu and r_pd over all corners, crossings and levels: the pull-up lands on 1200/r_pu ohm, and the pull-down on the pull-up's actual value times r_pu/r_pd. The mean ratios are recomputed at the calibrated codes until they settle. Spare is the share of the code range beyond the calibrated code towards each end. The weak-half step is the largest change of R between neighbouring codes from code 0 to 256, and the step at the code is the larger of the two steps next to the calibrated code.

## Results

The tables below are from `make seg-sweep` on the final cell (schematic). The seven corners run at once. The ff sweeps at -40 C are the slowest (about five minutes each in earlier runs, against about one minute for the other corners on a free machine), because the pull-down's fixed nfet has only about 40 mV across it there and the kit model needs gmin stepping at every DC point. Every figure is with the heads at 152 ohm.

Every side at every corner and crossing, at its calibrated code (leg figures are one segment over 24):

| corner | side | R code 0 | R code 511 | code | V/I at balance | spare weak | spare strong | weak-half step | step at code | leg dV/dI of the side | dV/dI over V/I | transistor share at code | largest transistor share |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | pull-up | 1662 | 853 | 205 | 1178.4 | 40% | 60% | 0.43% | 0.11% | 49.06 to 50.58 | 0.999 to 1.030 | 18.8% | 19.4% |
| tt | pull-down | 1812 | 845 | 214 | 1191.6 | 42% | 58% | 0.61% | 0.14% | 49.64 to 50.18 | 1.000 to 1.011 | 10.1% | 11.2% |
| ss | pull-up | 1978 | 1016 | 352 | 1177.5 | 69% | 31% | 0.42% | 0.16% | 49.03 to 50.52 | 0.999 to 1.030 | 19.2% | 19.5% |
| ss | pull-down | 2184 | 1034 | 368 | 1190.2 | 72% | 28% | 0.57% | 0.14% | 49.57 to 50.51 | 1.000 to 1.018 | 13.4% | 14.0% |
| ff | pull-up | 1398 | 719 | 91 | 1179.7 | 18% | 82% | 0.40% | 0.31% | 49.11 to 50.75 | 0.999 to 1.032 | 18.5% | 19.1% |
| ff | pull-down | 1507 | 699 | 103 | 1192.3 | 20% | 80% | 0.59% | 0.24% | 49.67 to 50.00 | 1.000 to 1.006 | 7.7% | 9.2% |
| ss_cold | pull-up | 1851 | 954 | 296 | 1177.8 | 58% | 42% | 0.60% | 0.16% | 48.99 to 51.79 | 0.998 to 1.055 | 21.0% | 21.4% |
| ss_cold | pull-down | 1958 | 905 | 262 | 1191.6 | 51% | 49% | 0.70% | 0.13% | 49.64 to 50.20 | 1.000 to 1.011 | 9.3% | 10.1% |
| ff_hot_low | pull-up | 1541 | 788 | 150 | 1177.5 | 29% | 71% | 0.38% | 0.14% | 49.03 to 50.62 | 0.999 to 1.032 | 19.4% | 19.7% |
| ff_hot_low | pull-down | 1701 | 803 | 179 | 1190.4 | 35% | 65% | 0.49% | 0.22% | 49.54 to 50.32 | 0.999 to 1.015 | 12.5% | 13.6% |
| ss_rc_low | pull-up | 1610 | 826 | 183 | 1177.6 | 36% | 64% | 0.59% | 0.17% | 49.00 to 51.52 | 0.999 to 1.050 | 23.7% | 24.2% |
| ss_rc_low | pull-down | 1719 | 826 | 192 | 1191.3 | 38% | 62% | 0.61% | 0.28% | 49.60 to 51.01 | 0.999 to 1.028 | 15.4% | 17.5% |
| ff_rc_high | pull-up | 1738 | 897 | 242 | 1177.4 | 47% | 53% | 0.26% | 0.14% | 49.04 to 49.97 | 1.000 to 1.019 | 15.1% | 15.3% |
| ff_rc_high | pull-down | 1940 | 895 | 256 | 1189.6 | 50% | 50% | 0.58% | 0.34% | 49.56 to 49.76 | 1.000 to 1.004 | 6.5% | 7.2% |

The leg's dV/dI at each pad level after calibration, in ohm, with the number of segments pulling up:

| corner | pull-up code | pull-down code | 17 up | 7 up | 24 up | 16 up | 8 up | 0 up | worst |
|---|---|---|---|---|---|---|---|---|---|
| tt | 205 | 214 | 49.78 | 50.06 | 49.06 | 49.85 | 50.07 | 49.64 | 49.06 |
| ss | 352 | 368 | 49.84 | 50.09 | 49.03 | 49.91 | 50.11 | 49.57 | 49.03 |
| ff | 91 | 103 | 49.79 | 50.07 | 49.11 | 49.86 | 50.08 | 49.67 | 49.11 |
| ss_cold | 296 | 262 | 50.00 | 50.40 | 48.99 | 50.10 | 50.43 | 49.64 | 48.99 |
| ff_hot_low | 150 | 179 | 49.82 | 50.06 | 49.03 | 49.89 | 50.09 | 49.54 | 49.03 |
| ss_rc_low | 183 | 192 | 50.21 | 50.51 | 49.00 | 50.31 | 50.56 | 49.60 | 49.00 |
| ff_rc_high | 242 | 256 | 49.49 | 49.74 | 49.04 | 49.54 | 49.74 | 49.56 | 49.04 |

The mean ratios over the seven corners, both sides' levels and the calibrated codes are r_pu = 1.0186 and r_pd = 1.0070. Every pull-up ratio lies within 3.61% of its mean and every pull-down ratio within 2.05%. The calibration taps that follow are 0.50461 and 0.50286 of VDD (`spice/vref_div.spice`), which are the ratios and taps of the cell before the rework. The cell with finger-end enables gave r_pu = 1.0185 and r_pd = 1.0092 (3.63% and 3.01%) and taps of 0.50458 and 0.50229.

## Against the targets

Every side of every corner and crossing reaches its calibration target with at least 18% of the code range to spare at both ends (ff pull-up, code 91 of 511), against 15% before the rework. The largest step in the weak half is 0.70% (ss_cold pull-down), below the 0.75% limit. The transistors hold at most 24.2% of R (ss_rc_low pull-up), below 30% at every corner and code. After calibration the leg's dV/dI is 48.99 to 50.56 ohm at every level, corner and crossing, inside 45 to 55 ohm. The largest departures are the 24:0 level of the long preset, where the pull-ups carry the full leg current with little voltage across them, and the 8:16 level at ss_rc_low, where the pfets are weakest against the poly.

The segment still misses its 33 fF budget at tt, ss and ff, with 39.0 to 47.1 fF (see Pad capacitance).

## Edges

The drv_out transient at tt (schematic) was run on each of the three cells, with `make crossed-drv` before the rework and with `make drv-tran` after it:

| Cell | Codes (up, down) | Swing (mVppd) | Rise (ps) | Fall (ps) | P/N skew, size (ps) | CPU (s) |
|---|---|---|---|---|---|---|
| before the rework | 205, 214 | 759 | 64.9 | 55.3 | 4.6 | 361 |
| finger-end enables | 205, 220 | 760 | 96.9 | 37.3 | 11.6 | 312 |
| final | 205, 215 | 759.5 | 63.5 | 46.8 | 3.4 | 358 |

The final cell's rise is back at the former value, its fall is 8.5 ps faster than before the rework, and the P/N skew reads -3.4 ps with PADP rising and +3.4 ps with it falling. Its tap-line skew is 1.5 ps and its supply power 33.3 mW, as before. Its pull-down code at tt is 215, one above the 214 of the Results table, and `make seg-cap` settles on 215 as well. The cause of that one-code difference was not looked into. The predriver has not been retuned for either change.

In the whole lane at tt (`signoff sim signoff/lane.toml lane_long --corner tt`, schematic) the final cell reads 8.08 mV of common-mode noise against the 17.5 mV limit, a P/N skew of +7.36 ps at the near-end pads, no error in 269 bits, an eye of 0.860 UI by 341 mV, 18.04 pJ/bit and a latency of 39.96 UI. That run still had the divider taps of the finger-end-enable cell (0.50458 and 0.50229 of VDD). ss and ff were not run on the final cell. The skew is over the 3 ps that the plan gives the pads at ss.

ss, ff and the crossings of the drv_out transient were not run on the final cell either, so the corner table below is from the cell before the rework, with its codes and mean ratios.

The poly bodies behind the series resistor set the pad edges. With the 48 ohm/sq coarse fingers of the first 9-bit cell the pad edges slowed from about 50 ps to 124 ps (rise) and 110 ps (fall) at tt, and with the res_high_po fingers they are back near 60 ps.

`make drv-tran` drives drv_out with FFE off, eight ones and eight zeros, into 50 ohm to VDD/2 and 200 fF on each pad. With `DRV_CORNER=<corner>` it first sweeps one seg_out at that corner and takes the codes that calibration settles on there with r_pu = 1.0186 and r_pd = 1.0070, and the deck is never run without codes. The figures below are of the present cell, from the schematic. tt and the crossings come from `make crossed-drv` (see doc/crossed_corners.md), and ss and ff from `make drv-tran DRV_CORNER=ss` and `DRV_CORNER=ff`. Each run took 350 to 390 CPU-s of transient after a sweep of one to five minutes.

| Corner | Codes (up, down) | Swing (mVppd) | Rise (ps) | Fall (ps) | P/N skew (ps) | Tap-line skew (ps) | Supply power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 205, 214 | 759 | 62.6 | 47.0 | -3.8 | 1.5 | 33.3 |
| ss | 352, 367 | 722 | 46.2 | 55.2 | -59.7 | -20.8 | 30.3 |
| ff | 91, 103 | 797 | 50.8 | 38.3 | 15.5 | 13.9 | 36.5 |
| ss_cold | 296, 262 | 724 | 59.7 | 21.2 | 108.0 | 52.3 | 29.4 |
| ff_hot_low | 150, 179 | 722 | 63.5 | 42.3 | 15.5 | -2.8 | 30.2 |
| ss_rc_low | 183, 192 | 725 | 34.5 | 53.8 | -57.8 | -20.8 | 30.2 |
| ff_rc_high | 242, 256 | 796 | 56.3 | 43.0 | 17.0 | 13.9 | 36.7 |

Rise and fall are 20-80% of PADP between its own settled levels, and PADN is within 0.1 ps of them. The P/N skew is the midpoint crossing of PADP minus that of PADN with PADP rising. With PADP falling it has the same size and the opposite sign at every corner. The tap-line skew is MAIN_T rising minus MAIN_C falling at the drv_out inputs.

The swing is inside the 650 to 900 mVppd of the specification at every corner. The P/N skew of this bench misses the 3 ps budget of the plan everywhere but tt, with 3.8 ps at tt, 59.7 ps at ss and 108.0 ps at ss_cold. Part of it belongs to the bench. Each tap line comes from one clkbuf_16, and the rising PWL edges are moved 32 ps early to line the lines up at tt, so at the other corners they arrive up to 52 ps apart. The lines are slow as well. A rerun of the ss and ss_cold decks with `wrdata` on the pads and tap lines shows 260 to 410 ps 20-80% on MAIN_T and MAIN_C, against at most 68 ps on the tap lines of the taps bench, and about 430 ps from the MAIN_T midpoint to the PADP midpoint. While both lines sit near mid-rail the two pads first move the same way, so the common mode rises by 170 mV at ss and falls by 340 mV at ss_cold before the pads part. In such an edge the 20-80% times (21.2 ps fall at ss_cold) and the midpoint skew describe the bump rather than the driver alone. The predriver has not been retuned, and the skew at ss can only be judged with tap lines that have the lane's edges at each corner.

## Not run here

The following were not run on the final cell: mismatch samples of the segment alone, extraction of the drawn segment, and the driver bench at tt and ss outside CI. `make rtables` regenerated the R(code) tables in `tests/cases/` from the final cell, and `make cal-mismatch`, `make presets` and the crossed corners (`doc/crossed_corners.md`) were run on it. The calibration loop and the driver bench's return loss run in the sign-off benches `cal` and `blocks`.
