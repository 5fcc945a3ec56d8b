# seg_out trim

## Design

Each segment has a pull-up and a pull-down of about 1200 ohm, so 24 segments in parallel make a 50 ohm leg. The trim code of each side is split. Bits 4 to 8 are a coarse stage of five res_high_po fingers that hang from the pad, each ending at one switch at the rail. Bits 0 to 3 are a fine stage that sits behind the fixed finger's data switch, on the rail side, where the pad can't see it while the side is off. The calibration's search (tx_cal, MSB first) decides the coarse bits with the fine bits at zero and then the fine bits, so the code only has to be monotonic within each stage, and the fine range covers at least 1.5 coarse steps at every corner so that the fine stage always reaches the target.

A coarse bit's enable does not sit in the current path. It gates the drive of the bit's switch: while the bit is enabled a transmission gate passes PG (or NG) to the switch's gate, and while it is disabled the pass gate is off and a keeper holds the gate at the off level. A disabled finger therefore shows the pad only one off drain at its end, whichever way the side drives, and an enabled finger's end sits near the rail while its side drives. The cell gets only one polarity of each enable (PUBk and PDk), so each coarse bit has a minimum inverter for the other.

| Part | Pull-up | Pull-down |
|---|---|---|
| fixed finger | res_high_po 1.41 x 4.135 um (1232 ohm at tt) from PAD to UF | res_high_po 1.41 x 4.265 um (1262 ohm) from PAD to DF |
| data switch | pfet 15.5 / 0.15, about 245 ohm at tt | nfet 9 / 0.20, about 125 ohm |
| rail piece | res_generic_po 2 x 3.864 um, 110 ohm, UX to VDD | res_generic_po 2 x 7.598 um, 200 ohm, DX to VSS |
| fine bits 0 to 3 | res_high_po of 871, 436, 218 and 109 ohm from UX, each with a pfet enable at 55% of its finger (3.571 / 0.15, m = 1 to 8) | 5918, 2959, 1480 and 740 ohm from DX, each with an nfet enable at 25% (0.442 / 0.15, m = 1 to 8) |
| coarse fingers, bits 4 to 8 | one res_high_po 0.35 um strip each, 58.6, 28.8, 13.9, 6.5 and 2.8 um | 65.0, 30.7, 14.8, 6.9 and 3.0 um |
| coarse switches | pfet 0.42 / 0.15 at VDD, m = 1 to 16, 13% of the bit | nfet 0.42 / 0.20 at VSS, m = 1, 1, 2, 4 and 8, 4 to 8% of the bit |
| coarse gating, each bit | inverter 0.42 / 0.15 pair, pass gate 0.42 um (0.84 and 1.68 um for bits 7 and 8), keeper pfet 0.42 / 0.15 | inverter, pass gate 0.42 um (0.84 um for bit 8), keeper nfet 0.42 / 0.15 |
| gate on PG and NG | 15.5 um of fixed pfet, 0 to 13.0 um of coarse pfet behind the pass gates, 7.6 um of pass-gate diffusion | 9 um of fixed nfet, 0 to 6.7 um behind the pass gates, 5.0 um of diffusion |

The rail piece's drop lifts the data switch's source, and the switch's channel then depends on the current through it, so the leg's dV/dI departs from its V/I by more at high current. With a 130 ohm pull-up rail piece the pull-up's dV/dI over V/I spread 4.55% from its mean, and with 110 ohm 3.52%, so the fine fingers hang beside the rail piece instead of in series with it, and the rail piece is kept low. The nfet's larger overdrive tolerates 200 ohm on the pull-down.

Every trim finger is res_high_po, so fine and coarse weights follow the same poly over process and temperature. The fixed finger is res_high_po as well. Only the two rail pieces are res_generic_po, with their contact heads in r (two ends of three rows of six contacts, 2*rcontact/18), and they carry no trim. Bits 7 and 8 are single short strips, so their contact heads are a larger part of their weight (about 18% of bit 8), and the sweep's fine range over each coarse step (at least 1.53) still covers that.

The coarse switches turn on through their pass gates, so the enabled coarse fingers start to conduct later than the fixed finger. In a one-segment edge deck with an ideal 50 ps edge on PG and NG (1200 ohm to VDD/2 and 13 fF on the pad, schematic, scratch deck outside the repository) the pad's midpoint came 6.5 ps later at tt, 12.3 ps at ss and 1.4 ps at ff than with the coarse gates tied straight to PG and NG, about the same on the rise and the fall. Larger pass gates (2 and 4 times) and a 1 um inverter and keeper shortened it by 1 to 3 ps at ss and were not kept. The segment holds 70 transistor instances (129 with m expanded) and 22 resistors, against 34 and 38 in the switched-finger cell before it.

## Directions compared

Four directions were built as scratch cells on the same interface and measured with the same two runs before one was drawn. The figures are from the schematic: `python3 -m voltlaunch.segcap --cell <cell> --corners tt ss ff ss_cold ff_hot_low ss_rc_low ff_rc_high [--coarse-bits 5]` for the pad capacitance (codes from the stored mean ratios) and `python3 -m voltlaunch.trimsweep --cell <cell> [--coarse-bits 5]` for the trim limits. A pad-side net is one between the pad and a data switch, which counts in full while its side is off.

| Direction | Pad-side nets a side | Pad capacitance, tt / ss / ff (fF) | Crossings (fF) | Trim limits | Gate on PG / NG (um) | Transistor instances |
|---|---|---|---|---|---|---|
| switched fingers with their trim on the pad side (the cell before) | 12 | 44.0 / 39.0 / 47.1 | 41.6 to 45.3 | all met; 96 wrong-way fine steps at ff_rc_high on the pull-down | 28.8 / 17.6 | 34 |
| A: coarse fingers on the pad side with stacked data switch and enable, fine trim behind the fixed switch | 7 | 34.0 / 29.6 / 40.1 | 30.8 to 37.3 | all met | 28.5 / 15.7 | 30 |
| B: the whole trim behind one data switch a side | 2 | 25.9 / 20.7 / 29.3 | 23.5 to 26.4 | dV/dI over V/I 0.97 to 2.0, leg 53.7 to 60.6 ohm | 26 / 10 | 24 |
| C: finger-end enables, data switches at the rail | 19 | 34.2 / 38.7 / 28.5 | 32.5 to 35.7 | all met | 93.9 / 26.6 | 34 |
| D: A with each coarse switch's drive gated by its enable (kept) | 7 | 21.2 / 22.7 / 20.1 | 19.8 to 22.8 | all met | 28.5 at most / 15.7 at most | 70 |

In A the worst case is ff with 17 segments up, where the pull-up that drives shows 45.1 fF. Calibration enables few coarse bits at ff, and a disabled bit keeps its data pfet on while its side drives, so the channel, the middle node and the enable's drain hang on the pad through the finger. That is most of the 29.9 fF of devices there. D takes exactly that away, and it draws bits 7 and 8 as one strip each instead of 2 and 4 unit strips, which cuts the coarse poly by about 40%. A was drawn first: the stage on it read 1.659, 1.492 and 1.842 pF on the pad node and -10.66, -11.39 and -9.81 dB of SDD22 at tt, ss and ff (`stage_ac`, extracted), so it missed the specification at tt and ff. D was drawn next and is kept, at the cost of 40 more transistors a segment (about 1,900 more in the stage) and the turn-on delay of its coarse fingers. A sizing pass over A (four coarse bits, uncontacted middle nodes, larger pairs) reached 24.1 to 30.7 fF with its pull-up ratio 3.82% from the mean, and went no further because the ratio at ss_cold caps the pairs' share. The discarded cells and their attempts are in `doc/failures.md`.

B shows why the coarse range can't go behind the switch. The switch's source sits I times the trim network above its rail, so its overdrive falls with the current, and with 400 to 1000 ohm of trim below it dV/dI over V/I spread from 0.97 to 2.0 across levels and corners. In D the network behind the switch stays within 110 to 200 ohm. C trades the disabled channels for enabled ones: with every enable at the finger end, the enabled pairs' channels and middle nodes sit in front of the off data switches at the rail, so ss, where calibration enables the most fingers, is the worst corner, and the data switches at the rail put 94 um of pfet on PG.

## Pad capacitance

Every capacitance inside a segment reaches the pad through a few hundred ohm at most, so at 1.25 GHz the 24 segments of a leg act as one capacitance on the pad node, and that capacitance sets the return loss. The budget is 32 fF a segment as drawn (1.1 pF a pad node with 200 fF of pad and ESD and 110 fF of trunk), and `make seg-cap` flags a schematic figure over 33 fF.

`make seg-cap` (`python3 -m voltlaunch.segcap`) sweeps one seg_out at each corner for the codes that calibration settles on (the stored mean ratios, the split search) and solves the two FFE-off pad levels, 17 and 7 segments pulling up, into the 50 ohm leg load. An AC run then holds the pad of one seg_out at each level, once pulling up and once pulling down, and reads Im(Y)/omega at 1.25 GHz. A second run with the kit's poly capacitance factor (sw_fox_poly_cap) at zero gives the devices, and the difference is the poly. The figure of a level is the mean over the leg, 17 segments in one state and 7 in the other, and the segment figure is the larger of the two levels.

Segment pad capacitance at the worse FFE-off level, in fF, as the total with poly and devices (`make seg-cap SEG_CAP_CORNERS="tt ss ff ss_cold ff_hot_low ss_rc_low ff_rc_high"`, schematic):

| Corner | Codes (up, down) | Level | Total | Poly | Devices |
|---|---|---|---|---|---|
| tt | 240, 228 | 7 up | 20.8 | 8.0 | 12.8 |
| ss | 389, 406 | 17 up | 22.6 | 10.3 | 12.3 |
| ff | 85, 69 | 7 up | 19.9 | 7.1 | 12.8 |
| ss_cold | 339, 304 | 17 up | 22.3 | 9.7 | 12.6 |
| ff_hot_low | 149, 165 | 17 up | 19.7 | 6.8 | 13.0 |
| ss_rc_low | 176, 166 | 17 up | 21.9 | 6.9 | 15.0 |
| ff_rc_high | 307, 307 | 17 up | 19.8 | 9.0 | 10.8 |

The driving and the off state now lie within about 1.5 fF of each other at every corner, because neither leaves a conducting channel on the pad side. Most of the devices' share is the off switches' drains and overlap on the pad-side nets. Drawn, the segment adds 26.2 fF of wiring on its pad-side nets (`doc/out_stage_layout.md`), and the stage reads 1.152, 1.173 and 1.215 pF on the pad node at tt, ss and ff (`stage_ac`, extracted, CI run of e97c680), 52 to 115 fF over the 1.1 pF row. Less the 200 fF of pad and ESD and the 56.9 fF of trunk, tabs and via stacks that the stand-in build of the stage gives a leg, that is 37.3, 38.2 and 39.9 fF a drawn segment at tt, ss and ff against the 32 fF budget.

## Heads

A poly contact is 152 ohm nominal and 252 ohm at the kit's high-resistance corner, and neither the res_generic_po model nor capacitance-only extraction holds it. The two rail pieces are drawn with three rows of six contacts at each end (licon 0.17 um, spacing 0.17 um, poly enclosure 0.05 um), so each carries 2 x 152/18 = 16.9 ohm of heads, from one parameter of seg_out, `rcontact=152`, which a deck can set per instance. res_high_po holds its heads in the kit model. The heads are only the `r={2*rcontact/18}` term of a res_generic_po instance, and the poly bodies of res_generic_po are the cap_p2ps instances XC<resistor>A and XC<resistor>B, so LVS compares the resistors alone.

`make seg-sweep-contacts` sweeps ss once more with every contact at 252 ohm and the codes from the stored mean ratios (r_pu = 1.0188, r_pd = 1.0101). It reads codes 400 and 406, 22% and 21% spare at the strong end, weak-half steps of 0.61% and 0.37%, steps at the code of 0.37% and 0.19%, dV/dI over V/I of 0.999 to 1.031, no wrong-way step in either stage, fine ranges of 1.90 and 1.71 coarse steps, and the leg at 49.18 to 50.28 ohm. At 152 ohm ss settles on codes 389 and 406, so the high contact value costs 11 codes on the pull-up, whose rail piece carries its heads in series with the data switch.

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
| tt | pull-up | 1588 | 901 | 229 | 1179.7 | 45% | 55% | 0.48% | 0.23% | 49.11 to 50.65 | 0.999 to 1.030 | 15.5% | 16.4% |
| tt | pull-down | 1585 | 903 | 226 | 1191.8 | 44% | 56% | 0.33% | 0.24% | 49.63 to 50.49 | 0.999 to 1.017 | 7.9% | 8.5% |
| ss | pull-up | 1873 | 1054 | 389 | 1177.8 | 76% | 24% | 0.53% | 0.21% | 49.04 to 50.43 | 0.999 to 1.028 | 15.7% | 16.4% |
| ss | pull-down | 1909 | 1080 | 406 | 1188.6 | 79% | 21% | 0.34% | 0.18% | 49.49 to 50.56 | 0.999 to 1.021 | 10.4% | 10.8% |
| ff | pull-up | 1335 | 764 | 84 | 1180.7 | 16% | 84% | 0.46% | 0.30% | 49.15 to 50.93 | 0.999 to 1.035 | 15.6% | 16.3% |
| ff | pull-down | 1314 | 755 | 67 | 1193.7 | 13% | 87% | 0.33% | 0.28% | 49.72 to 50.42 | 1.000 to 1.014 | 6.5% | 7.0% |
| ss_cold | pull-up | 1782 | 1001 | 338 | 1179.7 | 66% | 34% | 0.49% | 0.28% | 49.07 to 51.67 | 0.998 to 1.051 | 16.6% | 17.4% |
| ss_cold | pull-down | 1718 | 972 | 295 | 1190.0 | 58% | 42% | 0.34% | 0.19% | 49.56 to 50.26 | 1.000 to 1.014 | 7.0% | 7.2% |
| ff_hot_low | pull-up | 1449 | 822 | 149 | 1178.2 | 29% | 71% | 0.50% | 0.27% | 49.05 to 50.82 | 0.999 to 1.035 | 16.6% | 17.7% |
| ff_hot_low | pull-down | 1481 | 844 | 165 | 1189.0 | 32% | 68% | 0.34% | 0.23% | 49.44 to 50.84 | 0.998 to 1.026 | 10.9% | 11.6% |
| ss_rc_low | pull-up | 1491 | 836 | 176 | 1180.0 | 34% | 66% | 0.48% | 0.37% | 49.08 to 51.86 | 0.998 to 1.055 | 19.5% | 20.9% |
| ss_rc_low | pull-down | 1492 | 845 | 166 | 1191.5 | 32% | 68% | 0.32% | 0.21% | 49.58 to 51.50 | 0.999 to 1.037 | 13.2% | 14.0% |
| ff_rc_high | pull-up | 1697 | 975 | 306 | 1179.9 | 60% | 40% | 0.49% | 0.30% | 49.14 to 50.08 | 0.999 to 1.019 | 11.5% | 12.7% |
| ff_rc_high | pull-down | 1709 | 983 | 306 | 1191.2 | 60% | 40% | 0.34% | 0.23% | 49.62 to 50.00 | 1.000 to 1.007 | 4.8% | 5.3% |

No step goes the wrong way in either search stage at any corner or crossing. The least fine range over a coarse step is 1.53 (ss_rc_low pull-down), and at ff it is 1.65 and 1.66.

| corner | pull-up | pull-down |
|---|---|---|
| tt | 1.69 | 1.65 |
| ss | 1.70 | 1.60 |
| ff | 1.65 | 1.66 |
| ss_cold | 1.68 | 1.64 |
| ff_hot_low | 1.70 | 1.65 |
| ss_rc_low | 1.70 | 1.53 |
| ff_rc_high | 1.74 | 1.68 |

The leg's dV/dI at each pad level after calibration, in ohm, with the number of segments pulling up:

| corner | pull-up code | pull-down code | 17 up | 7 up | 24 up | 16 up | 8 up | 0 up | worst |
|---|---|---|---|---|---|---|---|---|---|
| tt | 229 | 226 | 49.90 | 50.14 | 49.11 | 49.97 | 50.17 | 49.63 | 49.11 |
| ss | 389 | 406 | 49.83 | 50.03 | 49.04 | 49.90 | 50.06 | 49.49 | 49.04 |
| ff | 84 | 67 | 49.95 | 50.24 | 49.15 | 50.03 | 50.26 | 49.72 | 49.15 |
| ss_cold | 338 | 295 | 50.02 | 50.34 | 49.07 | 50.11 | 50.37 | 49.56 | 49.07 |
| ff_hot_low | 149 | 165 | 50.01 | 50.19 | 49.05 | 50.09 | 50.23 | 49.44 | 49.05 |
| ss_rc_low | 176 | 166 | 50.44 | 50.70 | 49.08 | 50.56 | 50.77 | 49.58 | 49.08 |
| ff_rc_high | 306 | 306 | 49.63 | 49.85 | 49.14 | 49.68 | 49.86 | 49.62 | 49.14 |

The mean ratios over the seven corners, both sides' levels and the calibrated codes are r_pu = 1.0188 and r_pd = 1.0101. Every pull-up ratio lies within 3.52% of its mean and every pull-down ratio within 2.69%. The calibration taps that follow are 0.50466 and 0.50214 of VDD (`spice/vref_div.spice`).

## Against the targets

Every side of every corner and crossing reaches its calibration target with at least 13% of the code range to spare at both ends (ff pull-down, code 67 of 511). The largest step at a calibrated code is 0.37% and the largest weak-half step 0.53%, below the 0.75% limit. The transistors hold at most 20.9% of R (ss_rc_low pull-up), below 30% at every corner and code. After calibration the leg's dV/dI is 49.04 to 50.77 ohm at every level, corner and crossing, inside 45 to 55 ohm. The segment reads 19.7 to 22.6 fF on the schematic, under the 33 fF that `make seg-cap` allows, and the drawn stage's pad node is over its 1.1 pF row (see Pad capacitance).
