# seg_out trim

## Design

Each segment has a pull-up and a pull-down of about 1200 ohm, so 24 segments in parallel make a 50 ohm leg. The trim code of each side is split. Bits 4 to 8 are a coarse stage of five res_high_po fingers that hang from the pad, each with its own data switch at the finger end and a static enable at the rail. Bits 0 to 3 are a fine stage that sits behind the fixed finger's data switch, on the rail side, where the pad can't see it while the side is off. The calibration's search (tx_cal, MSB first) decides the coarse bits with the fine bits at zero and then the fine bits, so the code only has to be monotonic within each stage, and the fine range covers at least 1.5 coarse steps at every corner so that the fine stage always reaches the target.

| Part | Pull-up | Pull-down |
|---|---|---|
| fixed finger | res_high_po 1.41 x 4.135 um (1232 ohm at tt) from PAD to UF | res_high_po 1.41 x 4.265 um (1262 ohm) from PAD to DF |
| data switch | pfet 15.5 / 0.15, about 245 ohm at tt | nfet 9 / 0.20, about 125 ohm |
| rail piece | res_generic_po 2 x 3.864 um, 110 ohm, UX to VDD | res_generic_po 2 x 7.598 um, 200 ohm, DX to VSS |
| fine bits 0 to 3 | res_high_po of 871, 436, 218 and 109 ohm from UX, each with a pfet enable at 55% of its finger (3.571 / 0.15, m = 1 to 8) | 5918, 2959, 1480 and 740 ohm from DX, each with an nfet enable at 25% (0.442 / 0.15, m = 1 to 8) |
| coarse bits 4 and 5 | single res_high_po 0.35 um strips, 56.0 and 27.5 um | 63.4 and 29.1 um |
| coarse bits 6 to 8 | 1, 2 and 4 strips of one 14.2 kohm unit (0.35 x 13.29 um) | 1, 2 and 4 strips of 15.0 kohm (0.35 x 14.05 um) |
| coarse pairs | data pfet 0.42 / 0.15 at the finger end and enable pfet 1.5 / 0.15 at VDD, m = 1 to 16, 17% of the bit | data nfet 0.42 / 0.20 and enable nfet 0.55 / 0.15, m = 1, 1, 2, 4 and 8, 6 to 12% of the bit |
| gate on PG and NG | 28.5 um of pfet | 15.7 um of nfet at L 0.2 |

The rail piece's drop lifts the data switch's source, and the switch's channel then depends on the current through it, so the leg's dV/dI departs from its V/I by more at high current. With a 130 ohm pull-up rail piece the pull-up's dV/dI over V/I spread 4.55% from its mean, and with 110 ohm 3.61%, so the fine fingers hang beside the rail piece instead of in series with it, and the rail piece is kept low. The nfet's larger overdrive tolerates 200 ohm on the pull-down.

Every trim finger is res_high_po, so fine and coarse weights follow the same poly over process and temperature. The fixed finger is res_high_po as well. Only the two rail pieces are res_generic_po, with their contact heads in r (two ends of three rows of six contacts, 2*rcontact/18), and they carry no trim. The segment holds 30 transistor instances (126 with m expanded) and 30 resistors.

## Directions compared

Four directions were built as scratch cells on the same interface and measured with the same two runs before one was drawn. The figures are from the schematic: `python3 -m voltlaunch.segcap --cell <cell> --corners tt ss ff ss_cold ff_hot_low ss_rc_low ff_rc_high [--coarse-bits 5]` for the pad capacitance (codes from the stored mean ratios) and `python3 -m voltlaunch.trimsweep --cell <cell> [--coarse-bits 5]` for the trim limits. A pad-side net is one between the pad and a data switch, which counts in full while its side is off.

| Direction | Pad-side nets a side | Pad capacitance, tt / ss / ff (fF) | Crossings (fF) | Trim limits | Gate on PG / NG (um) | Transistor instances |
|---|---|---|---|---|---|---|
| switched fingers with their trim on the pad side (the cell before) | 12 | 44.0 / 39.0 / 47.1 | 41.6 to 45.3 | all met; 96 wrong-way fine steps at ff_rc_high on the pull-down | 28.8 / 17.6 | 34 |
| A: coarse fingers on the pad side, fine trim behind the fixed switch (kept) | 7 | 34.0 / 29.6 / 40.1 | 30.8 to 37.3 | all met | 28.5 / 15.7 | 30 |
| B: the whole trim behind one data switch a side | 2 | 25.9 / 20.7 / 29.3 | 23.5 to 26.4 | dV/dI over V/I 0.97 to 2.0, leg 53.7 to 60.6 ohm | 26 / 10 | 24 |
| C: finger-end enables, data switches at the rail | 19 | 34.2 / 38.7 / 28.5 | 32.5 to 35.7 | all met | 93.9 / 26.6 | 34 |
| D: A with each coarse switch's drive gated by its enable | 7 | 21.2 / 22.7 / 20.1 | 19.8 to 22.8 | all met | 28.5 at most / 15.7 at most | 70 |

In A the worst case is ff with 17 segments up, where the pull-up that drives shows 45.1 fF. Calibration enables few coarse bits at ff, and a disabled bit keeps its data pfet on while its side drives, so the channel, the middle node and the enable's drain hang on the pad through the finger. That is most of the 29.9 fF of devices there. D takes exactly that away: each coarse finger has one switch at the rail, and a disabled finger's switch is held off by a pass gate and a keeper that the enable controls, so the finger end shows one off drain. D also draws bits 7 and 8 as one strip each instead of 2 and 4 unit strips, which cuts the coarse poly by about 40%. Its cost is 40 more transistors a segment (an inverter for the missing enable polarity, a pass gate and a keeper for each coarse bit a side), about 1,900 more in the stage, and a pad edge that arrives 1.4 to 13 ps later depending on the corner and code, because the coarse switches turn on through the pass gates (one-segment edge deck at tt, ss and ff against the same cell with its coarse gates tied to PG and NG). A was drawn first, because D's gating and its count of devices need a predriver and run-cost review of their own. The discarded cells and their attempts are in `doc/failures.md`.

B shows why the coarse range can't go behind the switch. The switch's source sits I times the trim network above its rail, so its overdrive falls with the current, and with 400 to 1000 ohm of trim below it dV/dI over V/I spread from 0.97 to 2.0 across levels and corners. In A the network behind the switch stays within 110 to 200 ohm. C trades the disabled channels for enabled ones: with every enable at the finger end, the enabled pairs' channels and middle nodes sit in front of the off data switches at the rail, so ss, where calibration enables the most fingers, is the worst corner, and the data switches at the rail put 94 um of pfet on PG.

## Pad capacitance

Every capacitance inside a segment reaches the pad through a few hundred ohm at most, so at 1.25 GHz the 24 segments of a leg act as one capacitance on the pad node, and that capacitance sets the return loss. The budget is 32 fF a segment as drawn (1.1 pF a pad node with 200 fF of pad and ESD and 110 fF of trunk), and `make seg-cap` flags a schematic figure over 33 fF.

`make seg-cap` (`python3 -m voltlaunch.segcap`) sweeps one seg_out at each corner for the codes that calibration settles on (the stored mean ratios, the split search) and solves the two FFE-off pad levels, 17 and 7 segments pulling up, into the 50 ohm leg load. An AC run then holds the pad of one seg_out at each level, once pulling up and once pulling down, and reads Im(Y)/omega at 1.25 GHz. A second run with the kit's poly capacitance factor (sw_fox_poly_cap) at zero gives the devices, and the difference is the poly. The figure of a level is the mean over the leg, 17 segments in one state and 7 in the other, and the segment figure is the larger of the two levels.

Segment pad capacitance at the worse FFE-off level, in fF, as the total with poly and devices (`make seg-cap SEG_CAP_CORNERS="tt ss ff ss_cold ff_hot_low ss_rc_low ff_rc_high"`, schematic):

| Corner | Codes (up, down) | Level | Total | Poly | Devices |
|---|---|---|---|---|---|
| tt | 240, 229 | 17 up | 34.0 | 12.2 | 21.8 |
| ss | 400, 421 | 17 up | 29.6 | 14.2 | 15.4 |
| ff | 85, 68 | 17 up | 40.1 | 10.2 | 29.9 |
| ss_cold | 339, 304 | 7 up | 32.0 | 14.7 | 17.3 |
| ff_hot_low | 149, 167 | 17 up | 37.3 | 9.8 | 27.5 |
| ss_rc_low | 177, 178 | 17 up | 37.1 | 10.4 | 26.7 |
| ff_rc_high | 305, 304 | 17 up | 30.8 | 13.5 | 17.3 |

The cell misses 33 fF at tt, ff, ff_hot_low and ss_rc_low, and the cell before it missed at every corner and crossing by 6 to 14 fF. As drawn the segment adds 45.1 fF of wiring on its pad-side nets (`doc/out_stage_layout.md`), and the drawn stage reads 1.659 pF on the pad node at tt, so the segment is over its 32 fF as drawn.

## Heads

A poly contact is 152 ohm nominal and 252 ohm at the kit's high-resistance corner, and neither the res_generic_po model nor capacitance-only extraction holds it. The two rail pieces are drawn with three rows of six contacts at each end (licon 0.17 um, spacing 0.17 um, poly enclosure 0.05 um), so each carries 2 x 152/18 = 16.9 ohm of heads, from one parameter of seg_out, `rcontact=152`, which a deck can set per instance. res_high_po holds its heads in the kit model. The heads are only the `r={2*rcontact/18}` term of a res_generic_po instance, and the poly bodies of res_generic_po are the cap_p2ps instances XC<resistor>A and XC<resistor>B, so LVS compares the resistors alone.

`make seg-sweep-contacts` sweeps ss once more with every contact at 252 ohm and the codes from the stored mean ratios (r_pu = 1.0203, r_pd = 1.0117). It reads codes 401 and 422, 22% and 17% spare at the strong end, weak-half steps of 0.61% and 0.37%, dV/dI over V/I of 0.999 to 1.034, no wrong-way step in either stage, fine ranges of 2.03 and 1.79 coarse steps, and the leg at 49.12 to 51.03 ohm. At 152 ohm ss settles on codes 400 and 421, so the high contact value costs about one code.

## Ports

| Port | Function |
|---|---|
| PG | pull-up data gate, low turns the pull-up on |
| NG | pull-down data gate, high turns the pull-down on |
| PAD | leg pad |
| PUB0 to PUB8 | complement of pull-up code bit 0 to 8, low enables the finger |
| PD0 to PD8 | pull-down code bit 0 to 8, high enables the finger |
| VDD, VSS | supplies |

Code 0 is the weakest on both sides. Bits 4 to 8 are the coarse stage (`ports.COARSE_BITS = 5`) and bits 0 to 3 the fine stage.

## How the figures were made

All figures on this page are from the schematic netlist `spice/seg_out.spice` without extraction or mismatch, made by `make seg-sweep` (`python3 -m voltlaunch.trimsweep`) unless a section names another command. It runs `benches/seg_out_dc.sp` at tt, ss and ff and at the four crossings of `voltlaunch.kit.CROSSINGS`, all at once. For each of the 512 codes of each side the deck sweeps the pad from VDD/2 - 0.5 V to VDD/2 + 0.5 V in 50 mV steps with the other side off, and prints the transistor share of the dissipation with the pad at VDD/2 (one minus the power in the poly over the power in the side). The runner writes the two poly sums of that share from the cell's own resistors (names XRU... on the pull-up and XRD... on the pull-down).

The pull-up's V/I is taken at its balance point against 1200 ohm to ground, and the pull-down's at VDD/2, where it balances against the calibrated pull-up. The script fits a cubic spline to each current curve and takes dV/dI from its slope. The pad levels are the FFE-off setting (17 and 7 segments pulling up) and the long preset (24, 16, 8 and 0), each solved with the leg into 50 ohm to VDD/2. The ratio of a side is its segment dV/dI at every level where it drives, over its V/I at the balance point.

The calibrated codes come from the two-step calibration with taps set from the mean ratios r_pu and r_pd over all corners, crossings and levels. The sweep runs the search of tx_cal on the swept resistances: a trial bit stays while R is at or above the target, MSB first. The pull-up lands on 1200/r_pu ohm, and the pull-down on the pull-up's actual value times r_pu/r_pd. The mean ratios are recomputed at the calibrated codes until they settle. Spare is the share of the code range beyond the calibrated code towards each end. The step at the code is the larger of the two steps to its neighbours within its search stage, and the weak-half step the largest such step from code 0 to 256. A wrong-way step is one that does not lower R, counted in the coarse stage (the 32 coarse settings with the fine bits at zero) and in the fine stage (each coarse setting's 16 fine codes). The fine range over the coarse step is, for every coarse setting but the last, R at fine code 0 minus R at fine code 15 over R at fine code 0 minus R at the next coarse setting, and the table gives the least of them.

## Results

The tables below are from `make seg-sweep` on this cell (schematic, heads at 152 ohm). It printed no miss.

| corner | side | R code 0 | R code 511 | code | V/I at balance | spare weak | spare strong | weak-half step | step at code | leg dV/dI of the side | dV/dI over V/I | transistor share at code | largest transistor share |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | pull-up | 1588 | 901 | 240 | 1176.6 | 47% | 53% | 0.48% | 0.35% | 48.97 to 50.76 | 0.999 to 1.035 | 15.9% | 16.9% |
| tt | pull-down | 1585 | 907 | 229 | 1186.8 | 45% | 55% | 0.33% | 0.21% | 49.42 to 50.36 | 0.999 to 1.018 | 9.4% | 10.6% |
| ss | pull-up | 1873 | 1056 | 400 | 1179.0 | 78% | 22% | 0.53% | 0.32% | 49.08 to 50.79 | 0.999 to 1.034 | 16.5% | 17.4% |
| ss | pull-down | 1909 | 1095 | 421 | 1189.5 | 82% | 18% | 0.34% | 0.18% | 49.52 to 50.95 | 0.999 to 1.028 | 13.0% | 13.6% |
| ff | pull-up | 1335 | 762 | 85 | 1177.5 | 17% | 83% | 0.46% | 0.27% | 49.01 to 50.80 | 0.999 to 1.035 | 16.1% | 16.6% |
| ff | pull-down | 1314 | 753 | 68 | 1190.3 | 13% | 87% | 0.33% | 0.26% | 49.57 to 50.29 | 1.000 to 1.014 | 6.9% | 8.5% |
| ss_cold | pull-up | 1782 | 1003 | 339 | 1178.8 | 66% | 34% | 0.49% | 0.26% | 49.02 to 51.87 | 0.998 to 1.056 | 18.1% | 18.6% |
| ss_cold | pull-down | 1718 | 974 | 304 | 1189.8 | 59% | 41% | 0.34% | 0.24% | 49.55 to 50.46 | 0.999 to 1.018 | 8.2% | 9.4% |
| ff_hot_low | pull-up | 1448 | 823 | 149 | 1178.1 | 29% | 71% | 0.50% | 0.27% | 49.05 to 50.84 | 0.999 to 1.036 | 17.2% | 17.7% |
| ff_hot_low | pull-down | 1481 | 852 | 167 | 1188.3 | 33% | 67% | 0.34% | 0.23% | 49.41 to 50.89 | 0.998 to 1.028 | 12.1% | 13.4% |
| ss_rc_low | pull-up | 1491 | 841 | 177 | 1179.7 | 35% | 65% | 0.48% | 0.37% | 49.07 to 51.97 | 0.998 to 1.057 | 20.6% | 22.2% |
| ss_rc_low | pull-down | 1492 | 865 | 178 | 1192.2 | 35% | 65% | 0.32% | 0.25% | 49.60 to 51.88 | 0.998 to 1.044 | 14.4% | 17.4% |
| ff_rc_high | pull-up | 1697 | 971 | 305 | 1179.5 | 60% | 40% | 0.49% | 0.34% | 49.12 to 50.14 | 0.999 to 1.020 | 12.3% | 12.9% |
| ff_rc_high | pull-down | 1709 | 977 | 304 | 1191.1 | 59% | 41% | 0.34% | 0.24% | 49.62 to 50.04 | 1.000 to 1.008 | 5.8% | 6.5% |

No step goes the wrong way in either search stage at any corner or crossing. The least fine range over a coarse step is 1.57 (ss_rc_low pull-down), and at ff it is 1.65 and 1.66.

| corner | pull-up | pull-down |
|---|---|---|
| tt | 1.69 | 1.65 |
| ss | 1.82 | 1.67 |
| ff | 1.65 | 1.66 |
| ss_cold | 1.69 | 1.64 |
| ff_hot_low | 1.77 | 1.69 |
| ss_rc_low | 1.72 | 1.57 |
| ff_rc_high | 1.72 | 1.64 |

The leg's dV/dI at each pad level after calibration, in ohm, with the number of segments pulling up:

| corner | pull-up code | pull-down code | 17 up | 7 up | 24 up | 16 up | 8 up | 0 up | worst |
|---|---|---|---|---|---|---|---|---|---|
| tt | 240 | 229 | 49.82 | 50.05 | 48.97 | 49.89 | 50.08 | 49.42 | 48.97 |
| ss | 400 | 421 | 50.05 | 50.24 | 49.08 | 50.13 | 50.29 | 49.52 | 49.08 |
| ff | 85 | 68 | 49.82 | 50.11 | 49.01 | 49.90 | 50.13 | 49.57 | 49.01 |
| ss_cold | 339 | 304 | 50.10 | 50.43 | 49.02 | 50.20 | 50.48 | 49.55 | 49.02 |
| ff_hot_low | 149 | 167 | 50.03 | 50.20 | 49.05 | 50.12 | 50.25 | 49.41 | 49.05 |
| ss_rc_low | 177 | 178 | 50.57 | 50.82 | 49.07 | 50.70 | 50.90 | 49.60 | 49.07 |
| ff_rc_high | 305 | 304 | 49.65 | 49.88 | 49.12 | 49.70 | 49.89 | 49.62 | 49.12 |

The mean ratios over the seven corners, both sides' levels and the calibrated codes are r_pu = 1.0203 and r_pd = 1.0117. Every pull-up ratio lies within 3.61% of its mean and every pull-down ratio within 3.22%. The calibration taps that follow are 0.50502 and 0.50212 of VDD (`spice/vref_div.spice`).

## Against the targets

Every side of every corner and crossing reaches its calibration target with at least 13% of the code range to spare at both ends (ff pull-down, code 68 of 511). The largest step at a calibrated code is 0.37% and the largest weak-half step 0.53%, below the 0.75% limit. The transistors hold at most 22.2% of R (ss_rc_low pull-up), below 30% at every corner and code. After calibration the leg's dV/dI is 48.97 to 50.90 ohm at every level, corner and crossing, inside 45 to 55 ohm. The pad capacitance is over the budget (see Pad capacitance).
