# voltlaunch

voltlaunch is a 2.5 GBd NRZ transmitter lane for a Fibre Channel host bus adapter, in the style of a 32GFC host port, on SKY130 at 1.8 V. A 32-bit word at 78.125 MHz is serialised by an RTL 32:16 stage and a static-CMOS 2:1 mux tree, retimed into a three-tap FFE, and driven out by a source-series-terminated driver of 24 equal segments per leg. Each segment follows the pre-cursor, main or post-cursor stream with either sign, so the same segments set the FFE weights and the swing, and the leg always presents 24 segments in parallel to its pad.

```
 word[31:0] 78.125M        d16 156.25M       d8 312.5M      d4 625M      E,O 1.25G
 --> tx_ser32 (RTL) --> mux16to8 --> mux8to4 --> mux4to2 --> ffe_taps
                        (8 ser2)     (4 ser2)    (2 ser2)      | pre, main, post
                                                               | true and complement, 2.5 Gb/s
        seg_sel x24 -> predrv x24 -> out_stage, seg_out x24 (leg P) --> pad_p --+
        seg_sel x24 -> predrv x24 -> out_stage, seg_out x24 (leg N) --> pad_n --+-- channel --> 100 ohm
 clkbuf per clock domain, fed by bench phases with real edges
```

The channels are the project's own models (coupled RLGC ladders, see `doc/channels.md`). No compliance with any standard is claimed.

## Results

What the IP holds today:

| | |
|---|---|
| Drawn and extracted in every bench | `out_stage`: both legs' 48 gated segments, their series resistors, the pad trunks and straps (DRC, LVS, the project's extracted netlist) |
| Transistor schematics | clock buffers, the mux tree (`ser2` at 16:8, 8:4 and 4:2), `ffe_taps`, the 48 selectors and predrivers with the six tap lines as RC ladders of the drawn stage's length, `cal_front` (two replica segments, `vref_div`, `cmp_sa`, `rep_wire`) |
| Logic | `tx_ctrl` (registers, bring-up sequencer, calibration FSM, pattern generator, segment map, 32:16 stage) in SystemVerilog, routed by the stock OpenROAD flow on sky130hd |
| Modes | PRBS7, PRBS9, 1010, eight ones and eight zeros, and user words; the stored short and long FFE presets and FFE off; impedance calibration with its out-of-range flag |
| Not built yet | `drv_array` (the selectors, predrivers and tap lines drawn), transmitter training, electrical idle, polarity, PRBS15 and PRBS31 |
| Corners | tt, ss and ff in sign-off; the four crossings of process, supply, temperature and res/cap by `make crossed-corners` |
| Rows | the lane's configuration meets 35 of its 36 rows at every corner it names, and the drawn stage's configuration 5 of 6; the one row missed in each is the pad node's budget (`pad_cap`, `pad_cap_drawn`), 1.12 to 1.17 pF against 1.1 pF, which carries `out_of_reach` after five drawings |

Every figure below names the run that made it. The output stage (`out_stage`, both legs' 48 gated segments and their pad wiring) is drawn (`layout/`, `doc/out_stage_layout.md`), and every bench that holds it simulates the project's netlist of its extraction (`make layout`: Magic's capacitance-only netlist with the fingers folded into m= instances, the res_generic_po heads in r and their bodies at cap high). Every other block is simulated from its schematic, the hand-written transistor netlist with estimated wire loads and junction areas. The six tap lines from the final muxes to the selectors are RC ladders with one tap a segment column in the drawn stage's order, each leg's twelve columns of a row fed at their middle through equal branches (`voltlaunch/drvgen.py`). Model figures are marked as such.

Each corner bench gets its trim codes and selects the way the chip does. It sweeps the calibration replica at its corner, runs the calibration RTL (`tx_cal`) in Icarus against that sweep, reads the stored preset from `tx_regs` and `tx_segmap` in Icarus, and simulates its own per-tap pulses at those codes for the model: `blocks` and `lane_short` the short channel's, `lane_long` the long channel's. The stored presets come from `make presets` (`doc/presets.md`): long pre 0, main 16, post -8 and short pre 0, main 17, post -7, one pair for every corner.

The figures come from `signoff run -j 14 signoff/lane.toml` and `signoff run -j 3 signoff/out_stage.toml` in the run of `.ci/run` on a clean clone of commit 948607a with an empty HOME and CI=true: the fifth drawing of the segment, the tap-line ladders with the final muxes' line driver doubled for their load, and every deck on shared model cards (`voltlaunch/fetcards.py`). `.ci/run` exited 0, and both configurations ended SIGNOFF OPEN, which means that everything that failed is on the pending list. Here that is the pad-node capacitance alone (`pad_cap` and `pad_cap_drawn`), which is not met and is recorded as out of reach, so neither configuration is signed off with SIGNOFF PASS. The lane's configuration judged 36 rows, each at the corners it names, and met all but `pad_cap`. Figures marked (x) hold the extracted output stage. The step ceiling of every transient deck is 15 ps (R32, `doc/run_cost.md`). At ff the decks whose operating point takes source stepping run with device bypass off (`doc/failures.md`).

`signoff run --release` was run once on each configuration after that CI run, in the same clone of 948607a. Both exited 0, and their last lines were:

```
SIGNOFF OPEN out_stage (not signed off): 5 passed; open: spec; not applicable: lef, rebuilt, goals
SIGNOFF OPEN lane (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

The one row open in each is the pad node's budget, which carries `out_of_reach` with its five recorded drawings, so the release bars hold, but neither configuration reaches SIGNOFF PASS and the lane is not signed off. Every other row of both configurations is met at tt, ss and ff, and every fault is caught.

`lane_long` and `lane_short` compare 268 to 269 far-end bits after the pipeline has filled and fold 279 to 285 bits into the eye. `blocks` compares 270 bits of the short channel and folds 254 of them into the eye.

| Row | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| Far-end bit errors, long channel (prbs_errors) (x) | 0 of 269 | 0 of 268 | 0 of 269 | 0 | lane_long |
| Far-end eye width, long channel (eye_width_long) (x) | 0.85 UI | 0.84 UI | 0.84 UI | at least 0.46 UI | lane_long |
| Far-end eye height, long channel (x) | 350 mV | 312 mV | 363 mV |  | lane_long |
| Common-mode noise at the pads, long channel (cm_noise_long) (x) | 3.9 mV | 4.2 mV | 6.1 mV | at most 17.5 mV | lane_long |
| P/N skew at the near-end pads, largest of 141 transitions (pn_skew_ps) (x) | +4.9 ps | +8.5 ps | +4.7 ps | 3 ps at ss after extraction (plan), not met, pending | lane_long |
| Latency, word-clock edge to the pad (latency) (x) | 40.2 UI | 40.8 UI | 39.8 UI | at most 48 UI | lane_long |
| Energy per bit, every block and clock buffer (energy) (x) | 22.8 pJ | 21.3 pJ | 24.1 pJ | at most 35 pJ at tt | lane_long |
| Model against transistors, long eye height and width (model_eh_long, model_ew_long) (x) | 3.2 %, 3.3 % | 2.2 %, 4.3 % | 5.9 %, 4.8 % | at most 20 % | lane_long, model |
| Long eye height at 1e-6, 2 ps RMS jitter and 2 mV RMS noise (eh_long_1e6, stretch) (x) | 322 mV | 289 mV | 341 mV | at least 50 mV | lane_long, model estimate |
| Long eye width at 1e-6, 2 ps RMS jitter and 2 mV RMS noise (ew_long_1e6, test 6.1.4) (x) | 0.805 UI | 0.809 UI | 0.804 UI | at least 0.46 UI | lane_long, model estimate |
| Far-end bit errors, short channel, whole lane (prbs_errors_short, prbs_bits_short) (x) | 0 of 269 | 0 of 268 | 0 of 269 | 0, at least 254 bits | lane_short |
| Far-end eye, short channel, whole lane (x) | 664 mV, 0.93 UI | 632 mV, 0.90 UI | 695 mV, 0.92 UI |  | lane_short |
| Common-mode noise at the pads, short channel (cm_noise_short) (x) | 3.5 mV | 4.1 mV | 6.0 mV | at most 17.5 mV | lane_short |
| P/N skew at the near-end pads, short channel (x) | +5.2 ps | -6.1 ps | +5.7 ps |  | lane_short |
| Model against transistors, short channel, whole lane (x) | 0.4 %, 0.1 % | 3.8 %, 0.6 % | 2.9 %, 1.9 % |  | lane_short, model |
| Short-channel eye height, short preset (eye_height_short) (x) | 663 mV | 631 mV | 696 mV | at least 250 mV | blocks |
| Model against transistors, short eye height and width (model_eh_short, model_ew_short) (x) | 0.5 %, 0.1 % | 3.6 %, 0.4 % | 2.8 %, 1.9 % | at most 20 % | blocks, model |
| Launched swing, FFE off (swing) (x) | 760 mVppd | 724 mVppd | 797 mVppd | 650 to 900 mVppd | blocks |
| Shortest 20-80 % transition at the pads, 0101 and eight ones and eight zeros, FFE off (transition_time, test 6.1.3) (x) | 71.1 ps | 95.2 ps | 55.5 ps | at least 10 ps | blocks |
| Output resistance per leg, dV/dI at the pad levels, worst (rout) (x) | 49.1 ohm | 49.0 ohm | 49.1 ohm | 45 to 55 ohm | blocks |
| Return loss, worst SDD22 from 50 MHz to 1.25 GHz (return_loss, and return_loss_room of the project's own at -12 dB) (x) | -13.54 dB | -13.41 dB | -13.21 dB | at most -11 dB | blocks |
| Common-mode return loss, worst SCC22 from 250 MHz to 1.25 GHz (scc22, test 6.2.2) (x) | -13.55 dB | -13.41 dB | -13.21 dB | at most -2 dB | blocks |
| SCD22 and SDC22 above -25 + 20 f / 28.05 GHz dB, worst from 50 MHz to 1.25 GHz (scd22, sdc22, tests 6.2.3 and 6.2.4) (x) | -33.1 dB | -36.6 dB | -32.0 dB | at most 0 dB | blocks |
| Pad-node capacitance at 1.25 GHz with 200 fF of pad and ESD (pad_cap, the project's own row) (x) | 1.121 pF | 1.140 pF | 1.166 pF | at most 1.1 pF, not met, out of reach after five drawings | blocks |
| Vertical eye closure at the eye centre, short channel (vec_short, stretch) (x) | 3.1 dB | 3.0 dB | 3.2 dB | at most 4 dB | blocks |
| Arrival spread at the selector outputs within a leg, and leg P's mean arrival less leg N's, worst tap line and edge (x) | 3.3 ps, +3.1 ps | 4.4 ps, -6.9 ps | 2.6 ps, -4.9 ps |  | blocks |
| rout after the transistor calibration loop, pull-up and pull-down (cal_rout) | 50.9, 50.5 ohm | 50.7, 50.8 ohm | 50.9, 50.3 ohm | 45 to 55 ohm | cal |
| cal_fail against 600 ohm (cal_out_of_range) | 1 | 1 | 1 | 1 | cal |
| rout over eight mismatch samples at tt (cal_rout_mismatch) | 48.81 to 50.93 ohm | | | 45 to 55 ohm | cal |
| Trim codes, pull-up and pull-down, replica sweep and tx_cal | 240, 227 | 401, 417 | 86, 69 |  | every bench at its corner |
| Logic bench failures and cases (logic_failures, logic_cases) | 0 of 23 | | | 0, at least 8 | logic |
| cal_fail in the case that can't converge (logic_cal_fail) | 1 | | | 1 | logic |
| Unknown outputs of tx_ctrl after reset (logic_reset) | 0 | | | 0 | logic |
| Worst setup and hold slack of the routed logic, slow and fast corners with 5 % derate (flow_setup_slack, flow_hold_slack) | +0.063 ns, +0.102 ns | | | at least 0 | flow |
| Routing violations (flow_violations) | 0 | | | 0 | flow |

Each lane bench's skew row is the largest of 141 near-end transitions, and its sign tells which pad crossed first. The benches also print `pn_edge_offset_ps`, half the difference of the mean skew where P rises and where it falls (how much later the rising edges cross mid-swing than the falling ones), and `pn_leg_offset_ps`, half their sum (how much later leg P crosses than leg N). On `lane_long` the edge offsets are +3.6, +5.3 and -2.1 ps at tt, ss and ff and the leg offsets below 0.03 ps, so the skew now comes from the edges and the bit pattern. With the lumped tap lines and the narrower line driver (CI run of 7cefaa5) the skew was +5.4, -4.1 and +2.0 ps. The plan's 3 ps at ss is a project item (pn_skew_ss) and stays in `signoff/pending` (three attempts in `doc/failures.md`).

The tap-line ladders load each final mux with about 476 fF of wire and 48 selectors, against 54 fF of wire before. The line driver was doubled for that load (`spice/tap_mux.spice`), because at ss its edge at the farthest selector had slowed from 115 to 179 ps and leg P's arrivals had moved up to 29 ps off leg N's (`doc/failures.md`). The lane's energy went from 19.7 to 22.8 pJ/bit at tt with it, still within 35. In the same run the far-end crossings show an even/odd UI difference of -40.8 ps at ss on the long channel and -36.0 ps on the short one (+3.3 and -0.6 ps at tt), which the 1.25 GHz clock's duty cycle shows up as (`doc/jitter.md`). It is 0.10 UI against the plan's 0.03 UI and was there before the ladders too (-36.3 ps in `lane_long` at ss on 25f3fc0). The driver bench's pulses put it in the final muxes, whose clock-high slot is about 35 ps short at ss (`doc/failures.md`). It stands in `signoff/pending`, and the eye width at ss is 0.84 UI with it.

The drawn stage alone (`signoff/out_stage.toml`) passes the sign-off's DRC (the kit's KLayout deck and Magic's full rules), LVS and pex, with an area of 190,560 um^2, and its layout fault is caught. Its netlist holds 3,360 transistor instances, folded from the 6,960 of Magic's netlist on this machine.

The sign-off's DRC does not hold the kit's licon.15 (npc 0.1 um round every contact on poly). A layout test stands in for it in CI, and the kit's full KLayout deck, run outside CI, reports no licon.15 on the stage (`doc/out_stage_layout.md`).

| Row of signoff/out_stage.toml | tt | ss | ff | Limit |
|---|---|---|---|---|
| SDD22 of the stage alone with pad and ESD (return_loss_drawn, and return_loss_drawn_room at -12 dB) (x) | -13.55 dB | -13.41 dB | -13.21 dB | at most -11 dB |
| Pad-node capacitance (pad_cap_drawn) (x) | 1.120 pF | 1.139 pF | 1.166 pF | at most 1.1 pF, not met, out of reach after five drawings |
| Pad wiring of the worse leg, from the drawn shapes (wiring_ohm) | 0.247 ohm | | | at most 0.5 ohm |
| Distance of a leg's wiring from rep_wire (wiring_rep_diff_ohm) | 0.0001 ohm | | | at most 0.1 ohm |

The gated segment keeps its trim off the pad path: each coarse finger has one switch at the rail whose gate its enable holds off, so a disabled finger shows the pad only an off drain, and the fine trim sits behind the fixed finger's switch. That leaves seven pad-side nets a side instead of about a dozen, and one segment reads 19.7 to 22.6 fF on the schematic at tt, ss, ff and the four crossings, against 39.0 to 47.1 fF for the switched-finger segment before it (`make seg-cap`, `doc/seg_out_trim.md`, where four directions are compared). The fifth drawing puts the coarse units of bits 5 to 7 at their own finger ends, narrows the PAD stack to 2 um and the trunk to 5 um, and the replica's wiring copy follows the leg from 0.156 to 0.247 ohm. Drawn, each segment adds 23.6 fF of wiring on its pad-side nets (26.2 fF on the fourth drawing), so the pad node reads 1.12 to 1.17 pF against the 1.1 pF row, 0.8 to 2.8 fF a segment over. What is left on those nets is mostly the res_high_po heads and the switches' own contacts, and the trunk's capacitance is mostly the fringe of its 458 um length, which the segment's width sets. A further drawing read 1.096, 1.110 and 1.135 pF on the stage alone but left the driver bench's pulse deck at ff without an operating point, so it was taken back (`doc/failures.md`). The row is therefore recorded as out of reach with its five drawings, and the return loss meets -11 dB and the project's -12 dB at every corner with 1.21 dB or more to spare on -12 dB.

`make check` took 43 min 5 s in that run on eight cores. `make layout` and pytest came first (788 tests passed in 1.0 minute). The lane's configuration ran for 41.7 minutes, 30.8 for its benches and 10.9 for its three faults, and each fault was caught: the segment map without break-before-make, the calibration comparator's inputs swapped and the seg_sel post-complement fault. The drawn stage's configuration ran beside it for 3.0 minutes. CPU a bench: lane_long 19.6, 19.1 and 22.0 CPU-min at tt, ss and ff, lane_short 17.2, 17.4 and 19.2, blocks 14.1, 13.7 and 18.6, cal 1.8, 1.8 and 3.3 (2.5 to 4.7 for each of its eight mismatch samples at tt, which stay on the kit's own subcircuits), stage_ac 0.5, 0.4 and 0.7, flow 11.9 and logic 0.2. Every lane bench is within the plan's 25 CPU-min a corner and `blocks` within its 20. The largest decks held 0.25 GB (a lane deck), 0.23 GB (driver), 0.30 GB (stage AC), 0.20 GB (cal, 1.60 GB for a mismatch sample) and 0.79 GB (flow). The machine's available memory never fell below 13.98 GB (130 readings 20 s apart, printed by `.ci/run`), and no bench was killed for memory. The CI run of 7cefaa5, with the lumped tap lines and the fourth drawing, had taken 39 min 24 s with lane benches of 15.5 to 20.0 CPU-min. The CI runs of e60fd98 and 21e878f, on the same circuits, printed the same row figures, but their benches went over those CPU targets, at ff in the first and at every corner in the second, whose `make check` took 73 min 6 s (`doc/run_cost.md`, pending as `ci_cpu`).

Energy counts every transistor block, its clock buffers, the tap-line ladders and the 16 kit buffers that carry d16 into the mux tree, all on one supply. The 32:16 stage itself is RTL in the co-simulation, and the plan's 0.2 pJ/bit for it is not in the figure.

The far-end eyes at ss are plotted in `doc/plots/eye_long_ss.png` and `doc/plots/eye_short_ss.png`, from the waveforms of `lane_long` and `lane_short` at ss in the CI run of 948607a (`make eye-plot-ss eye-plot-short-ss` with EYE_RUN_DIR on that run's folder). The model's bathtub of the long preset at ss is in `doc/plots/bathtub_long_ss.png`, from the long-channel pulses of `lane_long` at ss in the same run. The far-end eye at tt of an earlier run is in `doc/plots/eye_long_tt.png` (278 bits of the tt lane_long run in the CI run of a0e720e, the switched-finger segment, schematic), the channel loss in `doc/plots/channel_loss.png`, the SAR steps of the calibration loop at tt in `doc/plots/cal_training_tt.png`, and the drawn stage in `doc/plots/out_stage_layout.png`. The datasheet gives each plot's run.

| Block figure | Value | Limit | Source |
|---|---|---|---|
| Segment trim, tt, ss, ff and four crossings | 1200 ohm V/I reached with at least 13 % of the code range spare (ff pull-down), weak-half step at most 0.53 %, step at a calibrated code at most 0.37 %, transistors at most 20.9 % of R, no wrong-way step in either search stage, heads at 152 ohm a contact; at ss with 252 ohm a contact, 21 % spare at the strong end | step 0.75 %, share 30 % | gated segment, schematic, `make seg-sweep` and `make seg-sweep-contacts` (`doc/seg_out_trim.md`) |
| Leg dV/dI after calibration, every corner and crossing | 49.04 to 50.77 ohm | 45 to 55 ohm | gated segment, schematic, `make seg-sweep` |
| dV/dI over V/I, spread about its mean | 3.52 % pull-up, 2.69 % pull-down | 4 % | gated segment, schematic, `make seg-sweep` |
| Segment pad capacitance at 1.25 GHz, tt, ss, ff and four crossings | 20.8, 22.6 and 19.9 fF at tt, ss and ff, 19.7 to 22.3 fF at the crossings (44.0, 39.0 and 47.1 fF for the switched-finger segment); drawn, 23.6 fF of pad-side wiring more on the fifth drawing (26.2 fF on the fourth) | 33 fF on the schematic, 32 fF as drawn (plan budgets) | gated segment, schematic, `make seg-cap` (`doc/seg_out_trim.md`); wiring from the drawn shapes (`doc/out_stage_layout.md`) |
| FFE-off transient, tt, ss, ff and four crossings | 759.6, 721.9 and 797.2 mVppd at tt, ss and ff on the tap-line ladders, the same as with the lumped lines; every crossing passes. The bench drives the tap lines from its own clock-buffer sources with fixed offsets, which are too weak for the ladders, so its P/N skew (82.9, 1.5 and 107.8 ps at tt, ss and ff) measures those sources (R24), and the 3 ps of the plan is read at the lane's pads | 650 to 900 mVppd | gated segment, schematic, `make drv-tran DRV_CORNER=<corner>` on 63291f1 and at ss on 9af17f7, `make crossed-drv` on 9fd3a8e (`doc/crossed_corners.md`) |
| Final muxes with their tap lines, selectors and predrivers, and output stage, each on a supply of its own, long preset on PRBS7 | 6.01, 5.87 and 10.00 pJ/bit at tt over 254 bits with the tap-line ladders (`doc/energy.md`); 5.71 and 10.23 for the selectors and the stage with the lumped lines (598d50b); ss and ff not run on the ladders | 3.3, 3 and 9.6 pJ/bit at tt (plan budgets), not met, pending | tap lines schematic, the output stage extracted from build/layout while the segment was being redrawn, `python3 -m voltlaunch.selenergy --corner tt` (the command of `make sel-energy`) at 9af17f7 |
| Far-end crossing jitter, PRBS7, no random jitter simulated | DDJ 74.4, 75.2 and 78.1 ps at tt, ss and ff on the long channel and 27.6, 39.1 and 32.6 ps on the short one; DCD +3.4 to +3.7 ps long, within 0.2 ps short; even less odd UI +3.3, -40.8 and +17.6 ps long and -0.6, -36.0 and +11.4 ps short, 260 to 261 bits each (`doc/jitter.md`) | even/odd 0.03 UI, 12 ps (plan), not met at ss and ff, pending | extracted out_stage, other blocks schematic, `make jitter-table` on the lane runs of the CI run of 948607a |
| Comparator offset sigma, 32 samples at tt | 1.97 mV | 2.6 mV | schematic, `make cmp-offset` |
| ffe_taps on PRBS7, each tap in even and odd slots | 0 errors at tt, ss, ff and four crossings | 0 | schematic, `make taps-r5-ss taps-r5-ff` on the cells of 4806962 (137 and 138 bits a line, every tap in even and odd slots, true and complement), `make crossed-taps` |
| Mux tree on PRBS7 | 0 errors of 300 at tt, ss, ff and four crossings | 0 | schematic, `make muxtree-ss muxtree-ff` on the cells of 4806962, `make crossed-muxtree` |
| Calibration loop at the crossings | 51.61 ohm at ss cold, 51.13 at ff hot, 51.94 at ss with low res and cap, 49.53 at ff with high res and cap (the leg farthest from 50 ohm) | 45 to 55 ohm | gated segment, schematic, `make crossed-cal` (`doc/crossed_corners.md`) |
| Calibration mismatch, eight samples | legs of 48.79 to 50.91 ohm at tt on the gated segment (CI run of e97c680) and 48.79 to 51.06 ohm at ff (`signoff sim signoff/lane.toml cal --corner ff` at c2137ab); worst leg 51.82 ohm at ss and 51.34 ohm at ff on the switched-finger segment | 45 to 55 ohm | schematic, bench `cal` and `make cal-mismatch` (`doc/calibration.md`) |
| Phase margin, each bench phase moved 100 ps early and late at tt | 0 errors in all 7 cases, the same pad slot (`doc/margin_scan_tt.md`) | 0 errors | schematic, `make margin-scan`, before the segment rework |
| Phase margin, each bench phase moved 100 ps early and late at ss | 0 errors in all 7 cases, 268 to 269 bits compared; latency 40.57 UI, moving by the 0.25 UI of the word-clock shift in the CK156 cases, so the same pad slot; eye width 0.830 to 0.831 UI (`doc/margin_scan_ss.md`) | 0 errors | gated stage extracted, other blocks schematic, `make margin-scan MARGIN_CORNER=ss MARGIN_WORKERS=4` at db0b391 (the circuits of the CI run of 7cefaa5, lumped tap lines and the fourth drawing) |
| Phase margin, each bench phase moved 100 ps early and late at ff | 0 errors in all 7 cases, 269 to 270 bits compared; latency 39.61 UI, moving by the 0.25 UI of the word-clock shift in the CK156 cases, so the same pad slot; eye width 0.840 to 0.844 UI (`doc/margin_scan_ff.md`) | 0 errors | gated segment's stage extracted, other blocks schematic, `make margin-scan MARGIN_CORNER=ff MARGIN_WORKERS=4` at dfe7a29, whose tree differed only in doc/presets.md, as regenerated by `make presets` (the circuits of the CI run of 7cefaa5, lumped tap lines and the fourth drawing) |
| Common-mode noise with 5 ps of extra delay in leg N at tt | 7.92 mV at the channel input against 4.10 mV without it, 6.81 mV added against the 10.8 mV budgeted (`doc/cm_skew.md`); 9.76 against 7.11 mV with the earlier predriver (69fbbee), 11.77 against 10.38 mV on the switched-finger stage (536f734) | 17.5 mV | gated stage extracted, other blocks schematic, `make cm-skew-run` at 7e93f39 (the circuits of the CI run of 7cefaa5, lumped tap lines and the fourth drawing) |
| Channel loss at 1.25 GHz | 14.0 dB long, 4.0 dB short | 14 and 4 dB | model, `tests/test_channels.py` |

The transient runs are noiseless and each compares a few hundred bits, so they prove no low error rate. The 1e-6 figure is the model's estimate under 2 ps RMS random jitter and 2 mV RMS noise. The rows of the specification that are not met or not built yet are listed in `signoff/pending`, which CI prints.

## Setting up and running

The project needs `signoff`, the project's sign-off command, on the PATH, together with ngspice 45, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` and the SKY130 kit under `$PDK_ROOT`. Only a `signoff` verdict of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine of this kind, this sets everything up and runs the whole lane at typical:

```
bash .ci/run --setup-only && make lane
```

`make lane` builds the drawn stage and its netlist, the RTL image and the channels before the lane runs. On a fresh clone of f8d8bdb (the circuits of the CI run of 948607a), run with `env -i`, an empty HOME and the machine's PATH, PDK_ROOT, PDK, FLOW_HOME and PYTHON_EXE, the two commands exited 0 after 25 min 22 s on a machine shared with a sign-off run, and `lane_long` met all 12 of its rows at tt with the figures of that CI run given under Results (1191 CPU s, 0.25 GB).

and this runs the tests and every sign-off configuration, which is what CI runs:

```
make check
```

`make check` builds the drawn stage and its netlist (`make layout`), runs `pytest`, prints `signoff/pending`, then `signoff run` on each configuration in `signoff/`, and prints each bench's CPU seconds and peak memory. The drawn stage's configuration (`signoff/out_stage.toml`, `-j 3`) starts together with the lane's (`-j 14`), and its output is printed once both have ended. Its AC bench takes under a CPU-minute a corner on the extracted stage. In the CI run of 948607a each lane bench took 17.2 to 22.0 CPU-min a corner and the driver bench 13.7 to 18.6, the most at ff, and `make check` took 43 min 5 s (`doc/run_cost.md`). Before a deck runs, its kit transistors are put on model cards shared by type, width and finger count (`voltlaunch/fetcards.py`), which gives the same answer at about 0.25 GB a deck in place of 4.2. Every deck waits in the memory ledger (`voltlaunch/memory.py`) until it fits with 2.5 GB kept free and fewer decks run than the machine has cores, the calibration and drawn-stage decks ahead of the lane decks, and each bench runs a second deck beside its first when there is room. `.ci/run` times each phase and reads the machine's available memory every 20 s.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | leaf cells, one subcircuit a file |
| `spice/levels/` | mux tree stages, `ffe_taps`, `drv_out`, `tx_lane` and the calibration front end `cal_front` |
| `layout/` | gdstk scripts of the drawn output stage and its segment, and the stage's plot (`doc/out_stage_layout.md`) |
| `benches/` | ngspice decks of the blocks, and the sizing decks with their tables in `doc/sizing/` |
| `flow/` | the OpenROAD flow configuration of `tx_ctrl`, its constraints and its step scripts (`doc/flow.md`) |
| `rtl/`, `tb/` | the lane logic (`tx_ctrl` and its modules, the stored presets), its reset test and cocotb bench, and the word source and calibration wrappers that ngspice runs in d_cosim |
| `voltlaunch/` | channels, the pulse-response model and preset search, the logic and calibration runners, measurements and the corner bench script |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the lane's datasheet (`doc/datasheet.md`), design review, failures, measurements, channels, calibration, presets, crossed corners, energy, trim and sizing tables |

## Make targets

| Target | What it runs |
|---|---|
| `lane` | the whole transistor lane on the long channel at tt through `signoff sim`, after `layout`, `rtl` and `channels` |
| `margin-scan`, `margin-scan-table` | the lane at `MARGIN_CORNER` (tt unless given) on the extracted output stage with each bench phase moved 100 ps early and late, into `doc/margin_scan_<corner>.md`, or the table again from the last scan's waveforms |
| `cm-skew-run`, `cm-skew-table` | the lane at tt with a 5 ps line in leg N between the pad and the channel, beside a run without it, and the common-mode noise and P/N skew at the channel's input (`doc/cm_skew.md`) |
| `seg-sweep` | DC sweep of seg_out over all trim codes at tt, ss, ff and the four crossings |
| `seg-sweep-contacts` | the same sweep at ss with every poly contact at 252 ohm |
| `seg-cap` | pad capacitance of one seg_out at 1.25 GHz at the FFE-off levels, poly and devices apart |
| `wiring` | pad wiring of each leg and the poly contact heads, from the drawn stage's GDS (`doc/wiring.md`) |
| `blocks`, `blocks-corners` | the driver bench through `signoff sim` at tt, or at every corner |
| `stage`, `stage-bodies` | the output stage's AC bench through `signoff sim` on the schematic at `STAGE_CORNER`, or outside it with the res_generic_po bodies added |
| `pulses` | the per-tap pulse benches at `PULSE_CORNER` (tt) for each channel in `PULSE_CHANNELS` (short and long) |
| `presets`, `presets-again` | the pulses at tt, ss and ff and the stored preset pair, or the choice again from the last pulses |
| `bathtub` | the model's bathtub of the stored long preset at ss into `doc/plots/bathtub_long_ss.png`, from the long-channel pulses at ss (`BATHTUB_PULSES`, those of `make pulses` unless given), which it simulates first when they are missing |
| `cal`, `cal-codes`, `cal-trace`, `cal-mismatch`, `cmp-offset` | the calibration loop at tt, the replica sweep codes, the training trace plot, eight mismatch samples at ss and ff, the comparator offset |
| `logic`, `logic-synth`, `rtables` | the logic bench, the Yosys synthesis check of tx_ctrl, the R(code) tables of the logic bench |
| `flow` | `tx_ctrl` through the stock OpenROAD flow on sky130hd in `build/flow`, with the flow bench's slack and violation figures |
| `crossed-corners` | each block's shortest bench at the four crossings, into `doc/crossed_corners.md` |
| `drv-tran` | drv_out with FFE off into 50 ohm loads at tt, or at `DRV_CORNER` with that corner's codes |
| `sel-energy` | energy per bit of the 48 selectors and 48 predrivers and of the output stage, each on its own supply, PRBS7 with the stored long preset at tt, or at `SEL_ENERGY_CORNER` (`doc/energy.md`) |
| `taps-r5`, `taps-r5-corners` | ffe_taps on PRBS7, every tap checked in even and odd slots |
| `muxtree`, `muxtree-corners` | the mux tree from d16 to E and O on PRBS7 |
| `sizing` | gm/ID and delay tables at tt, ss and ff |
| `channels`, `channel-plot` | the channel subcircuits and Touchstone files, and the loss plot |
| `rtl` | the Icarus build of the word source (tx_prbs into the 32:16 stage) that ngspice runs in d_cosim |
| `eye-plot`, `eye-plot-ss`, `eye-plot-short-ss` | the far-end eye of the last tt lane run, or of the ss runs of `lane_long` and `lane_short` in a sign-off run's folder (`EYE_RUN_DIR`, the last `make check` unless given), into `doc/plots` |
| `jitter-table` | data-dependent jitter, duty-cycle distortion and the even/odd UI difference of the far-end crossings of `lane_long` and `lane_short` at every corner of a sign-off run's folder (`EYE_RUN_DIR`), into `doc/jitter.md` |
| `layout`, `layout-plot` | the GDS of out_stage in `build/layout/`, and its plot into `doc/plots` |
