# Calibration front end

`cal_front` (`spice/levels/cal_front.spice`) sets the trim codes of both driver legs. It holds two replica segments with a scaled copy of the leg's pad wiring each, a reference switch to the ZQ pad, a resistor string with two taps (`vref_div`) and a StrongARM comparator with an SR latch (`cmp_sa`). The calibration FSM `tx_cal` drives it from the logic. On the board, ZQ has a 1200 ohm precision resistor to ground.

```
                 PUB[8:0]                        PD[8:0]
                    |                               |
VDD -- replica pull-up -- PADU        PADD -- replica pull-down -- VSS
       (XREPU, PG = REP_PU_ENB)  |        |  (XREPD, NG = REP_PD_EN)
                            rep_wire   rep_wire
                          (5.3 ohm)    (5.3 ohm)
                                 |        |
                                 +- NODE -+
                                     |
                            cal_sw half (ZQ_EN)
                                     |
                                    MID
                                     |
                            cal_sw half (ZQ_EN)
                                     |
                                    ZQ pad ---- 1200 ohm (board) ---- ground

   INP = MID while ZQ_EN, NODE otherwise      INN = TAP1 while TAP_SEL = 0, TAP2 otherwise
                       cmp_sa (CMP_CLK) -> Q, VALID
```

## Operation

Step 1 finds the pull-up code. The replica pull-up drives the ZQ pad through its wiring copy and the closed reference switch, and `tx_cal` runs a successive approximation over the nine trim bits against TAP1. Step 2 finds the pull-down code. The reference switch opens, the replica pull-up stays on at its new code, the replica pull-down turns on, and the search runs again against TAP2. After step 2 both replicas and the switch are off.

| Signal | Step 1 | Step 2 | After calibration |
|---|---|---|---|
| REP_PU_ENB (replica pull-up on when low) | 0 | 0 | 1 |
| REP_PD_EN | 0 | 1 | 0 |
| ZQ_EN, ZQ_ENB | 1, 0 | 0, 1 | 0, 1 |
| TAP_SEL, TAP_SELB | 0, 1 | 1, 0 | held |
| comparator inputs | MID against TAP1 | NODE against TAP2 | |
| Q = 1 means | pull-up too strong | pull-down too weak | |

The comparator evaluates while CMP_CLK is high and resets while it is low. Q is 1 when INP is above INN, and VALID rises once the comparator has decided and falls in reset. Both leave `cmp_sa` three gates after the StrongARM outputs, so VALID never rises ahead of a settled Q. `tx_cal` moves on one cycle in eight of the 78.125 MHz clock and reads Q and VALID through a two-flop synchroniser.

The pull-up code is active low on the trim lines (PUBk is the complement of bit k), and the pull-down code active high, as on every seg_out.

## Why this topology

The pull-down step reuses the very pull-up devices that step 1 calibrated, so the pull-down inherits the pull-up's error once and never picks up a second replica's mismatch. We keep the reference resistor out of step 2 for two reasons. A pull-down balanced in parallel with it would double the inherited pull-up error, and it would cut the slope of the node voltage against the code, which makes the comparator offset weigh more. So the reference switch opens for step 2 and the reference never loads NODE there.

An isolation switch in series with the reference carries the whole step 1 current, and sensing on either side of it puts its on-resistance into the pull-up target. Sensed at NODE, the pull-up ends up high by (1 - t)/t of the switch, nearly all of it at t = 0.503. Sensed at the pad, it ends up low by the whole switch. We split the switch into two equal halves and sense between them at MID. With h1 above MID and h2 below it, the balance reads

Rpu + Rwire = 1200 (1 - t)/t + h2 (1 - t)/t - h1,

which is 1200 (1 - t)/t - 0.012 h for equal halves. The catch is that the halves are only equal when they drop little. A transmission gate near VDD/2 is barely on (one finger of W 1 um nfet and W 2 um pfet is 10.1 kohm at tt and 12.5 kohm at ss), and each half sits at its own voltage. Our first switch of 80 fingers a half read 137 and 87 ohm at tt, so the pull-up settled 4.5% low (code 257 where 221 was right). With 800 fingers a half each drops about 10 mV, and the replica sweep at tt reads h1 = 13.5 ohm and h2 = 12.7 ohm, so the residue is 0.8 ohm (0.07%). The comparator inputs draw no current, so the two small switches that pick MID or NODE and TAP1 or TAP2 add no error.

In step 2 the open switch still leaks from NODE towards the grounded reference through both halves in series. The figure at ss and ff in the results below includes it.

The wiring copy (`rep_wire`) is met4, 2 um by 230 um, 5.32 ohm at tt. That is 24 times the leg's pad wiring of 0.22 ohm, which one segment of 24 sees as 5.3 ohm. It sits between each replica's pad and NODE, so both steps see the wiring in series with the devices, as the leg does. The copy follows the metal's corner and temperature like the real wiring. It is 5.3/1200, so a 10% error in the copy moves the result by 0.04%.

## Reference string

TAP1 sets the pull-up and TAP2 the pull-down. With r_pu and r_pd the mean ratios of the leg's dV/dI at its operating levels to its V/I at the balance point, TAP1 = r_pu/(1 + r_pu) of VDD and TAP2 = r_pu/(r_pu + r_pd). A pull-up at V/I = 1200/r_pu then has a dV/dI of 1200 ohm a segment, 50 ohm a leg, and the pull-down follows at 1200/r_pd.

The seg-sweep (`make seg-sweep`, schematic, `doc/seg_out_trim.md`) gives r_pu = 1.0192 and r_pd = 1.0063 over every corner, crossing and pad level, so TAP1 is 0.50475 and TAP2 0.50318 of VDD. The string is built from one unit of res_high_po, 2.85 um by 10 um (1281 ohm at tt): 21 units above TAP1, 1/15 unit between the taps (15 units in parallel) and 21 1/3 units below TAP2. That lands within 0.016% of both taps in terms of the calibrated resistance. Every element is the unit or units of it in parallel, so the ratio of heads to bodies is the same everywhere and the taps hold at every res corner and temperature. res_high_po matches far better than res_generic_po (2.06% um against 12% um in the kit's matching constants), so a section of 21 units has a sigma of 0.11% and TAP1 moves the pull-up target by 0.15% sigma. The string is 54.3 kohm and draws 33 uA at tt.

## Comparator

`cmp_sa` is a StrongARM latch with an nfet input pair, a clocked tail, cross-coupled nfets and pfets and four reset pfets, followed by two inverters, a NOR SR latch and output inverters. VALID is a NOR of the two inverter outputs, so both StrongARM outputs carry the same load.

The input pair is W 8 um by L 1.5 um. The kit gives nfet_01v8 a Vth mismatch of 3.356 mV um for one device (`sw_mm_vth0_sky130_fd_pr__nfet_01v8` in `models_global.spice` of the kit's combined models), so 4.75 mV um for a pair, and W L = 12 um^2 gives 1.37 mV. The cross-coupled devices are W 4 um by L 0.5 um, and their mismatch is divided by the input pair's gain while the outputs integrate. Each input has 1.8 pF of MIM capacitance, which keeps the kickback of the input gates to a common-mode step of about 40 mV and makes it the same on both inputs, whatever impedance the selected tap or node has behind its switch.

`make cmp-offset` puts 32 comparators on one input ramp near TAP1 at tt with device mismatch on (seed 1), strobed at 50 MHz, and reads each one's threshold to 0.25 mV. It gave a sigma of 1.97 mV and a mean of -0.22 mV, against the budget of 2.6 mV (schematic). At the divider slope of about 0.375 mV per ohm, 1.7 sigma is 0.75% of 1200 ohm.

## Error stack

A comparator that gives only a sign leaves up to one full step after its last decision, and the pull-down inherits whatever error the pull-up has. The budget of each term is taken at 1.7 sigma, the worst of eight samples.

| Term | Budget | This design | Source |
|---|---|---|---|
| One trim step at the found code | 0.75% | 0.10 to 0.17% pull-up, 0.09 to 0.23% pull-down | replica sweeps at tt, ss and ff (`make cal-codes` and the corner runs), schematic |
| Comparator offset, 1.7 sigma | 1% | 0.74% (sigma 1.97 mV at 0.61 mV a code and 0.135% a code at tt) | `make cmp-offset`, schematic |
| Replica against the average of 24 segments | 1% | set by the seg_out resistor area (0.6% sigma) | seg_out |
| Wiring copy | | 5.32 ohm against 24 x 0.222 ohm, under 0.05% | rep_wire and the rout bench's leg wiring at tt |
| Reference switch | | 0.8 ohm of 1200 (0.07%) at tt | replica sweep at tt, h1 and h2 |
| Reference string | | 0.15% sigma, 0.016% from rounding the taps | kit matching table |
| Pull-up in all | 2.75% | | |
| Pull-down in all | 5.5% | | |

With the dV/dI ratio within 4% of its mean across corners and levels, the leg stays within 45 to 55 ohm as long as the pull-down stack holds. The eight mismatch samples at each corner (table at the end) carry every term at once. Their worst legs are 51.50 ohm at tt (pull-up, 3.0% high, the same in the sign-off run below), 47.99 ohm at ss (pull-down, 4.0% low) and 51.51 ohm at ff (pull-up), inside the specification's 45 to 55 ohm.

## Results

Every figure below is from the schematic (hand-written netlists with estimated wire loads and junction areas, no extraction). The codes of the transistor loop come from `python3 -m voltlaunch.calfront cal --corner CORNER`, which is what `make cal` runs at tt and what the sign-off command runs as bench `cal`. The loop runs `tx_cal` in d_cosim against cal_front with a 1200 ohm reference, then simulates one leg of 24 seg_out with its 0.22 ohm pad wiring at the found codes, and then runs the loop again against 600 ohm. The codes of the replica sweep come from `python3 -m voltlaunch.calfront codes --corner CORNER` (`make cal-codes` at tt), the way the corner benches get theirs.

| Corner | Codes, transistor loop (pu, pd) | rout pull-up | rout pull-down | fail_flag at 600 ohm | CPU |
|---|---|---|---|---|---|
| tt | 212, 223 | 51.08 ohm | 49.41 ohm | 1 (pull-up at 511) | 274 s |
| ss | 435, 453 | 50.91 ohm | 49.36 ohm | 1 (pull-up at 511) | 260 s |
| ff | 74, 91 | 51.25 ohm | 49.30 ohm | 1 (pull-up at 511) | 439 s |

These three rows ran with the string's earlier taps (0.50293 and 0.49845, from ratios of dV/dI at VDD/2 alone). With the present taps the tt loop gives codes 217 and 216 and rout 50.82 ohm (pull-up) and 50.22 ohm (pull-down) (`python3 -m voltlaunch.calfront cal --corner tt`). The ss and ff rows are from `python3 -m voltlaunch.calfront cal --corner CORNER` on the same netlists. The tt row is from `signoff sim` of bench `cal` at tt (command `python3 -m voltlaunch.calfront cal`, which includes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`). The same run took the eight fixed-seed mismatch samples at tt: rout from 48.97 to 51.50 ohm, worst in sample 6. An earlier revision of seg_out gave codes from the replica sweep and `tx_cal` in Icarus equal to those of the transistor loop at all three corners (tt 221 and 224, ss 452 and 463, ff 76 and 88), with rout between 49.37 and 50.67 ohm.

rout is the leg's dV/dI at pad levels of VDD/2 -0.2, -0.1, +0.1 and +0.2 V, with all 24 segments pulling up and then all pulling down, and each side reports the level farthest from 50 ohm. At every corner the loop reaches cal_done 11.04 us after start, with no d_cosim time reversal. The peak memory of a run is 0.8 GB.

The SAR steps of the tt loop are plotted in `doc/plots/cal_training_tt.png` (`make cal-trace`). The common spikes on both comparator inputs at each strobe are the kickback of the input pair, which the 1.8 pF input capacitors keep equal on both sides.

## Crossed corners

At ss with -40 C (`ss_cold`) the loop misses. With one-finger sense switches it settled at 56.7 ohm (`make crossed-cal`, `doc/crossed_corners.md`): the comparator input was still 200 mV from its settled level at the first strobe of a step, because a one-finger gate near VDD/2 is barely on there and each input carries 1.8 pF. Sixteen-finger sense and tap switches settled the input but moved the loop to 43.7 ohm at the same crossing (`python3 -m voltlaunch.calfront cal --corner ss_cold`), for a cause not yet found, so the one-finger switches stay and the crossing is listed as open.

## Running the checks

| Target | What it runs |
|---|---|
| `make cal` | the `cal` bench at tt outside the sign-off command: the loop against 1200 ohm, the leg's rout at the found codes, the loop against 600 ohm |
| `make cal-codes` | the replica sweeps at tt and `tx_cal` in Icarus on them, as the corner benches get their codes |
| `make cal-trace` | the tt loop, plotted into `doc/plots/cal_training_tt.png` |
| `make cal-mismatch` | the loop and rout at ss and ff for the eight fixed-seed mismatch samples, into the table below (`--corners tt ss ff` adds tt) |
| `make cmp-offset` | 32 comparators on one input ramp at tt with mismatch on, each with its own draw |

## Mismatch samples

Each sample runs with the kit's corner header with device mismatch on (`MC_MM_SWITCH=1`) and a fixed seed of 1 to 8, which is the header that the sign-off command gives its mismatch samples. The replica and the leg draw their own mismatch, and the rout deck places the front end first, as the loop deck does, so that a sample draws the same replica in both. The loop against 600 ohm is left out of these runs.

The seg_out netlist was revised while this table was being run. tt samples 1 and 2 ran wholly on the earlier revision, and samples 3 and 4 ran their loop on it and their rout on the present one, so those four rows are not a valid sample. The rest ran on the present netlist. `make cal-mismatch` must be run again before these figures are quoted.

<!-- cal-mismatch table begin -->
Written by `python3 -m voltlaunch.calfront mismatch --corners tt ss ff` (schematic).

| corner | sample | pu code | pd code | rout pull-up (ohm) | rout pull-down (ohm) |
|---|---|---|---|---|---|
| ff | 1 | 77 | 88 | 50.73 | 49.53 |
| ff | 2 | 75 | 82 | 51.13 | 50.41 |
| ff | 3 | 75 | 90 | 51.25 | 49.39 |
| ff | 4 | 75 | 84 | 51.14 | 50.32 |
| ff | 5 | 78 | 90 | 50.80 | 49.33 |
| ff | 6 | 75 | 89 | 51.16 | 49.29 |
| ff | 7 | 74 | 86 | 51.25 | 49.85 |
| ff | 8 | 68 | 88 | 51.51 | 49.52 |
| ss | 1 | 439 | 442 | 50.66 | 50.50 |
| ss | 2 | 427 | 438 | 51.19 | 50.69 |
| ss | 3 | 440 | 483 | 50.71 | 47.99 |
| ss | 4 | 441 | 428 | 50.55 | 51.13 |
| ss | 5 | 432 | 436 | 50.93 | 50.52 |
| ss | 6 | 428 | 461 | 51.15 | 48.78 |
| ss | 7 | 420 | 478 | 51.25 | 48.51 |
| ss | 8 | 440 | 456 | 50.62 | 49.53 |
| tt | 1 | 226 | 216 | 49.55 | 50.53 |
| tt | 2 | 230 | 219 | 49.21 | 49.62 |
| tt | 3 | 218 | 229 | 50.88 | 48.76 |
| tt | 4 | 224 | 218 | 49.15 | 49.77 |
| tt | 5 | 216 | 224 | 50.85 | 48.97 |
| tt | 6 | 207 | 220 | 51.50 | 49.35 |
| tt | 7 | 211 | 220 | 51.31 | 49.75 |
| tt | 8 | 205 | 221 | 51.46 | 49.56 |

Worst leg at ff: 51.51 ohm.
Worst leg at ss: 47.99 ohm.
Worst leg at tt: 51.50 ohm.
<!-- cal-mismatch table end -->
