# Run cost of the corner benches

Two command benches dominate the sign-off run, `lane_long` (the whole transistor lane) and `blocks` (the driver bench). Both run a replica sweep for the trim codes, the tap pulse decks and then their own decks, all on schematic transistors. This page shows where their CPU time goes and what was changed to cut it, in six rounds, a comparison of step ceilings and the shared model cards, with the figures before and after each. The circuits, limits and compared bits are the same throughout.

- First round (operating points, further below): `blocks` at ff from 2967 to 2627 CPU s, `lane_long` unchanged.
- Second round (transient tolerances, and the independent decks of a bench side by side): at tt, `lane_long` from 2586 to 1515 CPU s (43 to 25 CPU-min) and 20 min of wall time, `blocks` from 2131 to 1345 CPU s and from 36 to 11.5 min of wall time.
- Third round (every deck in the memory ledger, and the driver bench without the long-channel pulses): `blocks` at tt from 1405 to 1041 CPU s.
- Fourth round (why the lane costs twice as much at ff): Newton failures at the turn-on of the clock buffers' output nfets, at ff and -40 C only. With those nfets at L 0.18 um the first 40 ns of the ff lane took 336 CPU s against 550 (tt 326), and the whole ff lane transient 1432 CPU s against 2008 (tt 1245), on scratch decks. The nfets are now L 0.18 um in `spice/clkbuf.spice`.
- Fifth round (the driver bench at ff): the pulse, swing and eye decks found no operating point at ff, and the replica sweeps and the static deck spent most of their time on failed Newton starts. Source stepping and a probe of the sweep's warm start took the analysis time of the ff operating points from 531 to 243 s, and `blocks` at ff from 1383 to 1216 CPU s under a heavier load (1136 to 1170 in three runs, scaled to the before run's load). tt is unchanged. In CI it took 24.7 CPU-min at ff, still over 20.
- Sixth round (where the driver bench's eye deck spends its time, on its first 40 ns): at ff and -40 C it takes 22 % more Newton iterations than at tt, no longer through failed Newton solves but a little more on every edge, spread over the taps, the driver and the clock buffer. At both corners a fifth to two fifths of its transient time goes to the segments' trim enables, which never move, and the idle branches behind them. No solver setting or deck change that was tried cut the time without moving the far-end waveform by 37 mV or more, so nothing changed.
- Both lanes in CI (R30): `make check` took 80 minutes with `lane_short` and the flow in the run, against 73 before them.
- Shared model cards (on the gated segment's drawn stage): every deck now runs the kit's transistors as plain instances on one card set per type, width and finger count, in place of the kit's subcircuits with their private cards. The same time points and Newton iterations, every printed figure within a few parts in 10^4, and at tt `lane_long` from 1749 to 1098 CPU s and 4.23 to 0.25 GB, `blocks` from 1289 to 698 CPU s and 3.61 to 0.23 GB. In CI every lane run took 16.9 to 21.2 CPU-min a corner and `blocks` 13.7 to 19.4, within the 25 and 20 of the plan, and `make check` 41 minutes against 88.
- Step ceiling at ff (R32, with the drawn stage): against 10 ps, the 25 ps ceiling moves the near-end P/N skew and the short eye's vertical closure by more than a tenth of their margin. 15 ps holds every figure, at 12 to 17 % more CPU, and is now the ceiling of every transient deck.

## The drawn stage in the decks

The drawn output stage replaced the schematic's out_stage in every deck that holds the driver. Its netlist (`make layout`) holds the same 1,632 transistor instances, folded from Magic's 5,280, and adds Magic's 21,395 capacitors between the stage's nets and the 576 res_generic_po body halves. In the CI run of 24e7153 the benches read, in CPU-min at tt, ss and ff:

| Bench | Schematic stage (CI of 5baba0f) | Drawn stage (CI of 24e7153) |
|---|---|---|
| lane_long | 28.2, 27.0, 32.2 | 39.7, 36.5, 45.5 |
| blocks | 20.2, 19.0, 24.7 | 28.2, 26.3, 32.4 |
| cal | 6.2, 6.0, 9.2 | 5.9, 5.5, 9.0 |

The peak of a lane deck went from 2.85 to 2.87 GB and that of a driver deck stayed at 2.25 GB, so the capacitors cost time rather than memory. How much of the time comes from the matrix's extra entries and how much from the heavier pad node (2.1 to 2.3 pF instead of 1.3 to 1.4 pF, slower edges near the pads) was not separated. `make check` took 73 minutes, against 52 before, with the lane's faults at 24 minutes against 16, and the lowest available memory was 2.94 GB.

## Both lanes in CI (R30)

`lane_short` joined the sign-off run with the flow bench, the 15 ps ceiling and every bench of the lane's configuration started fourteen at a time. The run of `.ci/run` on a clean clone of fef83a7 took 80 minutes on eight cores, within the 90 that the plan allows and well over the specification's 30-minute aim. The benches took about 53 minutes and the three faults 25, of which the `seg_sel_post_complement` fault's three `blocks` runs were the longest. The fault stays on `blocks`, because the model rows that a circuit fault must move are printed only by `blocks` and `lane_long`, and `blocks` is the shorter of the two.

| Bench, CI run of fef83a7 | tt | ss | ff |
|---|---|---|---|
| lane_long, whole-lane deck by ngspice's clock (min) | 33.0 | 32.3 | 34.6 |
| lane_short, whole-lane deck by ngspice's clock (min) | 29.6 | 28.3 | 30.4 |
| blocks (CPU-min) | 23.8 | 24.5 | 29.1 |
| cal (CPU-min) | 3.6 | 3.7 | waited out its limit |
| flow (CPU-min) | 19.0 | | |

Two benches of that run never simulated their corner. The calibration loop at ff and the drawn stage's AC deck at ff wrote their decks and waited in the memory ledger at the driver decks' priority while six lane decks held the memory, until signoff stopped them at their 30-minute limits. Both now book at a priority above the lane decks (`memory.SHORT_PRIORITY`, with the flow's booking), since they hold 0.9 and 1.4 GB for seconds to minutes. The lane benches stopped after their decks on a name clash, mended in bc937b7, so the run printed no cpu_seconds for them. A lane run stays over the 25 CPU-min target, which the plan sets again on the redesigned stage.

## Step ceiling at ff (R32)

Every transient deck of `lane_long` and `blocks` runs with a 25 ps step ceiling: the lane deck (`tran 10p ... 0 25p uic` in `voltlaunch/corner.py`) and the pulse, swing and eye decks (`pulses.MAX_STEP_PS`). On the 40 ns cuts of the sixth round this ceiling put the far-end edges about 7 ps later than a 10 ps ceiling. We ran both benches whole at ff with ceilings of 25, 15 and 10 ps and compared every figure that they print. Against the 10 ps run, the 25 ps ceiling moves two figures by more than a tenth of their margin, the near-end P/N skew and the short eye's vertical closure. At 15 ps every figure is within a tenth of its margin of the 10 ps run. Every figure in this section holds the extracted output stage.

### Runs

The six runs are from commit 4806962, each in its own work tree after `make rtl channels layout` (the three copies of `build/layout/out_stage_extracted.spice` were identical). The commands were

    signoff sim signoff/lane.toml lane_long --corner ff --out build/r32_lane_ff_<ceiling>
    signoff sim signoff/lane.toml blocks --corner ff --out build/r32_blocks_ff_<ceiling>

For the 15 and 10 ps runs two lines were changed in the work tree and not committed:

| File | As committed (25 ps) | 15 ps run | 10 ps run |
|---|---|---|---|
| `voltlaunch/corner.py`, lane deck | `f"tran 10p {stop_ns:.3f}n 0 25p uic",` | `... 0 15p uic",` | `... 0 10p uic",` |
| `voltlaunch/pulses.py`, pulse, swing and eye decks | `MAX_STEP_PS = 25` | `MAX_STEP_PS = 15` | `MAX_STEP_PS = 10` |

The machine was shared with three to seven decks of other benches the whole time, so every run also had its time-outs raised (`minutes = 150` for both benches in `signoff/lane.toml`, and a 7200 s deck time-out in `runs.ngspice`). The 25 and 15 ps `blocks` runs booked their decks at the lane decks' priority in the memory ledger (`DRIVER_PRIORITY = 0`), because a first 25 ps run had waited 41 minutes behind a stream of lane decks and was stopped. A first 25 ps `lane_long` run was stopped after 22 minutes to raise its time-outs. Neither change touches a deck. An earlier 25 ps `blocks` run lost its short pulse deck to a SIGTERM while the machine's available memory was down to 33 to 107 MB, and was not used.

| Run | Wall time (min) | One-minute load average, mean (range) |
|---|---|---|
| lane_long, 25 ps | 43.3 | 10.5 (8.8 to 16.2) |
| lane_long, 15 ps | 56.9 | 8.3 (7.0 to 10.2) |
| lane_long, 10 ps | 67.0 | 10.9 (2.5 to 16.2) |
| blocks, 25 ps | 37.4, of which about 8 waiting in the ledger | 8.3 (7.0 to 9.3) |
| blocks, 15 ps | 24.2 | 7.3 (3.1 to 9.0) |
| blocks, 10 ps | 58.5 | 11.1 (2.5 to 16.2) |

The 10 ps runs and the 25 ps `lane_long` ran side by side, the 15 ps runs and the 25 ps `blocks` later. The load was read every minute.

The 25 ps runs print every figure of the CI run of 24e7153 at ff in the README to its printed digits: 0 of 269 bits in error, 0.85 UI and 312 mV, 8.5 mV, -12.9 ps, 39.7 UI, 22.5 pJ, 8.5 % and 3.6 %, 281 mV, 691 mV, 2.7 % and 1.6 %, 794 mVppd, 49.3 ohm, -8.24 dB, 2.33 pF and 2.5 dB, trim codes 92 and 104, 2.87 and 2.25 GB. Only the CPU differs (40.1 and 27.8 CPU-min here against 45.5 and 32.4 in CI).

### Figures of the specification's rows

The margin is the distance of the 25 ps figure from its limit in `signoff/lane.limits.toml` or the project's rows in `signoff/lane.toml` (negative where the row is missed). The move is that of the 10 ps run from the 25 ps run, and the last column gives the 15 ps run's distance from the 10 ps run in the same terms.

| Figure | Limit | 25 ps | 15 ps | 10 ps | Move, 25 to 10 ps | Margin at 25 ps | Move over margin | 15 ps from 10 ps, over margin |
|---|---|---|---|---|---|---|---|---|
| lane_long bit_errors (bits_compared) | at most 0 (at least 254) | 0 (269) | 0 (269) | 0 (269) | 0 (0) | 0 (15) | none | none |
| lane_long eye_width_ui | at least 0.46 | 0.8518 | 0.8500 | 0.8479 | -0.0039 | 0.392 | 0.010 | 0.005 |
| lane_long cm_noise_mv | at most 17.5 | 8.519 | 7.775 | 7.818 | -0.701 | 8.98 | 0.078 | 0.005 |
| lane_long pn_skew_ps | 3 ps (plan, no row, pending) | -12.94 | +10.91 | +10.95 | +23.89, magnitude -1.99 | -9.94 | 2.40, magnitude 0.20 | 0.004 |
| lane_long latency_ui | at most 48 | 39.688 | 39.676 | 39.671 | -0.017 | 8.31 | 0.002 | 0.001 |
| lane_long energy_pj_per_bit | at most 35 (row at tt) | 22.483 | 22.465 | 22.451 | -0.033 | 12.5 | 0.003 | 0.001 |
| lane_long model_eh_error_pct | at most 20 | 8.505 | 8.269 | 8.627 | +0.122 | 11.5 | 0.011 | 0.031 |
| lane_long model_ew_error_pct | at most 20 | 3.591 | 3.873 | 3.864 | +0.273 | 16.4 | 0.017 | 0.001 |
| lane_long model_eh_long_1e6_mv | at least 50 | 280.7 | 292.9 | 298.5 | +17.8 | 230.7 | 0.077 | 0.024 |
| blocks eye_height_short_mv | at least 250 | 691.2 | 692.3 | 693.2 | +2.0 | 441.2 | 0.005 | 0.002 |
| blocks bits_short | at least 254 | 254 | 254 | 254 | 0 | 0 | none | none |
| blocks model_eh_error_pct | at most 20 | 2.668 | 2.998 | 2.972 | +0.304 | 17.3 | 0.018 | 0.001 |
| blocks model_ew_error_pct | at most 20 | 1.575 | 1.290 | 1.326 | -0.249 | 18.4 | 0.013 | 0.002 |
| blocks swing_mvppd | 650 to 900 | 793.57 | 793.59 | 793.58 | +0.004 | 106.4 | 0.000 | 0.000 |
| blocks rout_ohm | 45 to 55 | 49.349 | 49.349 | 49.349 | 0 | 4.35 | none | none |
| blocks sdd22_max_db | at most -11 (-12, own row) | -8.245 | -8.245 | -8.245 | 0 | -2.76 | none | none |
| blocks pad_cap_pf | at most 1.1 (own row) | 2.334 | 2.334 | 2.334 | 0 | -1.23 | none | none |
| blocks vec_short_db | at most 4 | 2.505 | 2.368 | 2.349 | -0.156 | 1.495 | 0.104 | 0.013 |

rout, the return loss and the pad capacitance come from the static deck's operating points and AC tables, so they do not depend on the ceiling. For a missed row the move is set against the size of the miss.

The skew changes sign because of how it is read. `pn_skew_ps` is the largest of 141 skews with its sign, and the transitions with P rising and those with P falling give nearly mirror-image extremes, so the sign follows whichever extreme is larger by a fraction of a picosecond. Read on the bench's pad waveforms with `measure.pn_skews`:

| Ceiling | P rising, mean (range) | P falling, mean (range) | Largest |
|---|---|---|---|
| 25 ps | +9.42 (+5.75 to +12.72) | -9.55 (-12.94 to -5.93) | -12.94 |
| 15 ps | +8.56 (+5.77 to +10.91) | -8.64 (-10.90 to -5.91) | +10.91 |
| 10 ps | +8.34 (+5.77 to +10.95) | -8.36 (-10.93 to -5.82) | +10.95 |

The 25 ps ceiling adds about 1 ps to the mean skew of either direction and 2 ps to the largest. The skew still misses the plan's 3 ps at every ceiling. The step at the pad crossings sits at the ceiling (a median of 23.7 ps at 25 ps and 10 ps at 10 ps), so the edges at the pads are resolved by the ceiling alone.

### Other figures

| Figure | 25 ps | 15 ps | 10 ps |
|---|---|---|---|
| lane_long eye_height_mv (no row) | 311.9 | 324.5 | 328.3 |
| lane_long eye_bits, near_bit_errors, clean_phases, pn_skew_transitions | 280, 0, 12, 141 | the same | the same |
| lane_long arrival_pad_ns, d16, d8, d4, e | 15.8752, 3.3244, 9.8557, 13.1462, 14.8466 | 15.8704, 3.3262, 9.8549, 13.1433, 14.8457 | 15.8684, 3.3232, 9.8545, 13.1429, 14.8452 |
| lane_long far_sample_ns | 18.4502 | 18.4454 | 18.4434 |
| lane_long model_eye_height_mv, model_eye_width_ui | 338.4, 0.8824 | 351.3, 0.8829 | 356.6, 0.8807 |
| lane_long pd_eh_long_mv, pd_ew_long_ui | 270.3, 0.7835 | 280.4, 0.7796 | 285.8, 0.7765 |
| lane_long own_long preset (pre, main, post), its pd_eh_mv | 1, 15, 8, 288.5 | 0, 15, 9, 291.6 | 0, 15, 9, 293.0 |
| lane_long cosim_time_reversals | 0 | 0 | 0 |
| blocks eye_width_short_ui | 0.9234 | 0.9307 | 0.9315 |
| blocks bits_compared_short, bit_errors_short | 270, 0 | 270, 0 | 270, 0 |
| blocks far_sample_short_ns | 1.64375 | 1.63125 | 1.63125 |
| blocks main_peak_short_mv, pd_eh_short_mv | 683.7, 699.2 | 693.8, 701.9 | 696.4, 702.7 |
| blocks model_eh_short_mv, model_ew_short_ui | 709.6, 0.9379 | 713.0, 0.9427 | 713.8, 0.9438 |
| trim_pu, trim_pd | 92, 104 | 92, 104 | 92, 104 |

The long eye height has no row, but it moves the most: the 25 ps ceiling puts it 16.4 mV (5 %) below the 10 ps run. Its three values follow the square of the ceiling, which would put a run without step error near 331 mV. That is an extrapolation and was not run. The lane's own preset search on the pulses picks a different preset at 25 ps than at 15 and 10 ps. It feeds no row. The trim codes and the stored presets were the same in every run.

### CPU

CPU is each bench's own `cpu_seconds` and parts. The runs met different loads, so the transient iterations and time points, which do not depend on the load, are given as well.

| Run | cpu_seconds | Parts (s) | Peak memory (MB) | Lane or eye deck: iterations, time points (rejected) |
|---|---|---|---|---|
| lane_long, 25 ps | 2406 | codes 34.9, pulses_long 426.3, lane 1943.2, figures 0.9 | 2865 | 53558, 11862 (596) |
| lane_long, 15 ps | 2753 | codes 26.9, pulses_long 507.9, lane 2214.7, figures 1.4 | 2867 | 59797, 14484 (75) |
| lane_long, 10 ps | 3457 | codes 42.4, pulses_long 688.3, lane 2724.4, figures 1.0 | 2865 | 73639, 19364 (0) |
| blocks, 25 ps | 1666 | codes 43.0, pulses_short 257.8, static 171.0, swing 120.0, eye 1072.7 | 2247 | 34369, 7167 (406) |
| blocks, 15 ps | 1941 | codes 40.3, pulses_short 318.4, static 198.1, swing 169.1, eye 1215.0 | 2247 | 39977, 9384 (117) |
| blocks, 10 ps | 2503 | codes 43.6, pulses_short 409.7, static 197.6, swing 218.1, eye 1633.0 | 2246 | 50447, 13005 (0) |

The selects and model parts of `blocks` took under 0.1 s in every run. Against 25 ps, the 15 ps ceiling takes 12 % more iterations in the lane deck and 16 % more in the eye deck, and 14 % and 17 % more CPU for the whole bench. The 10 ps ceiling takes 37 % and 47 % more iterations and 44 % and 50 % more CPU. At 15 ps the lane deck rejects 75 steps instead of 596, which pays for much of its extra time points.

### Result

A 15 ps ceiling holds every figure within a tenth of its margin of the 10 ps run at ff, and 25 ps does not (the skew and vec_short). Every transient deck of `lane_long`, `lane_short` and `blocks` now runs with a 15 ps ceiling (`pulses.MAX_STEP_PS`, which the lane deck reads too). From the runs above that costs 12 to 17 % more CPU at ff, which would take CI's 45.5 and 32.4 CPU-min to about 52 and 38.

Not run: tt and ss, a 5 ps ceiling to show that 10 ps has converged, and a ceiling between 15 and 25 ps.

## Sixth round: the driver bench's eye deck

The eye deck (`blocks_eye`: the final 2:1 stage, `ffe_taps` behind a `clkbuf`, `drv_out` with its 48 `seg_out`, the short channel and 254 folded bits of PRBS7) is about 60 % of `blocks`, and in the last CI run it took 809 s for 28778 transient iterations at tt and 939 s for 35113 at ff. We cut the decks of both corners to their first 40 ns, as in the fourth round, and looked for where the time and the extra ff iterations go. Nothing in `spice/` or `voltlaunch/` changed. Every figure in this section is from schematic netlists.

The decks were written by `signoff sim signoff/lane.toml blocks --corner tt --out build/eye_tt` and `--corner ff --out build/eye_ff` on commit 24fb2f7, which were stopped once `blocks_eye.sp` existed. Each deck was copied with its header, cell netlist and channel to a scratch folder under `build/`, and its analysis was cut to `tran 10p 40n 0 25p`. The options are those of the bench (KLU, `noopiter`, `runs.TRANSIENT_OPTIONS`, and source stepping at ff). Each variant changed one thing in a copy of a cut. The runs were made at most three at a time, each under a 2.3 GB booking in the memory ledger. CPU is the ngspice process's own CPU time. On this machine it moves by about 15 % with the load: the ff run with `itl4=200` did exactly the work of the plain ff run and took 271 CPU s against 320 (14.0 against 16.7 ms of load an iteration). The time points and iterations do not depend on the load, so we compare those first. "Far end" is the largest and RMS difference of the far-end differential waveform from the unchanged cut of the same corner between 2 and 40 ns, interpolated on a 1 ps grid.

### The two corners on the 40 ns cut

| 40 ns cut | CPU (s) | Transient analysis (s) | Load (s) | Time points (rejected) | Iterations | Iterations a point | Load an iteration (ms) |
|---|---|---|---|---|---|---|---|
| tt | 268 | 247 | 177 | 2336 (82) | 10181 | 4.36 | 17.4 |
| ff | 320 | 288 | 207 | 2538 (145) | 12380 | 4.88 | 16.7 |
| ff at 25 C (`.temp 25`, ff models and codes kept) | 280 | 252 | 181 | 2348 (49) | 10655 | 4.54 | 16.9 |

On the cut ff takes 1.22 times the tt iterations, as the whole deck did in CI (35113 against 28778). As in the fourth round the excess needs the ff transistors and -40 C together. At 25 C the ff cut is within 5 % of tt.

### Where the ff iterations go

With `itl4=200` the ff cut took the same 2538 time points, 145 of them rejected, and the same 12380 iterations. A Newton solve that ran to the limit would have cost 100 iterations more each, so none of the ff time points fails for lack of convergence, and the rejected steps are all truncation-error rejections. The failures of the fourth round at the clock buffers' output nfets are gone, and no device or node holds a failed Newton step. The extra ff work is 0.52 iteration more a time point on average and 202 more time points, 63 more of them rejected.

ngspice prints no iteration count for a single time point, so we placed the accepted points in the 0.8 ns clock period instead (2 to 40 ns). The bench's clock and data edges start at 200 and 600 ps in the period, and the tap lines cross mid-rail at about 280 and 680 ps at tt and 170 and 570 ps at ff.

| Phase in the period (ps) | tt | ff | ff at 25 C |
|---|---|---|---|
| 150 to 200 | 126 | 126 | 126 |
| 200 to 250 | 237 | 297 | 255 |
| 250 to 300 | 201 | 240 | 219 |
| 550 to 600 | 131 | 131 | 131 |
| 600 to 650 | 240 | 313 | 266 |
| 650 to 700 | 205 | 207 | 231 |
| the other 12 bins of 50 ps, together | 994 | 959 | 950 |

Away from the edges the step stays at the 25 ps ceiling at both corners (about 94 points a bin). Every extra ff point falls in the 100 ps after the bench's edges, where its sources, the clock buffer's first stages, the tap lines and the drivers behind them all switch. A search of the accepted steps for cuts by 6 or more away from the source breakpoints, the mark of a Newton failure, found none at either corner.

We then replaced blocks by ideal sources. In "driver alone" the clock buffer, the taps and the bench's clock and data sources are out, and B sources replay the six tap lines of the unchanged cut of the same corner. In "clock replayed" the clock buffer and its PULSE source are out, and B sources replay CK and CKB. A B source with `pwl(time, ...)` sets no breakpoints, so these runs take fewer points, and only their differences between the corners count here.

| Run | tt iterations | ff iterations | ff over tt | tt points (rejected) | ff points (rejected) |
|---|---|---|---|---|---|
| unchanged cut | 10181 | 12380 | +2199 | 2336 (82) | 2538 (145) |
| clock replayed | 8647 | 10499 | +1852 | 1965 (88) | 2033 (105) |
| driver alone | 6230 | 6838 | +608 | 1637 (21) | 1667 (36) |
| tap_mux XN3 and XN4 at L 0.18 um | | 12334 | | | 2509 (94) |

Of the 2199 extra ff iterations, about 350 go with the clock buffer and its source, about 600 with the driver (its selectors, predrivers and segments, 4.10 iterations a point at ff against 3.81 at tt), and the remaining 1250 with the taps, the data sources and the driver's response to the tap lines. The output stage of `tap_mux` has the widest L 0.15 um nfets left in the deck (XN3, W 6.2 um, and XN4, four fingers of 5.75 um), of the kind that failed in the fourth round. At L 0.18 um (the same W/L, in a scratch copy of the cell netlist) they left the ff iterations where they were and took 51 rejected points away, so they are not the cause. We found no single device behind the ff excess. As far as these runs show, it is spread over the switching logic of the taps and the driver, where the kit's ff cards at -40 C take more Newton iterations at the edges without failing.

### Where the tt time goes

| Run at tt | CPU (s) | Transient analysis (s) | Load (s) | Time points (rejected) | Iterations | Load an iteration (ms) | Far end (mV) |
|---|---|---|---|---|---|---|---|
| unchanged cut | 268 | 247 | 177 | 2336 (82) | 10181 | 17.4 | 0 |
| driver alone | 150 | 133 | 97 | 1637 (21) | 6230 | 15.6 | 39.6 / 9.6 |
| clock replayed | 183 | 166 | 121 | 1965 (88) | 8647 | 14.0 | 38.9 / 6.4 |
| segments with their coarse trim resolved | 136 | 126 | 93 | 2346 (92) | 10210 | 9.1 | 204 / 65 |
| coarse enables resolved | 193 | 178 | 132 | 2335 (81) | 10173 | 13.0 | 18.1 / 4.6 |
| unchanged cut, run again beside the two below | 260 | 243 | 175 | 2336 (82) | 10181 | 17.2 | 0 |
| coarse enables resolved, again | 204 | 190 | 141 | 2335 (81) | 10173 | 13.8 | 18.1 / 4.6 |
| segments with their coarse trim resolved, again | 160 | 149 | 110 | 2346 (92) | 10210 | 10.8 | 204 / 65 |

In "segments with their coarse trim resolved" each of the 48 `seg_out` had its coarse enables (XMUE2 to XMUE8, XMDE2 to XMDE8) at the trim code of the cut replaced by a 1 ohm resistor where the enable is on, and the whole branch (finger, data switch and enable) left out where it is off. That takes 21 of the 34 transistors out of each segment, 1008 of about 2800 in the deck, and it changes the circuit, so its waveform does not count. In "coarse enables resolved" only the 14 enables of each segment changed: an enable that is on became a resistor of about its on-resistance at tt (from the kit's ron tables), and one that is off was left out, so the fingers and data switches stay. Both took the same iterations as the unchanged cut to within 0.3 %, so what they save is load an iteration. Because the first runs met a different load on the machine, the unchanged cut was run again beside both. Against that run the enables alone took 20 % of the load an iteration away (13.8 against 17.2 ms) and the whole trim branch 37 % (10.8 ms). The first pair of runs gave 25 % and 48 %. At ff the same two changes, at the ff code, took 12.6 and 9.3 ms an iteration against 16.7 and 14.0 ms in the two identical ff runs, with 12413 and 12599 iterations against 12380.

The enables hold still for the whole deck, and the data switches of the branches that are off switch with the data but carry no current. Device bypass (on since the second round) does not make them cheap. As we read ngspice's BSIM4 code, bypass is never tried on the first iteration of a time point, and a bypassed device still loads its stamps into the matrix.

So at tt a fifth of the eye deck's transient time goes to the segments' 672 enables, which never move, and about two fifths to those and the idle branches behind the enables that are off. The driver as a whole takes nearly all of the load of an iteration (15.6 of 17.4 ms in "driver alone", within the spread of the machine). The clock buffer, the taps and the bench's sources take little load themselves, but they set the time step: they add 39 % of the iterations (3951 of 10181), each of which evaluates the whole driver. Of those, the clock buffer and its PULSE source account for about 1500, and the taps with the data sources for the other 2400.

### Candidates

Each candidate ran on both cuts, apart from `itl4=200`, which is the diagnostic above. The 10 ps ceiling was run as a reference for the error of the 25 ps step, not as a candidate.

| Candidate | tt CPU (s) | tt points (rejected) | tt iterations | tt far end (mV) | ff CPU (s) | ff points (rejected) | ff iterations | ff far end (mV) |
|---|---|---|---|---|---|---|---|---|
| none (unchanged cut) | 268 | 2336 (82) | 10181 | 0 | 320 | 2538 (145) | 12380 | 0 |
| bench sources as B sources of the same waveform, so no breakpoints | 220 | 1747 (93) | 8180 | 37.5 / 8.0 | 260 | 1820 (131) | 10278 | 51.3 / 7.4 |
| 50 ps step ceiling | 204 | 2060 (291) | 9446 | 162 / 29 | 259 | 2188 (317) | 11399 | 223 / 40 |
| `itl4=200` | | | | | 271 | 2538 (145) | 12380 | 0 |
| 10 ps step ceiling (reference) | 369 | 4608 (0) | 17192 | 122 / 28 | 414 | 4608 (0) | 18004 | 142 / 33 |

The B sources take the breakpoints of the bench's PULSE and PWL sources away, about 200 in 40 ns, each of which ngspice follows with a first-order step of a tenth of the interval to the next one. They saved 20 % of the iterations at tt and 17 % at ff, and 25 % of the time points, but they moved the far end by up to 37 mV at tt and 51 mV at ff, because the 25 ps step then crosses the 50 ps edges of the sources without stopping at their corners. The 50 ps ceiling saved 7 % and 8 % of the iterations at the cost of three times the rejected steps and 162 to 223 mV at the far end. Neither is kept, and `corner.TRANSIENT_OPTIONS` and `pulses.MAX_STEP_PS` are unchanged.

The reference run found something that the second round did not test: against a 10 ps ceiling the unchanged cut differs by 122 mV at the far end at tt (28 mV RMS) and 142 mV at ff (33 mV RMS). Most of it is a shift of the edges, which come about 7 ps later with the 25 ps ceiling at both corners, and with that shift taken out 63 and 79 mV are left. The second round compared each tolerance against the default tolerances at the same 25 ps ceiling. Whether the eye figures move with the ceiling was not looked into. The eye is read at the centre of the UI, where the waveform is flat, and every CI run so far has used the 25 ps ceiling.

### Cause and what would fix it

- The ff excess at ff and -40 C (22 % more iterations) is no longer a convergence failure. It is about half an iteration more a time point on average and 200 more time points in the 100 ps after the bench's edges, spread over the taps, the driver and the clock buffer. The largest share (about 1250 of the 2199 iterations) is left once the clock buffer and the driver are taken out, and that holds the taps. We found no device to change and no solver setting that takes it away at the same waveform.
- At tt and ff alike a fifth of the transient time goes to the coarse enables of the 48 segments, which sit still, and about two fifths to those and the idle branches behind the enables that are off. This is not a circuit fault, and no deck change that leaves `seg_out` as it is makes them cheaper. Fewer transistor instances in the segment is the only lever, as with the memory.
- The bench's source breakpoints cost about a fifth of the iterations, but the cheaper way to take them costs waveform accuracy.

The bench at ff therefore stays over 20 CPU-min in CI, and this round changes no code. The scratch scripts that cut the decks, made the variants and compared the waveforms were not kept.

### Not run

- No whole 113 ns eye deck was run with any candidate, and no bench figure was computed from a cut.
- ss was not cut or run.
- The `stop when` and `resume` commands of ngspice did not give a profile of iterations over time in batch mode (the condition stays true and stops every later point), so the iterations were placed by time point instead.
- The eye figures with a 10 ps ceiling, and a 5 ps ceiling to show whether 10 ps has converged, were not run.
- Neither the clock buffer nor the taps were bisected further inside the block, and no per-device iteration count exists in ngspice without a rebuild.

## Fifth round: the driver bench at ff

In the CI runs after the fourth round `blocks` took 16 to 19 CPU-min at tt and ss and 25 to 28 at ff. We ran the bench at ff and tt on the unchanged code, read every ngspice log of the run, and tried settings on copies of its decks in a scratch folder. Every figure in this section is from schematic netlists.

### Where the ff time went

The before runs are `signoff sim signoff/lane.toml blocks --corner ff --out build/cpu_ff_before` and `--corner tt --out build/cpu_tt_before` on commit 0be79c3. Operating point here means the analysis time outside the transient, from each deck's `rusage`.

| Deck, before | ff CPU (s) | ff operating points (s) | ff iterations in them | tt CPU (s) | tt operating points (s) | tt iterations in them |
|---|---|---|---|---|---|---|
| codes, two replica sweeps | 58 | 57 | 170796 | 10 | 9 | 22044 |
| pulses, short channel, 4 runs | 296 | 152 | 4688 | 179 | 12 | 306 |
| static, 24 ac | 198 | 196 | 6472 | 121 | 106 | 752 |
| swing | 139 | 65 | 1172 | 76 | 4 | 83 |
| eye | 691 | 61 | 1171 | 613 | 5 | 84 |
| whole bench, cpu_seconds | 1383 | | | 1000 | | |

The transients themselves cost little more at ff than at tt (the eye 642 s of transient analysis against 593, 35157 iterations on 7176 points against 28778 on 6595). The excess of ff was in the operating points, 531 s of analysis against 136 at tt, and it came from three places.

1. **The latched decks found no operating point at ff.** The pulse, swing and eye decks hold the tap latches by `.ic` and go straight to gmin stepping (`noopiter`, first round). At ff dynamic gmin stepping failed after about 1100 iterations, and ngspice then fell back on its true gmin stepping, which steps the gmin of every device and reported "completed". The state it left is no operating point: both pads and both far-end nodes at 0.982 V, the tap lines at 0.89 V, the bench's E input at 66 mV with 1.3 mA in its 0 V source, and 0.89 A drawn from vpwr. Every ff transient of the driver bench started from that state, at the cost of 30 to 65 s an operating point. Source stepping (`gminsteps=0`) reaches the operating point, with the pads at 0.467 and 1.432 V and 9 mA from the supply, in 264 iterations and 15 s against 1221 and 71 s (first run of the ff pulse deck cut to 20 ps). At tt and ss dynamic gmin stepping converges in 105 and 106 iterations, and source stepping takes twice that, 214 and 185, with no node more than 0.33 mV (tt) and 0.18 mV (ss) from the gmin-stepping solution.
2. **The replica sweep's warm start failed at every ff point.** Each of the 512 points of both sweeps fell back on gmin stepping after a failed warm start and a plain Newton start that ran to 100 iterations, 166 iterations a point. The warm start fails even from the point's own solution (a sweep of code 0 from 0 to 0.5 V in steps of 0.1 fell back at all 6 points), with the same iteration count under gmin 1e-11 and 1e-10, rshunt 1e12, gshunt 1e-12, vntol 1e-5, reltol 2e-3 and itl2 500, so no tolerance is to blame (an earlier fallback of this kind was traced to a wide L 0.15 um nfet with a few mV across it, doc/failures.md, and that pull-down has been at L 0.2 um since). `noopiter` goes straight to gmin stepping, 66 iterations a point, and gives the same sweep table to the last printed digit (36.3 against 13.1 CPU s a sweep at ff). It also skips the warm start, which holds at 509 of the 512 points of the pull-up sweep at tt and at all of the pull-down sweep, and there it made the sweep 3.4 times slower (4.1 against 14.1 s). A sweep of the first four codes tells the corners apart: all four points fell back at ff, none at tt or ss.
3. **The static deck's plain Newton start failed at ff.** All 24 of its operating points (one a call of `ac`) ran the plain start to 100 iterations and then dynamic gmin stepping, 270 iterations each against 31 at tt. On the first state (two `ac`), source stepping took 271 iterations and 8.8 s of analysis against 544 and 12.2 s, with the 1 kHz impedances within 5e-7 of each other and the pad levels within 3 uV. At tt the plain start converges (42 iterations, 4.2 s) and source stepping cost twice as much (301, 8.2 s).

### Changes

| Change | Where | Why it leaves the result alone |
|---|---|---|
| A sweep of the first four codes (`sweep_probe`) before the replica sweeps; where all four fall back on gmin stepping the corner counts as cold | `trimcodes.warm_start_holds`, called by `blocks` and `lane_long` | It only picks the solver path. |
| At a cold corner the two replica sweeps take `noopiter` | `trimcodes.sweep_deck(cold=True)` | The same table to the last digit at ff, so the same decisions and codes. |
| At a cold corner the pulse, swing and eye decks take source stepping (`gminsteps=0`) | `pulses.control_head(cold=True)` | It replaces a state that was no operating point by the operating point. At tt and ss the decks are unchanged. |
| At a cold corner the static deck skips the plain start and takes source stepping | `blocks.static_deck(cold=True)` | The same operating points within 3 uV. |
| A driver deck whose log shows true gmin stepping, failed source stepping or a transient operating point fails the bench | `pulses.check_operating_points` | A state like the one above can no longer pass unseen. |

Pulse decks run without the probe (`python3 -m voltlaunch.pulses`, `voltlaunch.presets`) take source stepping at every corner, since it reached the operating point at tt, ss and ff. `lane_long` probes like `blocks` and gives its pulse deck the same path; it was not run with the change.

### Before and after

The after runs are the same commands with `--out build/cpu_ff_after` on commit 5b5af50 and `--out build/cpu_tt_after` on commit 953e381, which differ only in `lane_long`. Operating-point iterations and their analysis time, from the ngspice logs:

| Deck, ff | Operating-point iterations before | after | Operating points before (s) | after (s) |
|---|---|---|---|---|
| codes, two replica sweeps (and the probe after) | 170796 | 68052 | 57 | 29 |
| pulses, 4 runs | 4688 | 920 | 152 | 34 |
| static, 24 ac | 6472 | 3173 | 196 | 152 |
| swing | 1172 | 235 | 65 | 14 |
| eye | 1171 | 213 | 61 | 14 |

At tt the decks, their iteration counts and time points are the same as before, apart from the probe (72 iterations).

The CPU seconds that the bench printed:

| CPU (s) | ff before | ff after | tt before | tt after |
|---|---|---|---|---|
| codes | 58 | 31 | 10 | 12 |
| pulses, short channel | 296 | 203 | 179 | 174 |
| static | 198 | 166 | 121 | 137 |
| swing | 139 | 97 | 76 | 104 |
| eye | 691 | 720 | 613 | 718 |
| whole bench, cpu_seconds | 1383 (23.0 min) | 1216 (20.3 min) | 1000 (16.7 min) | 1144 (19.1 min) |

The machine was shared with other simulations, and CPU seconds followed its load more than the work. The tt after run did the same work as its before run, iteration for iteration, and took 14 % more CPU. Two more ff runs after the change (`--out build/cpu_ff_after2` and `build/cpu_ff_after3`, on b2d2949) did exactly the work of the first, printed the same figures to every digit, and took 1545 and 1454 CPU s (codes 49 and 44, pulses 261 and 250, static 227 and 200, swing 121 and 113, eye 888 and 846) against 1216. We therefore compare the runs by the eye deck's CPU seconds a Newton iteration, which were 19.0 ms in the ff before run, 20.4, 25.1 and 24.0 ms in the three ff after runs, and 21.2 and 24.9 ms in the tt before and after runs. Scaled by it to the ff before run's rate, the three ff after runs come to 1136, 1170 and 1155 CPU s (18.9 to 19.5 min) against 1383. The same scaling puts the tt after run at 978 s against the 1000 of an identical run, so it is good to a few percent. In ngspice's own accounting the ff operating points took 288 s less analysis time than before (260 s in the driver decks, 28 s in the sweeps). The margin to 20 CPU-min at ff is of the size of the load's effect. In the CI run on a clean clone of 5baba0f, nine benches at a time, `blocks` took 1480 CPU s at ff (24.7 min) against 1656 and 1502 in the two CI runs before, and 1213 and 1141 s at tt and ss. Its ff eye deck took 939 s for 35113 iterations against 809 s for 28778 at tt, so the ff eye transient still does 22 % more Newton iterations than the tt one, and the bench at ff stays over 20 CPU-min in CI. Where those iterations go in the ff eye transient was not looked into.

Every printed figure at tt is the same as before to the printed digits, since the tt decks did not change. At ff every figure moved by far less than its margin:

| Figure at ff | Before | After | Limit | Margin after |
|---|---|---|---|---|
| trim_pu, trim_pd | 92, 104 | same | | |
| stored presets, own_short preset | 0/17/7/0 short, 0/16/8/0 long, 0/10/0/7 FFE off; own short 0/17/7/0 | same | | |
| main_peak_short_mv | 731.955 | 731.737 |  |  |
| rout_ohm | 48.9602 | same | 45 to 55 | 3.96 |
| rout_min_ohm | 48.9602 | same |  |  |
| rout_max_ohm | 49.9649 | same |  |  |
| rout_ffe_off_p_ohm | 49.6243 | same |  |  |
| rout_ffe_off_n_ohm | 49.9604 | same |  |  |
| sdd22_max_db | -12.1451 | -12.1463 | at most -11, and -12 in the project's own row | 0.1463 |
| pad_cap_pf | 1.38199 | 1.38159 | at most 1.1, in signoff/pending | missed before and after |
| pad_high_ffe_off_v | 1.1502 | same |  |  |
| pad_low_ffe_off_v | 0.751736 | 0.751739 |  |  |
| swing_mvppd | 796.929 | 796.981 | 650 to 900 | 103 |
| pd_eh_short_mv | 701.758 | 700.428 |  |  |
| pd_ew_short_ui | 0.931604 | 0.931342 |  |  |
| own_short_pd_eh_mv | 701.758 | 700.428 |  |  |
| own_short_pd_ew_ui | 0.931604 | 0.931342 |  |  |
| eye_height_short_mv | 700.356 | 694.74 | at least 250 | 444.7 |
| eye_width_short_ui | 0.928237 | 0.927269 |  |  |
| bits_short | 254 | same | at least 254 | 0 |
| bits_compared_short | 270 | same |  |  |
| bit_errors_short | 0 | same |  |  |
| far_sample_short_ns | 1.59375 | same |  |  |
| vec_short_db | 3.03451 | 3.11331 | at most 4 | 0.8867 |
| model_eh_short_mv | 712.25 | 711.074 |  |  |
| model_ew_short_ui | 0.935463 | 0.935265 |  |  |
| model_eh_error_pct | 1.69821 | 2.35106 | at most 20 | 17.65 |
| model_ew_error_pct | 0.778476 | 0.86233 | at most 20 | 19.14 |

The trim codes come out the same at both corners, since the sweep tables are the same. The static figures at ff moved by a few parts in 10^4 or less (source stepping against gmin stepping). The tap pulses moved by at most 1.9 mV. The eye moved more, because the before run's transients started from the false operating point above: its far-end differential waveform carried an offset that decayed from 17 mV at 6 ns (about where the first folded bit arrives) through 10 mV at 10 ns and 3 mV at 20 ns to nothing by 40 ns (averaged over a UI). After 40 ns the two waveforms differ by at most 12 mV at the edges (0.7 mV RMS). The after figures are the ones from an operating point. The eye height fell by 5.6 mV against a margin of 445, vec_short rose by 0.08 dB against a margin of 0.89, and the model's short-eye height error rose from 1.7 to 2.4 % against 20.

### Tried and not kept

| Setting | Result | Why not kept |
|---|---|---|
| `set dyngmin` on the latched decks (dynamic gmin stepping, then source stepping) | 1407 iterations, 83 s at ff on the pulse operating point | dynamic gmin stepping runs 1100 iterations before it fails |
| `gshunt=1e-15` on the latched decks | the same path as before at ff | |
| Source stepping on the latched decks at every corner | tt and ss twice the iterations of gmin stepping (6 s more a deck) | kept for cold corners only, so tt and ss stay as they were |
| No `reset` between the four pulse runs, with source stepping | the pre, main and post runs differed from the reset runs by up to 1.07 V, and took longer | the reset stays |
| `itl1=400` on the static deck at ff | 1144 iterations against 544 on the first state | the plain start does not converge later either |
| Source stepping on the static deck at tt | 301 iterations against 42 on the first state | kept for cold corners only |
| Sparse in place of KLU on the static deck at tt | 9.1 s of analysis against 4.2 on the first state | slower |
| `rshunt=1e15` or `abstol=1e-11` on the ff sweep | 34 and 33 s against 36 | the warm start still fails at every point |

The static deck spends about 1.6 s of analysis on each `ac` call outside load, factor and solve at tt, with or without `keepopinfo` and the `alter` lines before it. An `sp` analysis of the same first state took 0.56 s in all. We did not find where that time goes, and an `sp` analysis with two ports in place of the 24 `ac` calls was not tried on the bench.

## Fourth round: the lane at ff

In the CI runs after the second round the whole-lane transient took 44 to 50 CPU-min at ff against 25 to 28 at tt, with 7.1 Newton iterations a time point against 4.1. We cut the real decks of both corners to their first 40 ns and bisected the difference. Every figure in this section is from schematic netlists.

The decks were written by `signoff sim signoff/lane.toml lane_long --corner tt` and `--corner ff` on commit ec5873c, stopped once `lane_long.sp` existed, copied to a scratch folder and cut to `tran 10p 40n 0 25p uic`. Each variant changed one thing in a copy of the ff deck. The runs were made three at a time on the shared eight-core machine under a memory booking, with other work running beside them, so CPU seconds vary by about 10 %. Time points and iterations do not depend on the load (the tt cut gave exactly the 2938 points and 11558 iterations of run G above). CPU is the ngspice process's own CPU time. The analysis, load and factor times are ngspice's `rusage` figures, which on this machine follow the wall clock and so include waiting under load. ngspice prints no count of device evaluations, so the load time stands for them.

### The two corners on the 40 ns cut

| 40 ns cut | CPU (s) | Analysis (s) | Load (s) | Factor (s) | Time points (rejected) | Iterations | Iterations a point | Load a iteration (ms) |
|---|---|---|---|---|---|---|---|---|
| tt | 326 | 304 | 203 | 42 | 2938 (68) | 11558 | 3.93 | 17.6 |
| ff | 550 | 526 | 361 | 86 | 3357 (216) | 22971 | 6.84 | 15.7 |

The cut shows the same ratio as the whole run in CI (1.69 in CPU time, 6.8 against 3.9 iterations a point). A load iteration costs no more at ff, so the whole difference is in the number of iterations: 11400 more on 420 more time points, of which 148 more were rejected.

### Bisection

| Run | What changed against the ff cut | CPU (s) | Analysis (s) | Time points (rejected) | Iterations | Iterations a point |
|---|---|---|---|---|---|---|
| ff | nothing | 550 | 526 | 3357 (216) | 22971 | 6.84 |
| ff at 25 C | `.temp 25`, ff models and codes kept | 345 | 324 | 2993 (113) | 12269 | 4.10 |
| tt at -40 C | the tt cut with `.temp -40` | 357 | 330 | 2986 (98) | 12423 | 4.16 |
| res and cap nominal | ff transistors, typical resistor and capacitor cards | 542 | 527 | 3361 (212) | 23287 | 6.93 |
| bypass off | `bypass=0`, the other tolerances kept | 739 | 717 | 3356 (212) | 23009 | 6.86 |
| itl4 200 | `itl4=200` | 691 | 673 | 3357 (216) | 32069 | 9.55 |
| gear | `method=gear` | 483 | 499 | 4179 (594) | 20136 | 4.82 |
| ideal clocks | the four clkbuf instances replaced by ideal CK and CKB sources | 432 | 424 | 4611 (188) | 16170 | 3.51 |
| N4 in two fingers | XN4 and XN4B of clkbuf as two 6 um devices (`m=2`) | 519 | 503 | 3290 (208) | 22341 | 6.79 |
| N4 at L 0.18 | XN4 and XN4B of clkbuf at W 14.4 um, L 0.18 um | 336 | 321 | 3048 (136) | 13141 | 4.31 |
| tt, N4 at L 0.18 | the same change on the tt cut | 310 | 296 | 2900 (51) | 11382 | 3.92 |

The extra iterations need the ff transistors and -40 C together: either alone costs what tt costs. The resistor and capacitor corner and device bypass play no part, so the second round's tolerances are not the cause (the first round's ff lane already took 4.9 iterations a point). A `rusage` at every nanosecond of the ff cut showed them spread evenly, 465 to 700 iterations a nanosecond from 2 ns on, so they come with a periodic event and not with the start-up or the data.

With `itl4=200` the run took the same time points and the same rejected steps, and 9098 more iterations. ngspice raises any transient iteration limit below 100 to 100, so at ff about 91 time points in 40 ns run Newton to that limit without converging, are rejected and retried with an eighth of the step. Those 91 failures make 9200 of the 11400 extra iterations and most of the extra rejected steps. Ideal clock sources in place of the clock buffers bring the ff cut to 3.5 iterations a point (its breakpoints add time points, so its time is not comparable).

Small scratch decks of one block each, 40 ns with the lane's tolerances, locate the failure more closely. Each row gives iterations a point at ff and 25 C against ff and -40 C.

| Scratch deck | ff, 25 C | ff, -40 C |
|---|---|---|
| a segment a leg with its predriver and selector, ideal tap lines | 3.55 | 3.61 |
| mux4to2 with ideal clocks | 3.26 | 3.32 |
| ffe_taps with ideal clocks | 3.72 | 3.85 |
| ffe_taps behind a clkbuf | 4.32 | 5.63 |
| the same, clkbuf XN4 and XN4B at W 14.4 um, L 0.18 um | 4.41 | 4.52 |
| inverter of nfet W 12 um, L 0.15 um and pfet W 2.5 um on 1 fF | 3.38 | 5.36 |
| the same inverter, nfet W 12 um, L 0.18 um | 3.29 | 3.37 |
| the same inverter, nfet W 6.9 um, L 0.15 um | 3.33 | 3.68 |
| the same inverter, nfet two of W 6 um, L 0.15 um | 3.33 | 5.30 |

In the inverter deck each of the 48 rising input edges at ff and -40 C costs one rejected time point on which Newton ran to the 100-iteration limit, and the shorter step after it converges. A `rusage` every 2 ps puts the failing point where the nfet turns on with the full supply across it. The same deck at tt and -40 C converges (3.43 with the 12/30 um pair). Gear integration removed the failures in the inverter deck but added rejected steps in the ffe_taps deck. Setting the temperature coefficient `ua1` of the kit's nfet card to zero, in a copy used only for this test, removed them as well, which points at the cold mobility of the kit's L 0.15 um nfet cards at ff. These cards give the device 0.22 mA/um at 0.1 V across it and 1.89 V on the gate at -40 C against 0.14 at 25 C.

### Cause

The eight output nfets of the four clock buffers (XN4 and XN4B of `clkbuf`, W 12 um, L 0.15 um) cost the extra iterations. At ff and -40 C, at about 91 of their turn-ons in the first 40 ns, ngspice's Newton iteration does not converge at all on the first try. Each failure spends 100 iterations before the step is cut, whatever the tolerances. Two parallel 6 um devices fail the same way, and one 6.9 um device nearly does, so the cause is the kit's L 0.15 um nfet at ff and -40 C in a wide, fast-switching device, and not the single width bin that the 12 um device falls in. At L 0.18 um the same drive converges.

### Fix

We found no solver setting that removes the failures at a lower cost. The iteration limit cannot be lowered below 100, and bypass and the tolerances of the second round do not touch the failures. In the scratch decks a 10 ps step ceiling kept them, and a 5 ps ceiling avoided them with two to three times the time points and more iterations in all (the ffe_taps deck behind a clkbuf took 27899 iterations against 15397 with 25 ps). Gear integration on the ff cut took 483 CPU s against 550, with 4179 time points (594 rejected) and 20136 iterations, and moved the far end by up to 14.1 mV, so it leaves ff at 1.5 times tt. `corner.TRANSIENT_OPTIONS` is therefore unchanged.

The fix is in the circuit. XN4 and XN4B of `spice/clkbuf.spice` at W 14.4 um and L 0.18 um (the same W/L) bring the ff cut to 1.03 times the tt cut in CPU time (1.06 in analysis time), and leave tt unchanged:

| 40 ns cut | CPU before (s) | after (s) | Iterations before | after | Time points (rejected) before | after |
|---|---|---|---|---|---|---|
| ff | 550 | 336 | 22971 | 13141 | 3357 (216) | 3048 (136) |
| tt | 326 | 310 | 11558 | 11382 | 2938 (68) | 2900 (51) |

The change moves the clock edges, so it moves the waveform by more than a solver setting may. Between 2 and 40 ns the far-end differential waveform moved by at most 18.9 mV at ff (3.1 mV RMS) and 13.6 mV at tt (2.5 mV RMS), interpolated on a 1 ps grid. In a scratch deck of a clkbuf driving ffe_taps, the new driver adds 7 ps of delay at tt (5 to 9 ps at ss and ff), keeps CK rise and fall within 0.1 ps of each other at tt and keeps the CK/CKB crossing within 2.4 ps at every corner (6.2 ps before at ff). doc/failures.md holds the entry. `spice/clkbuf.spice` now holds the change, and the sign-off benches give its figures at every corner.

### The whole run with the fix

The same scratch decks were then run to the bench's full 150.7 ns, three at a time on the machine (the tt and ff runs of today's netlists reproduced exactly the time points, rejected steps and iterations given for the second round below). The bench's figures below come from `corner.figures` on these waveforms. The model comparison needs the pulse deck and was not run.

| Whole-lane transient, 150.7 ns | CPU (s) | Time points (rejected) | Iterations | Iterations a point |
|---|---|---|---|---|
| tt | 1245 | 11234 (263) | 46443 | 4.13 |
| tt, N4 at L 0.18 | 1110 | 11158 (324) | 45655 | 4.09 |
| ff | 2008 | 12836 (891) | 91674 | 7.14 |
| ff, N4 at L 0.18 | 1432 | 11975 (634) | 54580 | 4.56 |

With the fix the ff run takes 1.15 times the tt run of today's netlists in CPU time and 1.18 times its iterations. Against the tt run with the fix it is 1.29 in CPU time, because that run met a lighter load (16.5 against 18.5 ms a load iteration), and 1.20 in iterations. ff still rejects about twice as many steps as tt, and where the remaining 8000 extra iterations go was not looked into.

| Figure | tt before | tt after | ff before | ff after | Limit |
|---|---|---|---|---|---|
| bit errors, bits compared | 0 of 269 | 0 of 269 | 0 of 269 | 0 of 269 | 0, at least 254 |
| latency_ui | 39.952 | 39.969 | 39.563 | 39.583 | at most 48 |
| eye_width_ui | 0.8587 | 0.8597 | 0.8564 | 0.8593 | at least 0.46 |
| eye_height_mv | 338.1 | 338.0 | 352.9 | 352.8 | |
| cm_noise_mv | 5.11 | 5.97 | 5.81 | 4.83 | at most 17.5 |
| energy_pj_per_bit | 18.08 | 18.13 | 19.54 | 19.62 | at most 35 at tt |

Over the whole run the far-end waveform moved by at most 16.7 mV at tt (5.2 mV RMS) and 24.6 mV at ff (6.4 mV RMS). The latency grows by the 7 ps of the slower driver. The common-mode noise moved by up to 1 mV either way, well inside its limit, and why was not looked into.

### The driver bench

Every transient deck of the driver bench drives ffe_taps through a clkbuf as well. Its ff eye deck, written by `signoff sim signoff/lane.toml blocks --corner ff` and cut to 40 ns in the same way, took 17588 transient iterations on 2578 time points (189 rejected), 6.8 a point, and 322 s of transient analysis. With XN4 and XN4B at L 0.18 um it took 12407 iterations on 2543 time points (147 rejected), 4.9 a point, and 250 s. The whole eye deck at tt took 4.5 a point in the second round. The far-end waveform of the cut moved by up to 95 mV at its edges, almost all of it an 8 ps shift from the slower clock driver. With that shift taken out the two differ by at most 26 mV (5 mV RMS).

The scratch scripts that cut the decks, ran the variants and compared the waveforms were not kept. One variant was repeated because ngspice lowers the case of the `d_cosim` `sim_args` path: from a folder with capitals in its name Icarus did not start, and ngspice only warned "mismatched XSPICE/co-simulator input counts: 3/0" and ran the lane without data.

### In CI

The CI run of `.ci/run` on a clean clone of a0e720e is the first with the clock-buffer change, the driver bench without the long-channel pulses and every deck in the ledger. CPU seconds of each bench (schematic):

| Bench | tt | ss | ff | ff over tt |
|---|---|---|---|---|
| lane_long | 1364 | 1311 | 1731 | 1.27 |
| of which the lane transient | 1098 | 1052 | 1228 | 1.12 |
| blocks | 973 | 906 | 1502 | 1.54 |
| cal | 230 | 231 | 372 | 1.62 |

Against the CI run of 43a76be, lane_long went from 29, 28 and 50 CPU-min to 23, 22 and 29, and blocks from 26, 25 and 46 to 16, 15 and 25. The lane transient at ff is now within 1.2 times the tt one, and the rest of the ff lane's excess is its pulse deck (421 s against 253) and the replica sweep. blocks at ff is still over the 20 CPU-min that the plan gives it; its eye deck alone took 739 s. The whole run took 44 minutes: pytest 1.5, benches 26.5 and faults 15. The lowest available memory was 3.27 GB over 130 readings 20 s apart, and no bench was killed. The CI run on a clean clone of 75c5fce, with the same netlists and benches, printed every figure the same to the printed digits, but each bench took 13 to 15 % more CPU (lane_long 1573, 1509 and 2035 s, blocks 1149, 1085 and 1656 s, cal 318, 323 and 498 s at tt, ss and ff), and the run 47 minutes (benches 30, faults 15), with 3.46 GB of available memory at the lowest. The ratios of ff to tt are the same in both runs; why the machine ran slower in the second was not looked into.

## Third round: the driver bench without the long pulses, every deck in the ledger

### Driver bench without the long pulses

The driver bench simulated the tap pulses of both channels, although only the short ones feed a figure of its own; the long pulses gave the model's long-channel figures and the estimate at 1e-6, which `lane_long` can make from the pulse deck it runs anyway. `blocks` now keeps its codes, the short-channel pulses and its static, swing and eye decks, and `lane_long` prints the long-channel model figures (`pd_eh_long_mv`, `own_long_*`, `model_eh_long_1e6_mv`, `model_ew_long_1e6_ui`, `main_peak_long_mv`) from its own pulses with the stored long preset. Both runs below are `signoff sim signoff/lane.toml blocks --corner tt` on the same schematic netlists, each beside other simulations that kept the machine's load average at 6 to 9.

| Part | Before (CPU s) | After (CPU s) |
|---|---|---|
| codes | 12.6 | 13.2 |
| pulses, short channel | 189 | 167 |
| pulses, long channel | 304 | |
| static | 127 | 124 |
| swing | 88 | 92 |
| eye | 682 | 645 |
| model | 1.4 | 0.1 |
| whole bench, cpu_seconds | 1405 (23.4 min) | 1041 (17.4 min) |
| wall time | 13.0 min | 12.8 min |

Every figure that both runs print is the same to the printed digits, and the decks of the two runs are the same text apart from their folders. The long-channel figures that `blocks` printed before came out of the `lane_long` run at tt (`signoff sim signoff/lane.toml lane_long --corner tt`) with the same digits, from the same pulse deck. Without the long pulses `blocks` stays under the plan's 20 CPU-min at tt; ss and ff were not run, and at ff the bench took 46 CPU-min in CI with the long pulses, of which the long pulse deck was about 11, so ff will still be over 20 (the CI tables above).

### Every deck in the ledger

With `lane_short` and the drawn stage's configuration, six lane decks and three driver decks could run at once and need 23.8 GB of the machine's 24 GB, so a bench can no longer book its first deck without waiting. Every deck now books its own size for as long as it runs and waits until it fits with 2.5 GB kept free, the first deck of a bench too. The sizes are those of the table below, and the waiting is bounded by 3600 polls of 2 s.

| Deck | Booked | Priority | Where |
|---|---|---|---|
| whole lane | 2.9 GB | lane | `runs.ngspice` from `corner.lane_long` |
| pulses of `lane_long` | 2.3 GB | lane | `pulses.simulate` |
| pulses, static, swing and eye of `blocks` | 2.3 GB | driver | `pulses.simulate`, `blocks.run_deck` |
| loop and rout decks of `cal` | 0.9 GB | driver | `trimcodes.simulate` from `calfront` |
| replica sweeps | nothing | | about 116 MB (`rusage` of the tt sweep) |

A waiting deck marks its priority in the ledger, and a deck of a lane bench goes ahead of those of the driver and calibration benches, whose transients are shorter. Only a deck that runs holds a booking, never one that waits, so every booking is freed when its deck ends and no two decks, of one bench or of two, can wait on each other. The second worker of a bench waits for room before it takes a deck (`memory.room`, which books nothing) and gives up once the first worker has taken every deck, so on a full machine a bench runs its decks one after the other. `python3 -m pytest -q tests/test_memory.py tests/test_parts.py tests/test_runs.py` checks both orders of priority, the bound on polls, a first deck that waits for another bench's deck to end, and that `runs.ngspice` books around the run and not before it.

## Second round: transient tolerances and decks side by side

### Where the lane's time went

The whole-lane transient was 81 % of `lane_long`. Its ngspice statistics at tt in the CI run of commit c4b3401 (`rusage all` in the deck): 14364 time points of which 1941 rejected, 58980 iterations (4.1 a point), 2359 s of analysis, of which 1750 s matrix load (device evaluation), 267 s factor and 72 s solve. Load is 30 ms an iteration for about 4,100 transistors, and most of those (the select and trim devices of the 48 segments, the idle mux stages) sit still at most time points.

### Settings tried on the lane

Each setting ran the lane deck of that CI run at tt (same netlists, same codes and presets) to 40 ns instead of 151 ns, three decks at a time on the eight-core machine with nothing else running. "Far end" is the largest difference of the far-end differential waveform from the default run between 2 and 40 ns, interpolated on a 1 ps grid (`/tmp` script, not kept: the whole-run figures below are the ones that count).

| Run | Settings beyond KLU, 25 ps ceiling, xtrtol 7 | Analysis (s) | Load (s) | Time points (rejected) | Iterations | Far end, max / RMS (mV) |
|---|---|---|---|---|---|---|
| A | none (the CI deck) | 453 | 335 | 3583 (430) | 14158 | 0 |
| B | bypass=1 | 381 | 259 | 3587 (434) | 14179 | 1.3 / 0.16 |
| D | method=gear | 606 | 449 | 4917 (939) | 18450 | not compared |
| E | bypass=1, 50 ps ceiling | 371 | 253 | 3559 (581) | 14299 | 8.5 / 0.85 |
| H | bypass=1, abstol 1e-10, vntol 1e-5 | 349 | 235 | 3580 (432) | 13796 | 1.7 / 0.22 |
| F | bypass=1, reltol 2e-3 | 308 | 210 | 2939 (67) | 11930 | 5.5 / 0.70 |
| G | bypass=1, reltol 2e-3, abstol 1e-10, vntol 1e-5 | 290 | 196 | 2938 (68) | 11558 | 5.5 / 0.70 |
| I | bypass=1, reltol 3e-3 | 292 | 200 | 2848 (15) | 11495 | 7.5 / 0.88 |

Device bypass (a transistor whose terminal voltages and currents moved by less than the tolerances since its last evaluation is not evaluated again) cut the load by 23 %. reltol 2e-3 removed almost all rejected steps and a sixth of the time points. reltol 3e-3 gained nothing more and moved the waveform further, and gear integration was a third slower. G is kept as `corner.TRANSIENT_OPTIONS`, in the lane deck and in every latched transient deck of the driver bench (pulses, swing, eye); the static deck's operating points and AC keep the default tolerances, since rout and return loss come from them.

### Decks side by side

The pulse deck of `lane_long` does not depend on its lane transient, and the five decks of `blocks` after the codes (eye, long and short pulses, static, swing) do not depend on each other. Each bench now runs them on two workers (`parts.side_by_side`). In these runs the first worker ran under the memory that the bench booked when it started and never waited; the second booked 2.3 GB for each deck it took and waited until the bookings of every bench on the machine left room for it (`voltlaunch/memory.py`: booked + wanted at most the machine's memory less a reserve, first 1.5 GB and then 2.5 GB; `lane_long` booked 2.9 GB, `blocks` 2.3 GB and `cal` 0.9 GB at their start, and a lane's pulse deck went ahead of the driver bench's decks). With nine benches at once the bookings came to 18.3 GB, so the second decks ran one at a time until benches ended; in the fault runs there was room for all of them. Every deck now books for itself, as described in the third round above. The order of the decks does not change what any deck computes. Each child's CPU seconds are read with wait4 and added to its part, so the cpu_<part>_s figures still add up with the decks running at once.

### Before and after at tt

Before: the CI run of c4b3401. After: `signoff sim signoff/lane.toml BENCH --corner tt`, both benches at once on the otherwise idle machine, with the same cell netlists.

| Part | lane_long before (CPU s) | after | blocks before (CPU s) | after |
|---|---|---|---|---|
| codes | 16 | 13 | 16 | 12 |
| pulses, long channel | 456 | 295 | 448 | 294 |
| pulses, short channel | | | 291 | 170 |
| whole lane transient | 2114 | 1206 | | |
| static (default tolerances) | | | 143 | 118 |
| swing | | | 138 | 90 |
| eye, 113 ns PRBS7 | | | 1093 | 660 |
| whole bench, cpu_seconds | 2586 | 1515 | 2131 | 1345 |
| wall time | 43 min (CI, nine at once) | 20.4 min | 36 min (CI) | 11.5 min |

The before column ran nine benches at once on eight cores and the after column four decks at once, so part of each gain is the lighter load: the static deck, whose settings did not change, went from 143 to 118 s. The counts do not depend on the load. The whole-lane transient took 11234 time points (263 rejected) and 46443 iterations against 14364 (1941) and 58980, and its load time per iteration fell from 29.7 to 17.4 ms; the eye deck took 6658 points (241 rejected) and 29686 iterations against 8676 (1372) and 37327. The nine-at-once figures of the CI run of this tree are in the README.

| Figure (tt) | Before | After | Limit | Margin after |
|---|---|---|---|---|
| lane_long bit_errors, bits_compared | 0 of 269 | 0 of 269 | 0, at least 254 | 15 bits |
| eye_width_ui | 0.8624 | 0.8586 | at least 0.46 | 0.399 |
| eye_height_mv | 339.5 | 338.1 | | |
| cm_noise_mv | 5.385 | 5.113 | at most 17.5 | 12.4 |
| latency_ui | 39.947 | 39.952 | at most 48 | 8.05 |
| energy_pj_per_bit | 18.054 | 18.077 | at most 35 | 16.9 |
| model_eh_error_pct, model_ew_error_pct (long) | 4.16, 2.26 | 4.12, 2.40 | at most 20 | 15.9, 17.6 |
| cosim_time_reversals | 7 | 0 | | |
| blocks eye_height_short_mv | 660.75 | 661.54 | at least 250 | 411.5 |
| model_eh_error_pct, model_ew_error_pct (short) | 0.82, 1.16 | 0.77, 1.22 | at most 20 | 19.2, 18.8 |
| swing_mvppd | 760.465 | 760.457 | 650 to 900 | 110.5 |
| rout_ohm | 48.848 | 48.848 | 45 to 55 | 3.85 |
| sdd22_max_db | -11.734 | -11.734 | at most -11 | 0.734 |
| model_eh_long_1e6_mv | 315.6 | 314.3 | at least 50 | 264.3 |
| main_peak_short_mv, main_peak_long_mv | 689.0, 336.0 | 689.7, 334.9 | | |

Every figure moved by far less than its margin. One did not: vec_short went from 1.01 to 3.28 dB (limit 4), because the bench read the mean amplitude at the phase of the largest opening, and the short eye's opening is flat within 10 mV over half a UI while its mean levels still rise through it. That reading is now taken at the centre of the eye (doc/failures.md, "Vertical eye closure read on a flat eye"); on the same two waveforms it gives 3.08 dB before and 3.00 dB after.

### Before and after in CI, every corner

Before: the CI run of `.ci/run` on a clean clone of c4b3401 (111 min). After: the CI run on a clean clone of bbe3ef5, the commit that made these changes (71 min). Both ran `signoff run -j 9` on the same eight-core machine with nothing else running, so their CPU seconds are comparable.

| CPU seconds | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| lane_long, whole lane transient | 2114 | 1299 | 1845 | 1235 | 2634 | 2169 |
| lane_long, pulses | 456 | 332 | 425 | 306 | 670 | 663 |
| lane_long, cpu_seconds | 2586 | 1647 | 2285 | 1558 | 3420 | 2935 |
| blocks, eye | 1093 | 692 | 952 | 620 | 1267 | 1095 |
| blocks, cpu_seconds | 2131 | 1521 | 1910 | 1362 | 2875 | 2763 |

| Phase of the CI run | Before | After |
|---|---|---|
| pytest | 2 min | 2 min |
| benches, nine at once | 64 min (lane_long at ff the longest) | 47 min (lane_long at ff the longest) |
| faults, three side by side | 45 min (the driver-bench fault at ff) | 22 min (the same) |
| whole run | 111 min | 71 min |

The gain is smallest at ff. Against the first-round runs at ff below, the tolerances cut the lane's time points from 15680 to 12836 and its rejected steps from 2263 to 891, but its Newton iterations rose from 77466 to 91674 (4.9 to 7.1 a point), and the eye deck went from 42011 to 49434 iterations on 7252 points against 8486. At tt the iterations fell with the points (58980 to 46443). Which of bypass and reltol costs the iterations at ff was not separated here; the fourth round (above) found that neither does.

The figures of both CI runs, with the limits and margins after:

| Figure | tt before / after | ss before / after | ff before / after | Limit | Smallest margin after |
|---|---|---|---|---|---|
| lane bit errors, bits compared | 0 of 269 / same | 0 of 269 / same | 0 of 269 / same | 0, at least 254 | 15 bits |
| eye_width_ui | 0.862 / 0.859 | 0.84 / 0.840 | 0.86 / 0.856 | at least 0.46 | 0.380 |
| eye_height_mv (long) | 339.5 / 338.1 | 319 / 318.0 | 352 / 352.9 | | |
| cm_noise_mv | 5.38 / 5.11 | 6.6 / 6.69 | 5.3 / 5.81 | at most 17.5 | 10.8 |
| latency_ui | 39.95 / 39.95 | 40.4 / 40.43 | 39.6 / 39.56 | at most 48 | 7.57 |
| energy_pj_per_bit | 18.05 / 18.08 | 16.7 / 16.74 | 19.5 / 19.54 | at most 35 at tt | 16.9 |
| model errors, long eye height, width (%) | 4.16, 2.26 / 4.12, 2.40 | 2.9, 4.6 / 3.59, 4.43 | 5.6, 2.8 / 4.99, 2.85 | at most 20 | 15.0 |
| eye_height_short_mv | 660.8 / 661.5 | 628 / 629.4 | 694 / 700.1 | at least 250 | 379 |
| model errors, short eye height, width (%) | 0.82, 1.16 / 0.77, 1.22 | 1.0, 0.7 / 0.85, 0.87 | 5.3, 1.0 / 1.11, 0.32 | at most 20 | 18.8 |
| swing_mvppd | 760.5 / 760.5 | 724 / 724.1 | 797 / 796.9 | 650 to 900 | 74.1 |
| rout_ohm | 48.85 / 48.85 | 48.7 / 48.74 | 49.1 / 49.05 | 45 to 55 | 3.74 |
| sdd22_max_db | -11.73 / -11.73 | -12.4 / -12.42 | -11.2 / -11.20 | at most -11 | 0.198 |
| vec_short_db (read at the eye centre after) | 1.01 / 3.00 | 3.3 / 3.07 | 3.2 / 2.96 | at most 4 | 0.93 |
| model_eh_long_1e6_mv | 315.6 / 314.3 | 296 / 295.8 | 324 / 328.8 | at least 50 | 246 |

The before values at ss and ff are the README's of that run, to its printed digits. Every figure moved by less than its margin. The largest moves of a row with a limit are the model's short eye error at ff (5.3 to 1.1 %, against 20 %) and the long eye's model errors at ss (about 0.7 points); return loss, rout and swing come from the static and swing decks and moved by less than 0.1 %. vec_short changed with its measurement, as above.

### Memory

The bookings first assumed that every bench books its main deck before any second deck asks for room, with 1.5 GB kept in reserve. The sign-off command runs the ten benches nine at a time, so in the CI run of bbe3ef5 two calibration benches started about seven minutes in, after two second decks had been admitted. The bookings reached 22.9 GB against the 21.9 GB budget, and the machine's available memory fell to 1.6 GB for about a minute (read from `free` every 30 s); no bench was killed.

The reserve was then raised to 2.5 GB, which left room for one second deck beside all nine main decks and for the benches that start late, and a lane's pulse deck went ahead of the driver bench's decks (a waiting booking marks its priority, and a less urgent one waits behind it). In the CI run of 43a76be the available memory never fell below 3.3 GB (read every 20 s), no bench was killed, the benches took 44 minutes against 47 and the faults 25 against 22, 71 minutes in all in both runs. Every figure of the two runs is the same to the printed digits; the CPU seconds of 43a76be are within 10 % of those above (lane_long 1725, 1666 and 2983 s, blocks 1573, 1485 and 2761 s at tt, ss and ff).

## First round: operating points

Every figure here is from schematic netlists. The runs were made with `signoff sim signoff/lane.toml BENCH --corner ff --out build/runcost/BENCH_ff_TAG`, two at a time on the shared eight-core machine, with a load average of 5 to 10 from other work. CPU seconds under that load varied by 10 to 40% between runs of the same deck, so iteration and time-point counts are given as well, and those do not depend on the load. Before and after used the same cell netlists, byte for byte (`cells.spice` compared), and the same levels.

### Where the time goes

Each deck ends with `rusage all`, so its log holds ngspice's own statistics. Set-up is netlist loading, subcircuit expansion and parsing, which a `reset` repeats. The operating point column holds everything in an analysis that is not transient or AC time, which for the replica sweeps is the whole DC sweep. Gmin counts the operating points that fell back on dynamic gmin stepping.

### blocks at ff, before

Total 2967 CPU s, 51 min of wall time, peak 2.23 GB.

| Part | CPU (s) | Set-up (s) | Operating points (s) | Transient or AC (s) | Iterations | Time points (rejected) | Gmin |
|---|---|---|---|---|---|---|---|
| codes: two replica sweeps of 512 points | 89 | 2 | 87 | | 170177 | | 1024 |
| pulses, short channel, 4 runs | 426 | 54 | 170 | 221 | 11145 | 2149 (150) | 4 |
| pulses, long channel, 4 runs | 663 | 70 | 216 | 418 | 17900 | 3780 (267) | 4 |
| static: 10 op and 24 ac | 355 | 24 | 337 | 4 | 9220 | | 34 |
| swing | 225 | 37 | 100 | 120 | 4730 | 943 (73) | 1 |
| eye, 113 ns PRBS7 | 1207 | 27 | 91 | 1146 | 42011 | 8486 (1039) | 1 |
| model, selects and the rest | 1 | | | | | | |

### lane_long at ff, before

Total 3353 CPU s, 58 min of wall time, peak 2.85 GB.

| Part | Set-up (s) | Operating points (s) | Transient (s) | Iterations | Time points (rejected) | Gmin |
|---|---|---|---|---|---|---|
| codes: two replica sweeps | 3 | 82 | | 170177 | | 1024 |
| pulses, long channel, 4 runs | 62 | 204 | 396 | 17900 | 3780 (267) | 4 |
| whole lane, 151 ns, no operating point | 42 | | 2711 | 77466 | 15680 (2263) | 0 |

The whole-lane transient is 81% of `lane_long`, at about 0.17 CPU s a time point and 4.9 iterations a point. In `blocks` the eye transient is 41% and the operating points together are another third.

### Why the operating points are slow

Three things made the operating points cost more than their transients.

1. **The plain Newton start fails on the latched decks.** The pulse, swing and eye decks hold the `ffe_taps` latches with `.ic`. Their operating point first runs plain Newton for 100 iterations and then starts dynamic gmin stepping from zero. The plain start failed on the pulse deck at tt, ss and ff alike, and on the swing and eye decks at ff. Raising `itl1` to 400 only made it fail later.
2. **Every `.ic` node is paid for at every iteration.** In a transient operating point ngspice clears the matrix row of each `.ic` node by looking up every one of the 18283 unknowns in it. With 30 such nodes an operating-point iteration took about 150 ms against 22 ms without `.ic`, at ff on the short pulse deck.
3. **Each analysis call has a fixed cost.** Of the static deck's 341 s of analysis at ff, load, factor, solve and AC account for 203 s. The other 137 s, about 4 s for each of its 34 `op` and `ac` calls, goes to the set-up that every call repeats, which fits the kit's model cards sitting inside each transistor's subcircuit. Each `ac` also solves its own operating point, so the separate `op` before it did that work twice.

The replica sweep at ff falls back on gmin stepping at all 512 points. At tt the warm start from the previous point converges at 504 of them in the pull-up step and at all of them in the pull-down step.

### Changes kept

| Change | Where | Why it leaves the result alone |
|---|---|---|
| `.ic` holds only the storage node `qi` of each latch, not `x`, `qi` and `fb` | `pulses.latch_states` | `x` and `fb` follow from `qi` through the latch's inverters, so the state is still pinned through gmin stepping. No node of the ff operating point moved by more than 10 uV. |
| `.option noopiter` on the latched decks (pulses, swing, eye) | `pulses.control_head(latched=True)` | The skipped plain start always failed, and gmin stepping starts from zero either way, so the solution is the same. The 4 ns test transient came out bit for bit equal. |
| Static levels read from the operating point of the first `ac` of each state (`.option keepopinfo`, plot `opN`), so the 10 separate `op` calls go | `blocks.static_deck` | The `ac` solves the same operating point from the same start as the `op` it replaces. |
| `.option klu` on the replica sweeps | `calfront.sweep_deck` | Only the linear solver changes, and the sweep tables agree within 1e-10 V. |

### Before and after at ff

#### blocks

| Part | CPU before (s) | CPU after (s) | Operating-point iterations before / after | Time points before / after |
|---|---|---|---|---|
| codes | 89 | 102 | 170177 / 169811 | |
| pulses, short channel | 426 | 342 | 2136 / 2156 | 2149 / 2149 |
| pulses, long channel | 663 | 538 | 2136 / 2451 | 3780 / 3780 |
| static | 355 | 260 | 9220 / 6512 | |
| swing | 225 | 171 | 543 / 547 | 943 / 943 |
| eye | 1207 | 1212 | 544 / 555 | 8486 / 8486 |
| whole bench | 2967 | 2627 | | |
| wall time | 51.0 min | 45.8 min | | |
| peak memory | 2.23 GB | 2.23 GB | | |

The operating points of the latched decks fell from 578 s to 289 s and the static deck from 337 s to 247 s, which is where the 340 s went. The latched operating points took about as many iterations as before (the 100 of the plain start are gone, and gmin stepping takes a few more with only `qi` held), but each iteration costs about 40% of what it did (62 ms against 150 ms of matrix load in the short pulse deck at ff). The codes and the eye moved by the load on the machine: their iteration and point counts are the same as before, and the eye's operating point alone fell from 91 s to 38 s.

Every figure the bench prints is the same to the printed digits, except the short-channel eye, which moved by a few parts in a million.

| Figure | Before | After | Limit | Margin |
|---|---|---|---|---|
| eye_height_short_mv | 694.768 | 694.771 | at least 250 | 444.8 |
| eye_width_short_ui | 0.929825 | 0.929779 | | |
| vec_short_db | 3.26733 | 3.26810 | at most 4 | 0.733 |
| model_eh_error_pct | 4.65809 | 4.65754 | at most 20 | 15.3 |
| model_ew_error_pct | 0.955013 | 0.959952 | at most 20 | 19.0 |
| swing_mvppd | 797.751 | 797.751 | 650 to 900 | 102.2 |
| rout_ohm | 48.9275 | 48.9275 | 45 to 55 | 3.93 |
| sdd22_max_db | -11.4687 | -11.4687 | at most -11 | 0.469 |
| bits_short | 254 | 254 | at least 254 | 0 |
| model_eh_long_1e6_mv | 306.04 | 306.04 | at least 50 | 256 |

The trim codes (83 and 89), the stored presets, the main-cursor peaks, the pulse files to their 10 nV resolution, the pad levels and the model figures did not change.

#### lane_long

The bench now prints its own parts (`cpu_codes_s`, `cpu_pulses_long_s`, `cpu_lane_s`, `cpu_figures_s`), which the run before did not, so this table takes the analysis times from the ngspice logs for both.

| Part | ngspice before (s) | ngspice after (s) | Operating-point iterations before / after | Time points before / after |
|---|---|---|---|---|
| codes, two sweeps | 85 | 97 | 170177 / 169811 | |
| pulses, long channel | 640 | 544 | 2136 / 2451 | 3780 / 3780 |
| whole lane | 2740 | 2837 | | 15680 / 15680 |
| whole bench, cpu_seconds | 3353 | 3301 | | |
| wall time | 57.8 min | 58.1 min | | |
| peak memory | 2.85 GB | 2.85 GB | | |

The pulse deck's operating points fell from 204 s to 111 s. The whole-lane transient took the same 15680 points, 2263 rejected, and 77466 iterations in both runs, and its 97 s more CPU is the load on the machine. The bench gains little, because its time is in that transient.

Every figure is the same to the printed digits, except model_ew_error_pct, which went from 2.08025 to 2.08024 against its limit of 20. The rows and their margins at ff:

| Figure | Value before and after | Limit | Margin |
|---|---|---|---|
| bit_errors | 0 | at most 0 | 0 |
| bits_compared | 270 | at least 254 | 16 |
| eye_width_ui | 0.854286 | at least 0.46 | 0.394 |
| cm_noise_mv | 5.88999 | at most 17.5 | 11.6 |
| latency_ui | 39.5506 | at most 48 | 8.45 |
| energy_pj_per_bit | 19.591 | at most 35 | 15.4 |
| model_eh_error_pct | 5.0021 | at most 20 | 15.0 |

#### blocks at tt

The before and after settings were also run at tt (`--corner tt`, same netlists). The after run had not reached the end of its eye deck when this table was made, so only the decks that had finished are compared, from the ngspice logs. The before run took 2273 CPU s and 39.9 min of wall time.

| Deck | ngspice before (s) | ngspice after (s) | Operating points before / after (s) | Time points before / after |
|---|---|---|---|---|
| codes, two sweeps | 15 | 14 | 13 / 12 | |
| pulses, short channel | 317 | 275 | 64 / 16 | 2159 / 2159 |
| pulses, long channel | 500 | 488 | 65 / 18 | 3767 / 3767 |
| static | 238 | 157 | 215 / 136 | |
| swing | 162 | 167 | 31 / 10 | 949 / 949 |

The pulse files of both channels agree within 0.02 uV, and the static deck's pad levels and AC tables are the same byte for byte. At tt the static deck had no gmin stepping at all, and its cost was almost all the per-call set-up, so dropping 10 of its 34 calls took a third off it. The latched operating points fell to a quarter or a third.

### Tried and not kept

These were run on single decks cut from the ff bench folder (`build/runcost/scratch`), one setting at a time.

| Setting | Result | Why not kept |
|---|---|---|
| `noopiter` on the replica sweep | ff 41.0 s to 20.5 s, tt 6.4 s to 20.1 s | it also skips the warm start of each sweep point, which converges almost everywhere at tt |
| `noopiter` on the static deck | ff first state 49.0 s to 43.1 s, tt 17.2 s to 22.9 s | the plain start converges at tt without `.ic` |
| source stepping alone (`noopiter`, `gminsteps=0`) on the pulse operating point | ff 87 s to 36 s, tt and ss no change | no gain at tt and ss, and the operating point moved by up to 140 uV at ss |
| `gminfactor` of 100, 1000 and 1e4 on the sweep | 1.9 to 2.1 times slower | each larger gmin step took more iterations |
| `itl2` of 200 on the sweep | no change in iterations | the warm start does not fail on its iteration limit |
| `bypass=1` on the short pulse deck, 4 ns | operating point twice as slow, transient 3% faster | net loss |
| Sparse in place of KLU for the latched operating point | 72 s to 137 s | the matrix lookups of `.ic` are slower in Sparse |

## Not done after the sixth round

- The replica sweep at ff still falls back on gmin stepping at all 512 points, now at 66 iterations a point, and why its warm start fails there was not found.
- The crossed corners were not run again with the clock-buffer change of the fourth round.
- With the fix the whole ff lane still takes about 8000 more iterations than tt, with twice the rejected steps; their source was not looked for.
- The clock-buffer change was measured on the driver bench's first 40 ns of its ff eye deck only (fourth round) before it went in.
- `lane_long` is at 22 to 29 CPU-min a corner in CI, against the 25 CPU-min a corner that the next step asks for, with ff over it.
- The `cal` bench and its fault were not profiled.
- `blocks` took 16, 15 and 25 CPU-min at tt, ss and ff in CI before the fifth round. After it, the ff bench took 20.3, 25.8 and 24.2 CPU-min in three runs on a loaded machine, 18.9 to 19.5 scaled to the before run's load, so whether CI keeps it under 20 is open. ss was not run with the change, and neither was `lane_long`, whose pulse deck now takes the same operating-point path as the driver bench's.
- The eye deck's extra iterations at ff and the cost of the segments' still trim devices (sixth round) have no fix yet, so `blocks` at ff stays over 20 CPU-min in CI.
- The step ceiling was compared at ff only (section "Step ceiling at ff"). tt, ss and a 5 ps ceiling were not run, and the benches still use 25 ps.
- The static deck's fixed cost of about 1.6 s an `ac` call, and an `sp` analysis in place of its 24 `ac` calls, were not looked into further.

## The gated segment (R30)

The gated segment holds 70 transistor instances against 34 in the switched-finger cell, so the drawn stage's netlist went from 1,632 to 3,360 transistors after folding. Outside CI, on a machine shared with three to six other decks, `signoff sim signoff/lane.toml blocks --corner tt` took 1947 CPU s (32.4 min, eye deck 1174 s) with a peak of 3.61 GB, and `lane_long --corner tt` 2614 CPU s (43.6 min, lane transient 2064 s) with 4.23 GB. The split cell drawn before it (30 transistors a segment, 1,440 in the stage) took 1706 and 2380 CPU s with 2.09 and 2.71 GB under a similar load. The drv_out transient at tt (schematic) took 523 CPU s against 335 s. The memory ledger books 4.4, 3.8 and 2.8 GB for lane, driver and stage decks, and the lane benches' time-outs in `signoff/lane.toml` went from 75 to 110 minutes, because fewer decks now fit at once. Every run stays over the 25 and 20 CPU-min targets, and the figures of the CI run of this stage are in the README. Inverters that make the enables' second polarity sit in each segment (10 of the 36 added transistors), and bringing that polarity in on the trim buses instead would take 480 transistors off the stage.

### CI run of the gated segment (b03c1b7)

`.ci/run` on a clean clone of b03c1b7 (empty HOME, CI=true, eight cores): `make check` took 80 min 53 s, the lowest available memory was 3.19 GB over 243 readings 20 s apart, and no bench was killed. CPU and peak memory as the benches printed them: `blocks` 1292 CPU-s at tt and 1320 at ss, 3.61 GB (extracted stage, other blocks schematic); `flow` 563 CPU-s, 0.79 GB; `logic` 7 CPU-s, 0.10 GB; `stage_ac` 47, 51 and 63 CPU-s at tt, ss and ff, 2.69 GB (extracted stage). `blocks` at ff stopped in its pulse deck's operating point, and every `lane_long`, `lane_short` and `cal` deck was refused for running without its RTL (both in `doc/failures.md`), so those benches printed no cost; the lane decks ran about 21 minutes each before that. The run is not repeated after the fix of the image path, so these are not figures of a whole sign-off.

### Cold decks without device bypass

A deck whose operating point takes source stepping (the corners where the replica sweep's warm start fails, ff among them) runs with device bypass off since c310051, because source stepping failed with bypass on at ff on the gated segment (`doc/failures.md`). The base run of the short pulse deck (8.2 ns, 667 time points, extracted stage, ngspice by hand in a scratch folder) took 46 s of transient with bypass on and 58 s with it off at tt, and 61 s with it off at ff; ngspice's sparse solver in place of KLU took 100 s at tt and 102 s at ff. The decks at tt and ss keep bypass on.

### Bench runs before the final CI run

Each of these is one `signoff sim signoff/lane.toml BENCH --corner CORNER` on the gated segment, several at once on the eight-core machine, so their CPU time carries that load. `lane_long` at ss took 1476 CPU s with a peak of 4.23 GB (6b1b552), `lane_long` at ff 1755 CPU s and 4.23 GB (c310051), `lane_short` at tt 1427 CPU s and 4.23 GB (c310051), `blocks` at ff 1590 CPU s and 3.61 GB (c310051, eye deck 961 s) and `cal` at ff 242 CPU s with 1.60 GB for each of its nine runs (c2137ab). The calibration decks had booked 0.9 GB, the peak of the switched-finger cell, so the ledger now books 1.7 GB for each (`voltlaunch/memory.py`).

### CI run of the gated segment (e97c680)

`.ci/run` on a clean clone of e97c680 (empty HOME, CI=true, eight cores) exited 0 with both configurations SIGNOFF OPEN: `make check` took 88 min 23 s, the lane's configuration 87 minutes (62 for its benches, 25 for its three faults), the drawn stage's beside it 4.3 minutes. The lowest available memory was 3.00 GB over 266 readings 20 s apart, and no bench was killed. CPU and peak memory as the benches printed them (extracted stage, other blocks schematic):

| Bench | tt | ss | ff | Peak memory |
|---|---|---|---|---|
| lane_long | 1749 CPU s | 1673 | 1913 | 4.23 GB |
| lane_short | 1597 | 1536 | 1710 | 4.23 GB |
| blocks | 1289 | 1236 | 1705 | 3.61 GB |
| cal | 195 | 173 | 304 | 1.60 GB |
| stage_ac | 53 | 55 | 75 | 2.69 GB |
| flow | 615 | | | 0.74 GB |
| logic | 7 | | | 0.10 GB |

Where the same bench ran at the same corner before CI (lane_long at ss and ff, lane_short at tt, blocks at ff, cal at ff), CI printed the same figures, with 7 to 26% more CPU. Every lane bench was over the 25 CPU-min target and blocks at ff over 20, until the decks ran on shared model cards (next section).

## Shared model cards

The kit's continuous models wrap each transistor type in a subcircuit that holds all of its binned model cards (48 for nfet_01v8, pfet_01v8 and pfet_01v8_hvt, 40 and 42 for the lvt types). ngspice expands that subcircuit for every instance, so every transistor of a deck carries a private copy of the cards: about 1 MB an instance, 4.2 GB for the whole lane, and a device load that reaches into thousands of scattered model structures at every Newton iteration. The cards read a single instance value, the width and finger count through the source and drain sheet resistance (`rsh = {swx_nrds}`, with `swx_nrds = 89.1*nf/w+443.5` for the nfets), and every other instance value enters through the transistor line (`l`, `w`, the diffusion areas and perimeters, `nrd`, `nrs`, and `delvto` from `l` and `w`).

Before a deck runs, `voltlaunch/fetcards.py` rewrites each kit transistor whose geometry is written in numbers into a plain M element on a card set for its type, width and finger count. The cards are the kit's own with the instance values put in, the transistor line is the kit's own with its expressions kept, and the deck includes the card sets right after the corner header, so the corner's global parameters still apply. The netlists that a deck includes are rewritten into a folder beside it, and the source files are left alone. A transistor whose width is an expression stays on the kit's subcircuit, and a deck whose header turns mismatch on is run as written, because the order of the random draws could differ. `runs.ngspice`, `trimcodes.simulate` and `trimsweep.run_ngspice` share the cards of every deck they run. The whole lane deck at tt holds 11,701 transistor lines (most in the standard-cell library it includes) on 65 card sets.

### Same answer

The circuit, its parameters and the tolerances are unchanged, so each deck takes the same time points and the same Newton iterations as before, and its waveforms differ only by the solver's own tolerance.

| Run | Time points | Iterations | Largest difference |
|---|---|---|---|
| 100 chains of 20 inverters, 8 ns (scratch deck, tt) | 668, both | 2951, both | 1e-13 V |
| `blocks` short pulse deck at tt from the CI run of e97c680, its four runs | 667 each, both | 2354, 2417, 2419 and 2428, both | 28 uV at the far end (vntol is 10 uV) |
| the same deck's operating point at reltol 1e-7, vntol 1e-11 | | | 3 pV on every one of 4,484 named nodes |
| `lane_long` lane deck at tt | 14266, both | 54695, both | figures below |
| `blocks` eye deck at tt | 9051, both | 35822, both | figures below |

`tests/test_fetcards.py` runs an inverter pair with an nfet_01v8 at m=2, a pfet_01v8_hvt and a pfet_01v8_lvt at ff both ways and compares the operating point and the time of an edge.

The benches at tt (`signoff sim signoff/lane.toml BENCH --corner tt`, with `stage_ac` from `signoff/out_stage.toml`) ran on the working tree that became 598d50b, before its memory bookings were lowered, with the same decks. Against the CI run of e97c680 on the kit's subcircuits:

| Figure at tt | Kit subcircuits (CI of e97c680) | Shared cards |
|---|---|---|
| lane_long bit_errors, bits_compared | 0, 269 | 0, 269 |
| lane_long eye_width_ui, eye_height_mv | 0.851586, 347.098 | 0.851586, 347.097 |
| lane_long cm_noise_mv, pn_skew_ps | 7.11206, -9.06195 | 7.11205, -9.06209 |
| lane_long latency_ui, energy_pj_per_bit | 40.0352, 19.7767 | 40.0352, 19.7767 |
| lane_long model_eh_error_pct, model_ew_error_pct | 3.73628, 3.38157 | 3.73703, 3.38194 |
| lane_long model_eh_long_1e6_mv | 321.192 | 321.197 |
| blocks eye_height_short_mv, eye_width_short_ui | 662.693, 0.934362 | 662.693, 0.934362 |
| blocks swing_mvppd, rout_ohm | 759.745, 49.1496 | 759.766, 49.1496 |
| blocks sdd22_max_db, pad_cap_pf | -13.3178, 1.15306 | -13.3178, 1.15306 |
| blocks vec_short_db, model_eh_error_pct | 3.09433, 0.674996 | 3.09433, 0.675984 |
| cal rout_pu_ohm, rout_pd_ohm, codes | 50.8839, 50.4695, 240 and 228 | the same |
| stage_ac sdd22_max_db, pad_cap_pf | -13.3233, 1.15207 | the same |

The trim codes, the stored and the lane's own presets and every bit count are the same, and no figure moved by more than a thousandth of its margin.

### Cost

| Bench at tt | CPU s, kit subcircuits (CI of e97c680) | CPU s, shared cards | Peak memory |
|---|---|---|---|
| lane_long | 1749 (codes 14, pulses 333, lane 1401) | 1098 (codes 28, pulses 229, lane 841) | 4.23 to 0.25 GB |
| blocks | 1289 (pulses 189, static 171, swing 105, eye 808) | 698 (pulses 126, static 67, swing 59, eye 432) | 3.61 to 0.23 GB |
| cal | 195 | 101 | 1.60 to 0.20 GB |
| stage_ac | 53 | 21 | 2.69 to 0.23 GB |

In the CI run each bench shared the eight cores with as many decks as the memory ledger admitted (about five lane and driver decks), and these runs with one to three others, so part of the difference is the load (about 15 %, fifth round). ngspice's own accounting of the lane deck shows where the rest comes from: the device load went from 911 to 498 s over the same 54,695 iterations (16.7 to 9.1 ms an iteration), the factorisation from 212 to 185 s, and the expansion of the netlist from 33 to 3.4 s. The eye deck of `blocks` went from 537 to 255 s of load and from 114 to 102 s of factorisation. The `codes` part of `lane_long` rose because its run had the first version of the rewrite, which took 1.4 ms of Python a transistor line (about 7 s for each of the three sweep decks and 18 s for the lane deck). The rewrite in 598d50b takes 0.3 s for the cell netlist and 0.7 s for the standard-cell library, and the `blocks`, `cal` and `stage_ac` runs had it.

The smaller decks changed the memory ledger. A deck now books 0.4 to 0.6 GB (`voltlaunch/memory.py`), and the ledger admits one deck a core, so that the sign-off run no longer puts twenty simulations on eight cores. Decks left on the kit's subcircuits (the calibration's mismatch samples) book as before.

### CI run on shared cards (5e62164)

`.ci/run` on a clean clone of 5e62164 (empty HOME, CI=true, eight cores) exited 0 with both configurations SIGNOFF OPEN, as before: the lane's configuration met 30 of its 31 rows at tt, ss and ff and missed only pad_cap, caught its three faults, and the drawn stage's configuration missed only pad_cap_drawn. `make check` took 40 min 43 s against 88 min 23 s in the CI run of e97c680: 1.0 minute of pytest (697 tests), then 39.4 minutes for the lane's configuration (27.5 for its benches and 11.9 for its faults), with the drawn stage's configuration beside it for 2.4 minutes. The lowest available memory was 13.64 GB over 123 readings 20 s apart (3.00 GB before), and no bench was killed.

| Bench | tt | ss | ff | Peak memory | ff in the CI run of e97c680 |
|---|---|---|---|---|---|
| lane_long | 1092 CPU s (18.2 min) | 1084 (18.1) | 1272 (21.2) | 0.25 GB | 1913 (31.9), 4.23 GB |
| lane_short | 1065 (17.7) | 1017 (16.9) | 1167 (19.4) | 0.25 GB | 1710 (28.5), 4.23 GB |
| blocks | 842 (14.0) | 820 (13.7) | 1162 (19.4) | 0.23 GB | 1705 (28.4), 3.61 GB |
| cal | 110 (1.8) | 90 (1.5) | 155 (2.6) | 0.20 GB | 304 (5.1), 1.60 GB |
| cal, eight mismatch samples at tt (kit subcircuits) | 124 to 164 each | | | 1.60 GB | |
| stage_ac | 22 | 23 | 35 | 0.30 GB | 75, 2.69 GB |
| flow | 540 (9.0) | | | 0.75 GB | |
| logic | 4 | | | 0.10 GB | |

Every lane run is now within the 25 CPU-min a corner and `blocks` within its 20, the nearest being `lane_long` at ff (21.2) and `blocks` at ff (19.4). The lane transient itself took 844, 819 and 931 CPU s at tt, ss and ff (1401, 1339 and 1441 before), and the long pulses 233, 252 and 314 (333, 322 and 439).

Every figure of the specification's rows, against the CI run of e97c680 on the kit's subcircuits. The move is the larger of the three corners' changes over the margin of the earlier figure.

| Row | Figure | CI of e97c680, tt / ss / ff | CI of 5e62164, tt / ss / ff | Largest move over margin |
|---|---|---|---|---|
| prbs_errors_tt | lane_long.bit_errors | 0 | 0 | 0.000 |
| prbs_errors | lane_long.bit_errors | 0 / 0 / 0 | 0 / 0 / 0 | 0.000 |
| prbs_bits | lane_long.bits_compared | 269 / 268 / 269 | 269 / 268 / 269 | 0.000 |
| eye_width_long | lane_long.eye_width_ui | 0.851586 / 0.831895 / 0.845666 | 0.851586 / 0.832757 / 0.845433 | 0.002 |
| cm_noise_long | lane_long.cm_noise_mv | 7.11206 / 6.87617 / 4.0294 | 7.11205 / 6.50761 / 3.99942 | 0.035 |
| latency | lane_long.latency_ui | 40.0352 / 40.5707 / 39.6117 | 40.0352 / 40.5746 / 39.6122 | 0.001 |
| energy | lane_long.energy_pj_per_bit | 19.7767 | 19.7767 | 0.000 |
| model_eh_long | lane_long.model_eh_error_pct | 3.73628 / 3.08242 / 5.87123 | 3.73703 / 3.23525 / 5.92388 | 0.009 |
| model_ew_long | lane_long.model_ew_error_pct | 3.38157 / 4.90286 / 4.36902 | 3.38194 / 4.80645 / 4.40043 | 0.006 |
| eh_long_1e6 | lane_long.model_eh_long_1e6_mv | 321.192 / 291.308 / 339.229 | 321.197 / 291.357 / 339.143 | 0.000 |
| eye_height_short | blocks.eye_height_short_mv | 662.693 / 630.552 / 694.806 | 662.693 / 630.721 / 694.797 | 0.000 |
| short_bits | blocks.bits_short | 254 / 254 / 254 | 254 / 254 / 254 | 0.000 |
| model_eh_short | blocks.model_eh_error_pct | 0.674996 / 2.69362 / 2.6932 | 0.675984 / 2.69565 / 2.76646 | 0.004 |
| model_ew_short | blocks.model_ew_error_pct | 0.497946 / 1.05673 / 1.5695 | 0.498348 / 1.04244 / 1.60188 | 0.002 |
| swing | blocks.swing_mvppd | 759.745 / 723.69 / 796.57 | 759.766 / 723.698 / 796.57 | 0.000 |
| rout | blocks.rout_ohm | 49.1496 / 48.987 / 49.2446 | 49.1496 / 48.987 / 49.2446 | 0.000 |
| return_loss | blocks.sdd22_max_db | -13.3178 / -13.1739 / -12.8807 | -13.3178 / -13.1739 / -12.8807 | 0.000 |
| vec_short | blocks.vec_short_db | 3.09433 / 2.97403 / 3.19744 | 3.09433 / 2.95596 / 3.19662 | 0.018 |
| cal_rout | cal.rout_ohm | 50.8839 / 50.7322 / 50.9041 | 50.8839 / 50.7322 / 50.9041 | 0.000 |
| cal_rout_mismatch | cal.rout_ohm | 50.8839 / 50.7322 / 50.9041 | 50.8839 / 50.7322 / 50.9041 | 0.000 |
| cal_out_of_range | cal.fail_flag | 1 / 1 / 1 | 1 / 1 / 1 | 0.000 |
| prbs_errors_short | lane_short.bit_errors | 0 / 0 / 0 | 0 / 0 / 0 | 0.000 |
| prbs_bits_short | lane_short.bits_compared | 269 / 268 / 269 | 269 / 268 / 269 | 0.000 |
| cm_noise_short | lane_short.cm_noise_mv | 5.82269 / 6.3485 / 3.55928 | 5.82276 / 6.25621 / 3.52517 | 0.008 |
| logic_failures | logic.failures | 0 | 0 | 0.000 |
| logic_cases | logic.cases | 21 | 21 | 0.000 |
| logic_cal_fail | logic.cal_fail_flagged | 1 | 1 | 0.000 |
| logic_reset | logic.unknown_outputs | 0 | 0 | 0.000 |
| flow_setup_slack | flow.setup_slack_ns | 0.1252 | 0.1252 | 0.000 |
| flow_hold_slack | flow.hold_slack_ns | 0.1072 | 0.1072 | 0.000 |
| flow_violations | flow.route_violations | 0 | 0 | 0.000 |

pad_cap (1.153, 1.173 and 1.216 pF), pad_cap_drawn (1.152, 1.173 and 1.215 pF) and the -12 dB return-loss room are unchanged to the printed digits. At tt every figure is the same to five or six digits, as in the bench runs above. At ss and ff the lane deck took 34 fewer and 40 more Newton iterations over 52,000 and 60,000, with one and two more time points, so its step sequence parted from the earlier one somewhere in the run at the level of the solver's tolerances. The largest move is the lane's common-mode noise at ss (6.88 to 6.51 mV, 3.5 % of its margin). The near-end P/N skew, which is pending, read +9.9 ps at ss against +11.1 (lane_short +10.5 against +11.6) and -4.9 at ff, and lane_short at ff read -5.0 against +4.4: the figure is the largest of 141 skews with its sign, and the two directions of transition give near mirror-image extremes (section "Step ceiling at ff").

### CI run with the predriver's new gate nfets (7cefaa5)

`.ci/run` on a clean clone of 7cefaa5 (empty HOME, CI=true, eight cores), after the predriver's gate nfets went to 1.91 and 1.89 um for the P/N skew at the pads (`doc/failures.md`), exited 0 with both configurations SIGNOFF OPEN: the lane's configuration met 30 of its 31 rows at tt, ss and ff and missed only pad_cap, caught its three faults, and the drawn stage's configuration missed only pad_cap_drawn. `make check` took 39 min 24 s: 0.9 minutes of pytest, then 38.3 minutes for the lane's configuration (27.5 for its benches and 10.8 for its faults), with the drawn stage's configuration beside it for 2.4 minutes. The lowest available memory was 13.81 GB over 119 readings 20 s apart, and no bench was killed.

| Bench | tt | ss | ff | Peak memory |
|---|---|---|---|---|
| lane_long | 1064 CPU s (17.7 min) | 1028 (17.1) | 1198 (20.0) | 0.25 GB |
| lane_short | 959 (16.0) | 930 (15.5) | 1080 (18.0) | 0.25 GB |
| blocks | 744 (12.4) | 714 (11.9) | 979 (16.3) | 0.23 GB |
| cal | 101 (1.7) | 85 (1.4) | 142 (2.4) | 0.20 GB |
| cal, eight mismatch samples at tt (kit subcircuits) | 115 to 162 each | | | 1.60 GB |
| stage_ac | 21 | 21 | 33 | 0.30 GB |
| flow | 556 (9.3) | | | 0.79 GB |
| logic | 6 | | | 0.10 GB |

The benches took 1 to 16 % less CPU than in the CI run of 5e62164; the circuits differ in two predriver widths only, and the load of the machine moves CPU time by about 15 %, so these runs do not tell the two apart. The rows that moved are the common-mode noise and the P/N skew, which the new widths were for: cm_noise_long 4.10, 6.65 and 2.71 mV at tt, ss and ff (7.11, 6.51 and 4.00 before) and cm_noise_short 3.51, 7.40 and 2.78 mV (5.82, 6.26 and 3.53), against 17.5 mV. Every other row figure moved by at most 0.03 of its margin.

### CI run on the tap-line ladders and the fifth drawing (948607a)

`.ci/run` on a clean clone of 948607a (empty HOME, CI=true, eight cores, with a copy of the shared folder beside it so that the lock was compared) exited 0 with both configurations SIGNOFF OPEN: the lane's configuration met 35 of its 36 rows at tt, ss and ff, the five rows of the 32GFC test suite's transmitter tests included, and missed only pad_cap, which carries `out_of_reach`. It caught its three faults. The drawn stage's configuration missed only pad_cap_drawn, also out of reach. `make check` took 43 min 5 s: 1.0 minute of pytest, then 41.7 minutes for the lane's configuration (30.8 for its benches and 10.9 for its faults), with the drawn stage's configuration beside it for 3.0 minutes. The lowest available memory was 13.98 GB over 130 readings 20 s apart, and no bench was killed.

| Bench | tt | ss | ff | Peak memory |
|---|---|---|---|---|
| lane_long | 1173 CPU s (19.6 min) | 1146 (19.1) | 1320 (22.0) | 0.25 GB |
| lane_short | 1029 (17.2) | 1041 (17.4) | 1150 (19.2) | 0.25 GB |
| blocks | 846 (14.1) | 822 (13.7) | 1116 (18.6) | 0.23 GB |
| cal | 110 (1.8) | 106 (1.8) | 196 (3.3) | 0.20 GB |
| cal, eight mismatch samples at tt (kit subcircuits) | 148 to 282 each | | | 1.60 GB |
| stage_ac | 30 | 25 | 40 | 0.30 GB |
| flow | 716 (11.9) | | | 0.79 GB |
| logic | 10 | | | 0.10 GB |

Against the CI run of 7cefaa5 the lane benches took 6.5 to 12 % more CPU and `blocks` 14 to 15 % more. The tap lines add about 360 nodes to every deck that holds the driver, the line drivers are twice as wide, and `blocks` now also carries a 0101 run in its swing deck and saves the 48 selector outputs in its pulse deck. The load of the machine moves CPU time by about 15 %, so these runs do not separate the ladders' share from the machine's. Every lane bench stays within the plan's 25 CPU-min a corner and `blocks` within its 20.

`signoff run --release` was then run once on each configuration in the same clone. Both ended SIGNOFF OPEN with exit 0, the pad node being the one row open in each, which carries `out_of_reach`. The release of the lane's configuration took 44 minutes beside a `make lane` on a fresh clone and a `lane_long` at ss on 25f3fc0, with 31.1 minutes for its benches and 10.9 for its faults, and printed the same row figures as the CI run.


### CI run of e60fd98, the same decks again

`.ci/run` on a clean clone of e60fd98 (empty HOME, CI=true, eight cores, a copy of the shared folder beside it) exited 0 with both configurations SIGNOFF OPEN on the pad node alone, as in the run of 948607a. The decks, limits and faults are those of 948607a, since only documents, the pending list, a drvgen test and the logic bench's shared trim-code check changed between the two, and the row figures printed were the same. `make check` took 50 min 13 s: 59 s of pytest (789 passed), then 48.9 minutes for the lane's configuration (35.3 for its benches and 13.6 for its three faults, each caught), with the drawn stage's configuration beside it for 2.5 minutes. The lowest available memory was 13.51 GB over 151 readings 20 s apart, and no bench was killed.

| Bench | tt | ss | ff | Peak memory |
|---|---|---|---|---|
| lane_long | 1389 CPU s (23.1 min) | 1326 (22.1) | 1545 (25.8) | 0.25 GB |
| lane_short | 1365 (22.7) | 1203 (20.0) | 1506 (25.1) | 0.25 GB |
| blocks | 1134 (18.9) | 1114 (18.6) | 1500 (25.0) | 0.23 GB |
| cal | 102 (1.7) | 104 (1.7) | 166 (2.8) | 0.20 GB |
| cal, eight mismatch samples at tt (kit subcircuits) | 135 to 267 each | | | 1.60 GB |
| stage_ac | 27 | 24 | 38 | 0.30 GB |
| flow | 752 (12.5) | | | 0.77 GB |
| logic | 9 | | | 0.10 GB |

On the same decks the lane benches took 16 to 33 % more CPU than in the run of 948607a and `blocks` 34 to 36 % more, while `cal`, `stage_ac` and the flow moved by -15 to +5 %. That is more than the 15 % that the machine's load had been seen to move them by. At ff `lane_long` and `lane_short` went over the 25 CPU-min a corner and `blocks` over its 20. The benches of this run add up to 243 CPU-min, and with the faults' seven runs (64 CPU-min) to 307, against the plan's 260 CPU-min a CI run. Why the same decks cost this much more was not looked into, so the CPU budget stands in the pending list as `ci_cpu`.

### CI run of 21e878f, the same netlists again

`.ci/run` on a clean clone of 21e878f (empty HOME, CI=true, eight cores, a copy of the shared folder beside it) exited 0 with both configurations SIGNOFF OPEN on the pad node alone. Against e60fd98 the segment's npc was widened round the enable strips' contacts, which left the project's netlist of the stage the same file, so every deck simulated the same circuit, and the row figures printed were the same. `make check` took 73 min 6 s: 1.7 minutes of pytest (790 passed), then 70.9 minutes for the lane's configuration (52.3 for its benches and 18.6 for its three faults, each caught), with the drawn stage's configuration beside it for 4.7 minutes. The lowest available memory was 13.71 GB over 220 readings 20 s apart, and no bench was killed.

| Bench | tt | ss | ff | Peak memory |
|---|---|---|---|---|
| lane_long | 2150 CPU s (35.8 min) | 2082 (34.7) | 2464 (41.1) | 0.25 GB |
| lane_short | 1896 (31.6) | 1791 (29.9) | 2075 (34.6) | 0.25 GB |
| blocks | 1484 (24.7) | 1478 (24.6) | 1868 (31.1) | 0.23 GB |
| cal | 159 (2.7) | 159 (2.6) | 278 (4.6) | 0.20 GB |
| cal, eight mismatch samples at tt (kit subcircuits) | 248 to 503 each | | | 1.60 GB |
| stage_ac | 41 | 38 | 58 | 0.30 GB |
| flow | 1417 (23.6) | | | 0.76 GB |
| logic | 11 | | | 0.10 GB |

On the same circuits every bench took more CPU than in the run of e60fd98: the lane benches 38 to 59 %, `blocks` 25 to 33 %, `cal` and `stage_ac` 51 to 67 % and the flow 88 %. The benches add up to 364 CPU-min, and with the faults' seven runs (86 CPU-min) to 449, against the plan's 260 CPU-min a CI run, and every lane bench and `blocks` is over its target at every corner. Apart from a code-duplication scan of a few seconds at its start, nothing else ran on the machine during the run; why the same decks cost this much more was not looked into, and `ci_cpu` stays in the pending list.
