# voltlaunch

voltlaunch is a 2.5 GBd NRZ transmitter lane for a Fibre Channel host bus adapter, in the style of a 32GFC host port, on SKY130 at 1.8 V. A 32-bit word at 78.125 MHz is serialised by an RTL 32:16 stage and a static-CMOS 2:1 mux tree, retimed into a three-tap FFE, and driven out by a source-series-terminated driver of 24 equal segments per leg. Each segment follows the pre-cursor, main or post-cursor stream with either sign, so the same segments set the FFE weights and the swing, and the leg always presents 24 segments in parallel to its pad.

```
 word[31:0] 78.125M        d16 156.25M       d8 312.5M      d4 625M      E,O 1.25G
 --> tx_ser32 (RTL) --> mux16to8 --> mux8to4 --> mux4to2 --> ffe_taps
                        (8 ser2)     (4 ser2)    (2 ser2)      | pre, main, post
                                                               | true and complement, 2.5 Gb/s
        seg_sel x24 -> predrv x24 -> seg_out x24 (leg P) --> pad_p --+
        seg_sel x24 -> predrv x24 -> seg_out x24 (leg N) --> pad_n --+-- channel --> 100 ohm
 clkbuf per clock domain, fed by bench phases with real edges
```

The channels are the project's own models (coupled RLGC ladders, see `doc/channels.md`). No compliance with any standard is claimed.

## Results

Every figure below names the run that made it. All transistor figures are from the schematic, which means the hand-written transistor netlists with estimated wire loads and junction areas, without extraction. Nothing has been drawn or extracted yet. Model figures are marked as such.

Each corner bench gets its trim codes and selects the way the chip does. It sweeps the calibration replica at its corner, runs the calibration RTL (`tx_cal`) in Icarus against that sweep, reads the stored preset from `tx_regs` and `tx_segmap` in Icarus, and simulates its own per-tap pulses at those codes for the model: `blocks` the short channel's, `lane_long` the long channel's. The stored presets come from `make presets` (`doc/presets.md`): long pre 0, main 16, post -8 and short pre 0, main 17, post -7, one pair for every corner.

The figures come from `signoff run -j 9 signoff/lane.toml` in the CI run of `.ci/run` on a clean clone of commit 5baba0f (the netlists and benches as committed here), whose verdict was SIGNOFF OPEN with 23 of the 29 specification rows met and every other row on the pending list, together with the project's own rows return_loss_room, which is met, and pad_cap, which is not. `lane_long` compares 269 far-end bits after the pipeline has filled and folds 279 to 280 bits into the eye. `blocks` compares 254 bits of the short channel and folds 254.

| Row | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| Far-end bit errors, long channel (prbs_errors) | 0 of 269 | 0 of 269 | 0 of 269 | 0 | lane_long |
| Far-end eye width, long channel (eye_width_long) | 0.86 UI | 0.83 UI | 0.86 UI | at least 0.46 UI | lane_long |
| Far-end eye height, long channel | 340 mV | 319 mV | 357 mV | | lane_long |
| Common-mode noise at the pads (cm_noise_long) | 7.9 mV | 7.8 mV | 5.5 mV | at most 17.5 mV | lane_long |
| P/N skew at the near-end pads, largest of 141 transitions (pn_skew_ps) | +7.2 ps | +1.8 ps | -4.1 ps | 3 ps at ss after extraction (plan) | lane_long |
| Latency, word-clock edge to the pad (latency) | 40.0 UI | 40.4 UI | 39.6 UI | at most 48 UI | lane_long |
| Energy per bit, every block and clock buffer (energy) | 18.0 pJ | 16.7 pJ | 19.5 pJ | at most 35 pJ at tt | lane_long |
| Model against transistors, long eye height and width (model_eh_long, model_ew_long) | 3.9 %, 2.3 % | 3.9 %, 5.1 % | 4.4 %, 2.2 % | at most 20 % | lane_long, model |
| Long eye height at 1e-6, 2 ps RMS jitter and 2 mV RMS noise (eh_long_1e6, stretch) | 316 mV | 297 mV | 331 mV | at least 50 mV | lane_long, model estimate |
| Short-channel eye height, short preset (eye_height_short) | 662 mV | 630 mV | 695 mV | at least 250 mV | blocks |
| Model against transistors, short eye height and width (model_eh_short, model_ew_short) | 0.7 %, 1.1 % | 0.8 %, 1.0 % | 2.4 %, 0.9 % | at most 20 % | blocks, model |
| Launched swing, FFE off (swing) | 760 mVppd | 724 mVppd | 797 mVppd | 650 to 900 mVppd | blocks |
| Output resistance per leg, dV/dI at the pad levels, worst (rout) | 48.9 ohm | 48.8 ohm | 49.0 ohm | 45 to 55 ohm | blocks |
| Return loss, worst SDD22 from 50 MHz to 1.25 GHz (return_loss, and return_loss_room of the project's own at -12 dB) | -12.5 dB | -13.0 dB | -12.1 dB | at most -11 dB, and -12 dB to leave room for the drawn stage | blocks |
| Pad-node capacitance at 1.25 GHz with 200 fF of pad and ESD (pad_cap, the project's own row) | 1.31 pF | 1.21 pF | 1.38 pF | at most 1.1 pF (not met, pending) | blocks |
| Vertical eye closure at the eye centre, short channel (vec_short, stretch) | 3.1 dB | 3.0 dB | 3.1 dB | at most 4 dB | blocks |
| rout after the transistor calibration loop, pull-up and pull-down (cal_rout) | 50.6, 49.8 ohm | 50.6, 50.6 ohm | 50.6, 49.8 ohm | 45 to 55 ohm | cal |
| rout over eight mismatch samples at tt (cal_rout_mismatch) | 48.76 to 51.50 ohm | | | 45 to 55 ohm | cal |
| cal_fail against 600 ohm (cal_out_of_range) | 1 | 1 | 1 | 1 | cal |
| Logic bench failures and cases (logic_failures, logic_cases) | 0 of 18 | | | 0, at least 8 | logic |
| cal_fail in the case that can't converge (logic_cal_fail) | 1 | | | 1 | logic |
| Unknown outputs of tx_ctrl after reset (logic_reset) | 0 | | | 0 | logic |
| Trim codes, pull-up and pull-down, replica sweep and tx_cal | 208, 216 | 357, 372 | 92, 104 | | every bench at its corner |
| Arrival of word 0's first bit at d16, d8, d4, E, pad | 3.34, 9.92, 13.21, 14.91, 15.99 ns | 3.37, 10.01, 13.29, 15.00, 16.18 ns | 3.32, 9.86, 13.15, 14.85, 15.83 ns | | lane_long |
| CPU time (cpu_seconds) | lane_long 28.2 min, blocks 20.2 min, cal 6.2 min | lane_long 27.0 min, blocks 19.0 min, cal 6.0 min | lane_long 32.2 min, blocks 24.7 min, cal 9.2 min | | each bench |
| Peak memory of one deck (peak_memory_mb) | lane_long 2.85 GB, blocks 2.23 GB, cal 0.82 GB, logic 0.10 GB | the same | the same | 24 GB in all | each bench |

That CI run took 52 minutes on eight cores, nine benches at a time: pytest 2.1 minutes, then 33 minutes for the benches, whose longest was lane_long at ff (32.2 CPU-min), then 16 minutes for the three faults side by side. It is the first CI run in which the driver decks at ff reach their operating point by source stepping (`doc/run_cost.md`, fifth round). Before that change they started from a state that was no operating point, which moved the short eye at ff from 700 to 695 mV. Every other figure at tt, ss and ff is the same as in the CI run of 75c5fce to the printed digits or within 1 in the last one. blocks at ff took 24.7 CPU-min against 27.6 in that run and 25.0 in the run of a0e720e, still over the 20 CPU-min that the plan gives it, while tt took 20.2 against 19.1 under the same load. The CI run on commit 43a76be took 71 minutes. The cuts since then are the driver bench without the long-channel pulses, the clock buffers' output nfets at L 0.18 um, which took the ff lane from 50 to about 32 CPU-min, and the ff operating points (`doc/run_cost.md`, third to fifth rounds). Every deck waits in the memory ledger with 2.5 GB kept free and each bench runs a second deck when there is room, so a bench's wall time is less than its CPU time, and peak_memory_mb is the largest single deck. The machine's available memory never fell below 3.45 GB (155 readings 20 s apart, printed by `.ci/run`), and no bench was killed. All three faults were caught: the segment map without break-before-make gave 1 logic failure, the swapped comparator inputs gave 76.1, 91.9 and 30.5 ohm at tt, ss and ff, and the seg_sel post-complement fault put the model's short eye height 116 to 136 % away from the transistors'. The short lane, the logic's OpenROAD flow and the drawn output stage are not built yet and stand in `signoff/pending`, with the pad capacitance that the segment still misses.

Energy counts every transistor block, its clock buffers and the 16 kit buffers that carry d16 into the mux tree, all on one supply. The 32:16 stage itself is RTL in the co-simulation, and the plan's 0.2 pJ/bit for it is not in the figure.

The far-end eye at tt is plotted in `doc/plots/eye_long_tt.png` (278 bits of the tt lane_long run in the CI run of a0e720e, the same netlists as 75c5fce, schematic, drawn by `python3 -m voltlaunch.eyeplot` from that run's waveform as `make eye-plot` does), the channel loss in `doc/plots/channel_loss.png`, and the SAR steps of the calibration loop at tt in `doc/plots/cal_training_tt.png`.

| Block figure | Value | Limit | Source |
|---|---|---|---|
| Segment trim, tt, ss, ff and four crossings | 1200 ohm V/I reached with at least 18 % of the code range spare, weak-half step at most 0.70 %, transistors at most 24.2 % of R, heads at 152 ohm a contact; at ss with 252 ohm a contact, 24 % spare at the strong end | step 0.75 %, share 30 % | schematic, `make seg-sweep` (`doc/seg_out_trim.md`) |
| Leg dV/dI after calibration, every corner and crossing | 48.99 to 50.56 ohm | 45 to 55 ohm | schematic, `make seg-sweep` |
| dV/dI over V/I, spread about its mean | 3.61 % pull-up, 2.05 % pull-down | 4 % | schematic, `make seg-sweep` |
| Segment pad capacitance at 1.25 GHz, tt, ss, ff and four crossings | 44.0, 39.0 and 47.1 fF at tt, ss and ff, 41.6 to 45.3 fF at the crossings (50.0, 43.4 and 55.4 fF at tt, ss and ff before the rework), not met after seven recorded attempts (`doc/failures.md`) | 33 fF (plan budget) | schematic, `make seg-cap`, `python3 -m voltlaunch.segcap --corners <crossings>` (`doc/seg_out_trim.md`) |
| FFE-off transient, tt, ss, ff and four crossings | 722 to 797 mVppd; at tt rise 62.6 ps, fall 47.0 ps, P/N skew 3.8 ps; skew 60 ps at ss and 108 ps at ss cold with the bench's slow tap lines, against the plan's 3 ps (`doc/seg_out_trim.md`) | 650 to 900 mVppd | schematic, `make drv-tran DRV_CORNER=<corner>`, `make crossed-drv` |
| Comparator offset sigma, 32 samples at tt | 1.97 mV | 2.6 mV | schematic, `make cmp-offset` |
| ffe_taps on PRBS7, each tap in even and odd slots | 0 errors at tt, ss, ff and four crossings | 0 | schematic, `make taps-r5-corners` (ss and ff before the clock-buffer change), `make crossed-taps` |
| Mux tree on PRBS7 | 0 errors of 300 at tt, ss, ff and four crossings | 0 | schematic, `make muxtree-corners` (ss and ff before the clock-buffer change), `make crossed-muxtree` |
| Calibration loop at the crossings | 52.07 ohm at ss cold, 50.71 at ff hot, 51.66 at ss with low res and cap, 49.44 at ff with high res and cap | 45 to 55 ohm | schematic, `make crossed-cal` (`doc/crossed_corners.md`) |
| Calibration mismatch, eight samples at ss and ff | worst leg 51.82 ohm at ss, 51.34 ohm at ff | 45 to 55 ohm | schematic, `make cal-mismatch` (`doc/calibration.md`) |
| Phase margin, each bench phase moved 100 ps early and late at tt | 0 errors in all 7 cases, the same pad slot (`doc/margin_scan.md`) | 0 errors | schematic, `make margin-scan`, before the segment rework |
| Channel loss at 1.25 GHz | 14.0 dB long, 4.0 dB short | 14 and 4 dB | model, `tests/test_channels.py` |

The transient runs are noiseless and each compares a few hundred bits, so they prove no low error rate. The 1e-6 figure is the model's estimate under 2 ps RMS random jitter and 2 mV RMS noise. The rows of the specification that are not met or not built yet are listed in `signoff/pending`, which CI prints.

## Setting up and running

The project needs `signoff`, the project's sign-off command, on the PATH, together with ngspice 45, Icarus Verilog and the SKY130 kit under `$PDK_ROOT`. Only a `signoff` verdict of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine of this kind, this sets everything up and runs the whole lane at typical:

```
bash .ci/run --setup-only && make lane
```

and this runs the tests and every sign-off configuration, which is what CI runs:

```
make check
```

`make check` runs `pytest`, prints `signoff/pending`, then `signoff run` on each configuration in `signoff/`, and prints each bench's CPU seconds and peak memory. The drawn stage's configuration (`signoff/out_stage.toml`, `-j 3`) starts together with the lane's (`-j 9`), and its output is printed once both have ended. Its bench takes under a CPU-minute a corner on the schematic. In CI the lane bench took 22 to 34 minutes of CPU a corner and the driver bench 15 to 28, the most at ff (`doc/run_cost.md`). Every deck waits in the memory ledger (`voltlaunch/memory.py`) until it fits with 2.5 GB kept free, and each bench runs a second deck beside its first when there is room. `.ci/run` times each phase and reads the machine's available memory every 20 s.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | leaf cells, one subcircuit a file |
| `spice/levels/` | mux tree stages, `ffe_taps`, `drv_out` and `tx_lane` |
| `layout/` | gdstk scripts of the drawn output stage and its segment, and the stage's plot (`doc/out_stage_layout.md`) |
| `benches/` | ngspice decks of the blocks, and the sizing decks with their tables in `doc/sizing/` |
| `rtl/`, `tb/` | the lane logic (`tx_ctrl` and its modules, the stored presets), its reset test and cocotb bench, and the word source and calibration wrappers that ngspice runs in d_cosim |
| `voltlaunch/` | channels, the pulse-response model and preset search, the logic and calibration runners, measurements and the corner bench script |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | design review, failures, measurements, channels, calibration, presets, crossed corners, trim and sizing tables |

## Make targets

| Target | What it runs |
|---|---|
| `lane` | the whole transistor lane on the long channel at tt through `signoff sim` |
| `margin-scan` | the lane at tt with each bench phase moved 100 ps early and late, into `doc/margin_scan.md` |
| `seg-sweep` | DC sweep of seg_out over all trim codes at tt, ss, ff and the four crossings |
| `seg-sweep-contacts` | the same sweep at ss with every poly contact at 252 ohm |
| `seg-cap` | pad capacitance of one seg_out at 1.25 GHz at the FFE-off levels, poly and devices apart |
| `wiring` | pad wiring of each leg and the poly contact heads, from the drawn stage's GDS (`doc/wiring.md`) |
| `blocks`, `blocks-corners` | the driver bench through `signoff sim` at tt, or at every corner |
| `stage`, `stage-bodies` | the output stage's AC bench through `signoff sim` on the schematic at `STAGE_CORNER`, or outside it with the res_generic_po bodies added |
| `pulses` | the per-tap pulse benches of one corner and channel |
| `presets`, `presets-again` | the pulses at tt, ss and ff and the stored preset pair, or the choice again from the last pulses |
| `cal`, `cal-codes`, `cal-trace`, `cal-mismatch`, `cmp-offset` | the calibration loop at tt, the replica sweep codes, the training trace plot, eight mismatch samples at ss and ff, the comparator offset |
| `logic`, `logic-synth`, `rtables` | the logic bench, the Yosys synthesis check of tx_ctrl, the R(code) tables of the logic bench |
| `crossed-corners` | each block's shortest bench at the four crossings, into `doc/crossed_corners.md` |
| `drv-tran` | drv_out with FFE off into 50 ohm loads at tt, or at `DRV_CORNER` with that corner's codes |
| `taps-r5`, `taps-r5-corners` | ffe_taps on PRBS7, every tap checked in even and odd slots |
| `muxtree`, `muxtree-corners` | the mux tree from d16 to E and O on PRBS7 |
| `sizing` | gm/ID and delay tables at tt, ss and ff |
| `channels`, `channel-plot` | the channel subcircuits and Touchstone files, and the loss plot |
| `rtl` | the Icarus build of the word source (tx_prbs into the 32:16 stage) that ngspice runs in d_cosim |
| `eye-plot` | the far-end eye of the last tt lane run, into `doc/plots` |
| `margin-scan-table` | the margin table again from the waveforms of the last scan |
| `layout`, `layout-plot` | the GDS of out_stage in `build/layout/`, and its plot into `doc/plots` |
