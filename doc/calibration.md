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

which is 1200 (1 - t)/t - 0.018 h for equal halves. The catch is that the halves are only equal where the switch's resistance is flat over the drop across one half, because each half sits at its own voltage. A transmission gate is weakest near VDD/2, and with the standard nfet_01v8 and pfet_01v8 it has a dead band there at ss, 1.71 V and -40 C, where both devices are near threshold. In a DC sweep of one finger with 10 mV across it (schematic), W 1 um nfet and W 2 um pfet read 8.7 kohm at 0.88 V at tt but 220 kohm at 0.88 V and 380 kohm at 0.92 V at that crossing. The upper half of our earlier switch (800 such fingers) sat in the band there and dropped 165 mV while the lower half dropped a few, so the pull-up landed 12% strong (see Crossed corners).

`cal_sw` therefore uses the low-Vt nfet_01v8_lvt (W 1 um, L 0.15 um) and pfet_01v8_lvt (W 3 um, L 0.35 um). In the same sweep one finger peaks at 7.6 kohm at ss_cold and reads 2.2 kohm at 0.88 V at tt. The reference switch has 600 fingers a half. The operating point of cal_front in step 1 at the pull-up code that the loop found, with the 1200 ohm reference (schematic), reads:

| Corner | Code | h1 | h2 | Error in Rpu + Rwire |
|---|---|---|---|---|
| tt | 207 | 3.85 ohm | 3.82 ohm | -0.10 ohm (0.01%) |
| ss | 384 | 6.76 ohm | 6.69 ohm | -0.19 ohm (0.02%) |
| ff | 75 | 2.11 ohm | 2.11 ohm | -0.04 ohm (under 0.01%) |
| ss_cold | 307 | 12.41 ohm | 12.09 ohm | -0.54 ohm (0.05%) |

The comparator inputs draw no DC current, so the small switches that pick MID or NODE and TAP1 or TAP2 add no static error. They must still charge the comparator's 1.8 pF input capacitors before the first strobe, which comes 100 ns after ZQ_EN rises. One low-Vt finger does that with a time constant of 14 ns at most.

In step 2 the open switch still leaks from NODE towards the grounded reference through both halves in series. A low-Vt finger leaks 0.23 nA when off at ff and 105 C, so 600 fingers take about 0.14 uA, 0.02% of the pull-down current. The results below include it.

The wiring copy (`rep_wire`) is met4, 2 um by 252 um, 5.93 ohm at tt. That is 24 times the leg's pad wiring of 0.247 ohm (the 5 um trunk of the fifth drawing), which one segment of 24 sees as 5.9 ohm. It sits between each replica's pad and NODE, so both steps see the wiring in series with the devices, as the leg does. The copy follows the metal's corner and temperature like the real wiring. It is 5.9/1200, so a 10% error in the copy moves the result by 0.05%.

## Reference string

TAP1 sets the pull-up and TAP2 the pull-down. With r_pu and r_pd the mean ratios of the leg's dV/dI at its operating levels to its V/I at the balance point, TAP1 = r_pu/(1 + r_pu) of VDD and TAP2 = r_pu/(r_pu + r_pd). A pull-up at V/I = 1200/r_pu then has a dV/dI of 1200 ohm a segment, 50 ohm a leg, and the pull-down follows at 1200/r_pd.

The seg-sweep of the present segment, the gated one (`make seg-sweep`, schematic, `doc/seg_out_trim.md`), gives r_pu = 1.0188 and r_pd = 1.0101 over every corner, crossing and pad level, so TAP1 is 0.50466 and TAP2 0.50214 of VDD. The string is built from one unit of res_high_po, 2.85 um by 10 um (1281 ohm at tt): 20 units and a seventeenth of a unit (17 in parallel) above TAP1, a tenth of a unit between the taps (10 in parallel) and 20 1/3 units below TAP2. That lands within 0.015% of both taps in terms of the calibrated resistance (`spice/vref_div.spice`). Every element is the unit or units of it in parallel, so the ratio of heads to bodies is the same everywhere and the taps hold at every res corner and temperature. res_high_po matches far better than res_generic_po (2.06% um against 12% um in the kit's matching constants), so a section of 20 units has a sigma of 0.11% and TAP1 moves the pull-up target by 0.15% sigma. The string is 51.9 kohm and draws 35 uA at tt. The switched-finger segment before it gave r_pu = 1.0186 and r_pd = 1.0070 and taps of 0.50461 and 0.50286, which the tables below that name it ran with.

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
| Wiring copy | | 5.93 ohm against 24 x 0.247 ohm, under 0.05% | rep_wire and the rout bench's leg wiring at tt |
| Reference switch | | 0.10 ohm of 1200 (0.01%) at tt, 0.54 ohm (0.05%) at ss_cold | operating point at the found code, h1 and h2 |
| Reference string | | 0.15% sigma, 0.025% from rounding the taps | kit matching table |
| Pull-up in all | 2.75% | | |
| Pull-down in all | 5.5% | | |

With the dV/dI ratio within 4% of its mean across corners and levels, the leg stays within 45 to 55 ohm as long as the pull-down stack holds. The eight mismatch samples at each corner carry every term at once. At ss and ff (`make cal-mismatch`, table at the end) their worst legs are 51.82 ohm at ss and 51.34 ohm at ff (both pull-down, 3.6% and 2.7% high), inside the specification's 45 to 55 ohm. The tt samples run in the sign-off bench `cal` (row cal_rout_mismatch, README).

## Results

Every figure below is from the schematic (hand-written netlists with estimated wire loads and junction areas, no extraction). The codes of the transistor loop come from `python3 -m voltlaunch.calfront cal --corner CORNER`, which is what `make cal` runs at tt and what the sign-off command runs as bench `cal`. The loop runs `tx_cal` in d_cosim against cal_front with a 1200 ohm reference, then simulates one leg of 24 seg_out with its 0.22 ohm pad wiring at the found codes, and then runs the loop again against 600 ohm. The codes of the replica sweep come from `python3 -m voltlaunch.calfront codes --corner CORNER` (`make cal-codes` at tt), the way the corner benches get theirs.

| Corner | Codes, transistor loop (pu, pd) | Codes, replica sweep | rout pull-up | rout pull-down | fail_flag at 600 ohm | CPU |
|---|---|---|---|---|---|---|
| tt | 240, 228 | 240, 227 | 50.88 ohm | 50.47 ohm | 1 (pull-up at 511) | 195 s |
| ss | 401, 417 | 401, 417 | 50.65 ohm | 50.73 ohm | 1 (pull-up at 511) | 173 s |
| ff | 85, 69 | 85, 68 | 50.90 ohm | 50.28 ohm | 1 (pull-up at 511) | 304 s |

The table is from the CI run of `.ci/run` on a clean clone of e97c680, the gated segment: the loop columns from the bench `cal` and the sweep column from the replica sweep of the benches `blocks` and `stage_ac` at each corner. At tt and ff the loop lands one pull-down code above the sweep, a last decision that falls within the comparator's offset, and the pull-up codes agree. The eight mismatch samples of that run at tt read 48.79 to 50.91 ohm (pull-up codes 231 to 256, pull-down codes 225 to 244).

rout is the leg's dV/dI at pad levels of VDD/2 -0.2, -0.1, +0.1 and +0.2 V, with all 24 segments pulling up and then all pulling down, and each side reports the level farthest from 50 ohm. At every corner the loop reaches cal_done 11.04 us after start, with no d_cosim time reversal. The peak memory of a run is 1.60 GB with the gated segment (0.8 GB with the switched-finger one).

The CI run of a0e720e on the switched-finger segment read codes 208 and 217 at tt, 357 and 372 at ss and 92 and 105 at ff, and 49.79 to 50.62 ohm.

The SAR steps of the tt loop are plotted in `doc/plots/cal_training_tt.png` (`make cal-trace` on the netlists of e97c680, codes 240 and 228). The common spikes on both comparator inputs at each strobe are the kickback of the input pair, which the 1.8 pF input capacitors keep equal on both sides.

## Crossed corners

The loop runs at the four crossings of `voltlaunch/kit.py` with `python3 -m voltlaunch.calfront cal --corner CROSSING` (schematic).

| Crossing | Codes (pu, pd) | rout pull-up | rout pull-down | fail_flag at 600 ohm |
|---|---|---|---|---|
| ss_cold | 307, 272 | 52.07 ohm | 50.28 ohm | 1 (pull-up at 511) |
| ff_hot_low | 153, 183 | 50.71 ohm | 50.41 ohm | 1 (pull-up at 511) |
| ss_rc_low | 200, 213 | 51.57 ohm | 51.15 ohm | 1 (pull-up at 511) |
| ff_rc_high | 236, 249 | 49.46 ohm | 49.77 ohm | 1 (pull-up at 511) |

At ss_cold the pull-up reads 52.07 ohm at VDD/2 - 0.2 V and 49.97 ohm at VDD/2 + 0.2 V, which is the segment's own spread of dV/dI over the pad levels. The replica sweep there (`python3 -m voltlaunch.calfront codes --corner ss_cold`) finds the same codes, 307 and 272.

ss_cold failed twice while `cal_sw` was built from nfet_01v8 and pfet_01v8 (the loop of `python3 -m voltlaunch.calfront cal --corner ss_cold` on the earlier cal_sw and cal_front with the reworked seg_out, schematic). With one-finger sense switches the loop settled at codes 255 and 227 and read 55.25 ohm. The sense switch from MID to INP sat in the gate's dead band, so at the first strobe, 100 ns after ZQ_EN rose, INP was still at 1.006 V against 0.805 V on MID. The comparator saw INP 144 mV above the tap where the settled difference was 57 mV below it, so the search lost its most significant bit and then set every lower one. With sixteen-finger sense and tap switches INP had settled by each strobe and the loop found exactly the codes of the replica sweep (439 and 381), but the leg read 43.7 ohm. The sweep showed why. At that code NODE sat at 1.027 V and MID at 0.862 V, so the upper half of the reference switch dropped 165 mV (about 230 ohm) in the dead band while the lower half dropped a few millivolts. MID was no longer the middle of the switch, and the pull-up came out 12% strong. The low-Vt gate has no such band, so the halves now stay within 0.4 ohm of each other and one sense finger settles INP long before the first strobe.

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

The table below ran on the switched-finger segment before the gated one and its divider taps (0.50461 and 0.50286 of VDD), with the low-Vt cal_sw and three samples at a time (`make cal-mismatch CAL_JOBS=3`, 28 minutes on a shared eight-core machine). The pull-up codes and legs are those of the run on the segment with finger-end pull-down enables, whose pull-up was the same, and the pull-down legs moved by at most 0.6 ohm.

<!-- cal-mismatch table begin -->
Written by `python3 -m voltlaunch.calfront mismatch --corners ss ff` (schematic).

| corner | sample | pu code | pd code | rout pull-up (ohm) | rout pull-down (ohm) |
|---|---|---|---|---|---|
| ff | 1 | 87 | 92 | 50.97 | 51.34 |
| ff | 2 | 99 | 101 | 49.11 | 50.47 |
| ff | 3 | 98 | 101 | 49.18 | 50.33 |
| ff | 4 | 87 | 100 | 51.23 | 50.46 |
| ff | 5 | 91 | 93 | 50.68 | 51.23 |
| ff | 6 | 97 | 112 | 49.18 | 49.11 |
| ff | 7 | 99 | 102 | 48.82 | 50.32 |
| ff | 8 | 95 | 97 | 50.58 | 50.77 |
| ss | 1 | 349 | 352 | 50.87 | 51.77 |
| ss | 2 | 374 | 371 | 48.72 | 50.89 |
| ss | 3 | 366 | 363 | 49.17 | 51.07 |
| ss | 4 | 355 | 363 | 50.84 | 51.21 |
| ss | 5 | 358 | 352 | 49.31 | 51.82 |
| ss | 6 | 363 | 384 | 49.27 | 49.10 |
| ss | 7 | 377 | 363 | 48.40 | 51.29 |
| ss | 8 | 363 | 366 | 49.39 | 51.10 |

Worst leg at ff: 51.34 ohm.
Worst leg at ss: 51.82 ohm.
<!-- cal-mismatch table end -->
