Design review
=============

The plan of the lane was reviewed before design work by reviewers who had only the
requirements and the plan. Each fault they could show is listed below with the case that
fails, how bad it is, the fix now in the design, and the test or run that covers it. A
second reading of the plan added R12 and R13, a review of the changed plan after the
first lane added R14 to R18, a review before the output stage is drawn added R19 to R25,
a review after the drawn stage came back in the lane added R26 to R32, and a review before
the release and the second drawn block added R33 to R42. Where the covering part is not
built yet, the row says so and names the step that builds it, and where its run is still to
come, the row says run pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 25 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A five-bit trim sized for -20 % to +25 % ends near 1330 ohm at ss and 105 C (Rout
       55 ohm), so calibration fails at a corner that is in range, and its step at ff is
       3.5 to 6 % of R.
     - stops rout, cal_rout
     - Seven binary trim fingers beside a fixed finger, range taken from the kit's spread
       with temperature, step at most 1.5 % at the weak end.
     - ``make seg-sweep`` (DC sweep of seg_out at tt, ss, ff and the four crossings, R at both
       end codes and the largest step), recorded in ``doc/seg_out_trim.md``. ``cal`` at ss and
       ff against 1200 ohm ends with cal_fail low (``signoff run signoff/lane.toml``).
   * - R2
     - One step, comparator offset and replica mismatch on the pull-up are inherited again
       by the chained pull-down, and 1 ohm of pad wiring is never seen by the replica, so a
       bad mismatch sample reaches 55.6 ohm.
     - stops cal_rout_mismatch
     - Step at most 1.5 %, error stack budgeted at 4 % and 8 %, one segment's wiring in the
       replica path, pad wiring below 0.5 ohm.
     - ``cal`` with eight mismatch samples at tt (row cal_rout_mismatch).
   * - R3
     - Pulse responses taken before the trim codes exist are 11 to 16 % low at ss, which
       uses up most of the model's 20 % agreement.
     - costs model margin
     - Each corner bench runs sweep, codes, pulses, presets, then the driver and lane runs,
       in that order.
     - ``blocks`` and ``lane_long`` sweep the replica, run the calibration RTL on it and
       simulate their pulses at those codes before anything else, and ``blocks`` prints the
       main-cursor peak. Rows model_eh_short, model_ew_short, model_eh_long, model_ew_long.
   * - R4
     - With one bit high among lows as the pulse, EH = 2 (h0 - sum of the other cursors)
       doubles the launched swing.
     - stops model rows
     - The pulse is half of (one bit high minus all low), the response to a symbol of +-1.
     - ``tests/test_model.py``: an ideal channel with FFE off, whose eye height equals the
       launched swing, beside the pulses with known worst-case eyes.
   * - R5
     - Rising-edge delay flops put s[n] on the post tap in odd slots, and a pre tap built as
       (E, O) comes out of order.
     - stops eye_width_long, prbs_errors
     - The retimed table: pre (R(O), E), main (R(E), O'), post (R(O'), E').
     - ``make taps-r5-corners``: ffe_taps on PRBS7 at tt, ss and ff, each tap checked against
       its shifted stream in even and odd slots, true and complement, 0 errors at every
       corner on the present cells (137 and 138 bits a line at ss and ff).
   * - R6
     - When the 32:16 and 16:8 stages share one 156.25 MHz edge, the capture takes the new,
       old or mixed half-word depending on the corner.
     - stops prbs_errors, latency
     - The 32:16 stage launches on the falling edge, and every boundary keeps launch and
       capture a quarter of the slower period apart, from one phase table
       (``voltlaunch/phases.py``).
     - ``make margin-scan``: the lane at tt with each bench phase moved by +-100 ps, recorded
       in ``doc/margin_scan_tt.md`` with zero errors in all seven cases and the word's first bit
       in the same pad slot (schematic). ``make margin-scan MARGIN_CORNER=ss`` and ``=ff`` on
       the extracted output stage: zero errors in all seven cases at each corner, and the
       latency moves only by the word clock's own 0.25 UI (``doc/margin_scan_ss.md``,
       ``doc/margin_scan_ff.md``). Both scans ran again on the gated segment's stage, ss at
       38d154e and ff at 598d50b, and once more with the predriver's gate nfets at 1.91 and
       1.89 um (ss at db0b391, ff at dfe7a29), with the same result.
   * - R7
     - Budgeted with FFE off, the common-mode noise misses the long preset's four times
       larger mean squared pad step, so it reaches 13 to 15 mV.
     - costs cm_noise margin
     - Budget with the long preset: skew at most 3 ps, edges within 10 %, imbalance at most
       8 %; true and complement final muxes matched.
     - ``lane_long`` and ``lane_short`` print cm_noise_mv at every corner (7.1, 6.9 and
       4.0 mV at tt, ss and ff with the long preset on the gated segment's extracted stage,
       CI run of e97c680; 4.1, 6.7 and 2.7 mV with the predriver's gate nfets at 1.91 and
       1.89 um, CI run of 7cefaa5). ``make cm-skew-run`` at 69fbbee: the lane at tt on the
       gated segment's stage with a 5 ps line in leg N adds 6.7 mV at the channel input (7.1
       to 9.8 mV), against the 10.8 mV budgeted; at 7e93f39, with the new gate nfets, 6.8 mV
       (4.1 to 7.9 mV) (``doc/cm_skew.md``).
   * - R8
     - 335 simulated bits per lane run cost 11 CPU-min, so the CI critical path is 32 to 35
       minutes.
     - costs CI time
     - Each lane bench characterises its own channel only, faults aim at short benches.
     - Every bench prints cpu_seconds and peak_memory_mb, and ``.ci/run`` the time of each
       phase and of the whole run; the datasheet's run-cost section records both for the CI
       run of 7cefaa5, 15.5 to 20.0 CPU-min a lane run and 39 minutes in all
       (``doc/datasheet.md``, ``doc/run_cost.md``).
   * - R9
     - The per-stage latency budget left out the capture margins, so it does not add up to
       the pad arrival.
     - minor
     - Per-stage budget with capture margins (35 UI).
     - ``lane_long`` and ``lane_short`` print the arrival of word 0's first bit at d16, d8,
       d4, E and the pad (40.0, 40.6 and 39.6 UI to the pad at tt, ss and ff in the CI run
       of 7cefaa5), set against the budget stage by stage in the datasheet's latency table.
   * - R10
     - The off-side drains seen through their resistors add about 450 fF, so a pad node is
       700 to 800 fF.
     - minor
     - Budget 800 fF per pad node.
     - ``blocks`` prints sdd22_max_db on the schematic, -11.2 dB at ff against -11 dB, after
       the coarse trim fingers moved to res_high_po. A pad node still carries about 1.3 pF
       against the 800 fF budget, which stays open in the pending list. The extracted stage
       comes with the drawing.
   * - R11
     - A 1.5 kohm reference converges at tt and ss, so the out-of-range case would pass.
     - stops cal_out_of_range
     - A 600 ohm reference, out of range at every corner.
     - ``cal`` out-of-range run at every corner (row cal_out_of_range) and the logic bench's
       600 ohm and stuck-comparator cases (row logic_cal_fail).
   * - R12
     - Calibration balances V/I at VDD/2, but the line sees dV/dI. At ff the triode fingers
       carry a larger share of the segment and their dV/dI is about 1.3 times V/I, so a leg
       calibrated to 50 ohm shows 57 to 61 ohm.
     - stops rout
     - Rout is defined as dV/dI at the pad at operating levels, and the value farthest from
       50 ohm is reported. The segment keeps the transistor share small.
     - ``make seg-sweep`` prints V/I, dV/dI and their ratio at every corner and crossing.
       ``blocks`` prints rout_ohm as the leg's dV/dI at the pad levels of the FFE-off setting
       and the long preset, and ``cal`` prints it for the leg at the codes its loop found.
   * - R13
     - Presets picked per corner pass each corner's rows with a different setting, while
       the chip stores one short and one long preset, so the shipped pair never ran at the
       other corners.
     - stops eye and error rows
     - One short and one long preset chosen for the worst result over the three corners,
       stored as register reset values and used in every corner's benches, with the
       per-corner optimum only printed.
     - ``make presets`` records the choice in ``doc/presets.md`` and writes the reset values
       of tx_regs. ``blocks`` and ``lane_long`` read the stored pair from tx_regs and
       tx_segmap in Icarus at every corner and print each corner's own best beside it.
   * - R14
     - One divider tap balances the pull-down against a pull-up that was set by the same
       tap, so the pull-down's V/I always lands on 50 ohm and its dV/dI on 50 times its ratio.
     - stops rout (pull-down)
     - Two taps on one string, r_pu/(1 + r_pu) for the pull-up step and r_pu/(r_pu + r_pd)
       for the pull-down step, set from the ratios that the segment sweep measures
       (``spice/vref_div.spice``).
     - ``cal`` prints rout_pu_ohm and rout_pd_ohm at every corner.
   * - R15
     - A sign-only comparator leaves a full step, the pull-down step was driven by a second
       replica's pull-up, and the worst of eight samples is 1.7 sigma, so the pull-down leg
       reaches 56.5 ohm.
     - stops cal_rout_mismatch
     - Step at most 0.75 %, the same replica pull-up for both steps (the reference switch
       opens for the pull-down step and is sensed between its two halves), offset sigma at
       most 2.6 mV, the wiring copy scaled by 24 in the replica path
       (``doc/calibration.md``).
     - ``cal`` with eight mismatch samples at tt (row cal_rout_mismatch). ``make
       cal-mismatch`` runs the same samples at ss and ff, worst legs 51.58 and 52.41 ohm
       (``doc/calibration.md``).
   * - R16
     - More poly alone does not fit the trim: with 60 % poly at ff the transistors must span
       9 to 10 times between the ff and ss codes, and the ratio spread stays at +-6.5 %.
     - stops rout and cal_rout
     - Coarse trim as switched poly fingers, the transistors at most 30 % of R, two fine
       bits, nine bits in all.
     - ``make seg-sweep``: range, step, transistor share and the dV/dI ratio at every corner
       and crossing, within 3.56 % (pull-up) and 2.17 % (pull-down) of the mean.
   * - R17
     - The first lane took 27 to 37 CPU-min and 3.2 GB a run, so the ff lane run neared its
       time-out and eight benches at once needed more than 24 GB.
     - costs CI time, a killed bench fails its rows
     - At most nine benches at once (``signoff run -j 9``, about 18 GB at the measured
       peaks of 2.85, 2.23 and 0.81 GB), time-outs of 75 minutes for the
       heavy benches, the pulses and the all-low baseline in one deck, no select inverters in
       seg_sel. Transient tolerances with device bypass, and a bench's independent decks two
       at a time when the memory bookings of all benches leave room (``doc/run_cost.md``).
     - Every bench prints cpu_seconds and peak_memory_mb. The CI run's time is recorded in
       the README: 71 minutes with nine at once (111 before the tolerances and the decks side
       by side), no bench killed, available memory at least 3.3 GB with the 2.5 GB reserve of
       the memory bookings (``doc/run_cost.md``, Memory). With the kit's transistors on shared
       model cards a lane deck holds 0.25 GB, and the CI run of 5e62164 took 41 minutes with
       at least 13.6 GB available (``doc/run_cost.md``, Shared model cards); the CI run of
       7cefaa5 took 39 minutes with at least 13.8 GB available.
   * - R18
     - Capacitance-only extraction hides the trunk and via resistance of the drawn output
       stage, and its one locked row can't catch a resistive slip.
     - hides rout error after extraction
     - The layout script measures each leg's wiring from its drawn shapes, held to 0.5 ohm
       by a row of the project's own configuration, with a layout fault on the trunk.
     - ``voltlaunch/wiring.py`` solves each leg's pad wiring as a resistor grid over the drawn
       shapes of ``build/layout/out_stage.gds`` with the kit's sheet, contact and via values:
       0.182 ohm a leg, 0.004 ohm from ``rep_wire`` (now set to the drawn value), rows
       wiring_ohm and wiring_rep_diff_ohm of ``signoff/out_stage.toml``. The layout fault
       ``tests/faults/trunk_too_narrow.patch`` draws the PADP trunk 1.6 um wide and takes
       leg P to 0.365 ohm, 0.18 ohm from the replica, which the second row catches.
   * - R19
     - 24 segments of 40 to 55 fF and 277 fF of pad, ESD and wiring make about 1.3 pF a pad
       node, and the driver bench read -11.2 dB at ff, so any drawn trunk beyond the wiring
       estimate fails return_loss.
     - stops return_loss and return_loss_drawn at ff after drawing
     - A budget of 1.1 pF a pad node as extracted (33 fF a segment, 60 fF of trunk). The
       segment was reworked (fixed fingers in res_high_po, drain areas as drawn), which took
       a segment from 43 to 55 fF to 39 to 47 fF at tt, ss and ff. The 33 fF are still
       missed, because the channels of the pull-up's disabled data switches hang on the
       pad, and moving its enables to the finger end needs about three times the gate on PG
       (``doc/failures.md``). Finger-end enables on the pull-down alone lifted the lane's
       common-mode noise to 20 mV and were taken out again. One data switch shared by the
       fingers of a side keeps the gate on PG but hangs the enabled enables on the pad while
       the side is off (39 to 44 fF). After seven recorded attempts the budget stays
       pending with its best figures.
     - ``make seg-cap`` prints each segment's pad capacitance split into poly and devices
       (``doc/seg_out_trim.md``). ``blocks`` prints ``pad_cap_pf`` (row pad_cap of the
       project's configuration, 1.31, 1.21 and 1.38 pF at tt, ss and ff in CI, pending) and
       ``sdd22_max_db`` (row return_loss_room at -12 dB, -12.5, -13.0 and -12.1 dB against
       -11.7, -12.4 and -11.2 before). The drawn stage (``stage_ac`` of
       ``signoff/out_stage.toml`` on the project's extracted netlist) reads 2.13, 1.89 and
       2.35 pF and -8.72, -9.55 and -8.21 dB at tt, ss and ff (CI run of 24e7153, with the
       driver bench at -8.74, -9.56 and -8.24 dB), against 1.29 pF for the
       schematic with the poly bodies. Magic finds 0.9 pF a pad node on the segment's own
       nets (finger ends, middle nodes and fixed-finger nets of the short fingers), which
       count almost fully at 1.25 GHz. Three drawings of the segment are recorded in
       ``doc/failures.md``, and the rows stay pending with these figures.
   * - R20
     - Magic extracts no resistor-poly capacitance and res_generic_po has none in its model,
       so the drawn stage loses 175 fF a pad node, while the cap_p2ps halves of the
       schematic have no layout device and fail LVS.
     - stops the analog configuration, or hides about 1 dB of return loss
     - The schematic that LVS compares holds no cap_p2ps, and the project's extracted netlist
       adds both halves of every res_generic_po at the cap-high value
       (``voltlaunch/polybody.py``, 4.95 fF a segment, 119 fF a pad node).
     - LVS of out_stage passes in ``signoff run signoff/out_stage.toml``.
       ``tests/test_extracted.py`` checks halves only on res_generic_po nets, and the built
       netlist's 576 halves. The pad-node capacitance of the schematic, the schematic with
       the bodies and the extracted stage at each corner is compared in
       ``doc/measurements.md``.
   * - R21
     - Magic writes each device of an m= group as its own instance, 5,184 instead of 1,632 in
       out_stage, about 2.8 GB more in every deck that holds the driver.
     - benches killed for memory or timed out
     - The project's netlist folds parallel identical devices into one instance with m=.
     - ``voltlaunch/extracted.py`` folds Magic's 5,280 transistors into 1,632 instances
       (``tests/test_extracted.py`` on the built netlist). In the CI run of 24e7153 the lane
       deck on the extracted stage peaked at 2.87 GB and the driver deck at 2.25 GB at every
       corner, with lane_long at 36 to 46 CPU-min a corner.
   * - R22
     - A poly contact is 152 ohm (252 at the high-resistance corner) and no model or
       capacitance-only extraction holds it, so at ss the strongest code kept 6.8 % spare and
       at the high value the pull-up ended in cal_fail.
     - stops cal_rout and rout at ss in silicon
     - Each res_generic_po carries heads of three contact rows a side in the kit model's r
       term, set by one seg_out parameter (rcontact), with the bodies shortened so that the
       resistances at tt stay.
     - ``make seg-sweep`` with the heads at every corner and crossing (at least 18 % spare at
       both ends, weak-half step at most 0.70 %), and ``make seg-sweep-contacts`` at ss with
       252 ohm a contact (26 % and 24 % spare at the strong end), ``doc/seg_out_trim.md``.
       ``make wiring`` prints the fewest contacts on a drawn head (9) and its resistance.
       ``make cal-mismatch``
       on the final cell puts the worst of eight mismatch samples at 51.82 ohm at ss and
       51.34 ohm at ff (``doc/calibration.md``).
   * - R23
     - Six lane decks and three driver decks need 23.8 GB, and with lane_short and the drawn
       stage the run comes to 130 to 145 minutes against 120.
     - no landing
     - Every deck, the first of a bench too, waits in the memory ledger with 2.5 GB kept
       free and holds its booking only while it runs. ``blocks`` no longer simulates the
       long-channel pulses, whose 1e-6 estimate moved to ``lane_long``. The clock buffers'
       output nfets went to L 0.18 um, which took the ff lane from 1.7 to about 1.15 times
       the tt lane (``doc/run_cost.md``, fourth round).
     - ``.ci/run`` prints each phase's time, each bench's cpu_seconds and peak memory, and
       the lowest available memory read every 20 s. The CI runs on clean clones of a0e720e,
       75c5fce and 5baba0f took 44, 47 and 52 minutes (benches 26.5 to 33, faults 15 to 16),
       lane_long 22 to 34 CPU-min and blocks 15 to 28 a corner (24.7 at ff in the last, over
       its 20, pending item blocks_cpu_ff), available memory at least 3.27 GB, no bench
       killed (README, ``doc/run_cost.md``). With the drawn stage in the decks and its own
       configuration beside the lane's, ``make check`` on a clean clone of 24e7153 took 73
       minutes, lane_long 36 to 46 CPU-min and blocks 26 to 32, with available memory at
       least 2.94 GB. On the gated segment, with every deck on shared model cards, the CI run
       of 5e62164 took 41 minutes, lane runs 16.9 to 21.2 CPU-min and blocks 13.7 to 19.4,
       with at least 13.6 GB available, and blocks_cpu_ff left the pending list. The CI run
       of 7cefaa5 took 39 minutes, lane runs 15.5 to 20.0 CPU-min and blocks 11.9 to 16.3.
   * - R24
     - The driver transient read 63 ps of P/N skew at ss and 111 ps at ss and -40 C from its
       own slow tap lines, so the 3 ps budget of R7 was never measured where it applies.
     - costs margin on cm_noise
     - ``lane_long`` prints ``pn_skew_ps``, the signed skew of the transition with the largest
       difference between the near-end pads' mid-swing crossings.
     - ``pn_skew_ps`` of the lane on the schematic in the CI run of a0e720e: +7.2, +1.8 and
       -4.1 ps at tt, ss and ff, with common-mode noise of 7.9, 7.8 and 5.5 mV. With the
       first drawn segment it read +14.3 ps at ss, because the heavier pad node stretches
       the pull-up and pull-down edges differently, and +15.6, +14.0 and -12.9 ps at tt, ss
       and ff on the final drawing in the CI run of 24e7153 (pending item pn_skew_ss).
   * - R25
     - The out_stage instance carries about 118 nodes, and ngspice replaces a node named vdd
       on lines of more than about 100 nodes.
     - leaves the driver unpowered in every bench
     - Supplies VPWR and VGND on out_stage and drv_out.
     - The driver bench's swing and rout rows on the extracted stage in every CI run.
   * - R26
     - The switched-finger segment has about a dozen pad-side nets a side. Drawn, they take
       a segment to about 84 fF at ff and the stage's pad node to 2.12, 1.89 and 2.33 pF at
       tt, ss and ff (SDD22 -8.7, -9.6 and -8.2 dB), and with every wiring capacitor of one
       side removed the node still reads 1.9 pF at ff.
     - stops return_loss, return_loss_drawn, pad_cap
     - A segment with its trim split: five coarse fingers on the pad side, each with one
       switch whose drive its enable gates, and the fine trim behind the fixed switch, seven
       pad-side nets a side, chosen from four directions compared on one segment.
     - ``make seg-cap`` and ``make seg-sweep`` of each direction (``doc/seg_out_trim.md``,
       ``doc/failures.md``): the cell kept reads 19.7 to 22.6 fF on the schematic against
       39.0 to 47.1 before. Drawn, the stage reads -13.32, -13.18 and -12.89 dB and 1.152,
       1.173 and 1.215 pF at tt, ss and ff (``stage_ac``, extracted), so return loss is met
       and the pad node stays in ``signoff/pending``.
   * - R27
     - A trim of the switches' gate level sized to carry the whole range lowers the pfet's
       overdrive from 1.39 to 0.63 V at ff, and the leg's dV/dI spreads to 46.6 to 68.8 ohm
       over the pad levels on one code.
     - stops rout and the 4 % ratio rule at ff
     - A gate-level trim only as a fine trim of a few percent on top of a coarse poly trim.
     - No direction compared uses a gate-level trim, and the cell kept has none.
       ``make seg-sweep`` of the cell kept at every corner and crossing: dV/dI over V/I
       within 3.52 % of its mean, the leg at 49.04 to 50.77 ohm.
   * - R28
     - Coarse poly bits and a fine switch trim move apart over the corners (the nfet 2.27
       times against the poly's 1.52), so a fine range of one coarse step leaves the code
       non-monotonic at ss and the pull-down at 55.8 ohm in the error stack.
     - stops cal_rout_mismatch, rout at ff
     - Fine range at least 1.5 coarse steps at ff, coarse bits on top of the code so that
       the search decides them with the fine bits at zero.
     - ``make seg-sweep`` runs tx_cal's search on the swept codes and prints the step at
       every calibrated code, the wrong-way steps within each stage and the fine range over
       each coarse step: on the cell kept no step goes the wrong way, the least fine range is
       1.53 coarse steps (1.65 at ff), and the largest step at a calibrated code 0.37 %.
       ``cal`` runs at every corner in the sign-off. The same check found 96 wrong-way fine
       steps at ff_rc_high in the cell before.
   * - R29
     - res_xhigh_po moves by -1.47e-3/K against +0.514e-3/K for res_high_po, so a code
       that mixes them is not monotonic over temperature.
     - stops the step rule, cal_rout_mismatch
     - Every trim finger of one segment in res_high_po.
     - ``make seg-sweep`` of the cell kept, every trim finger res_high_po: no wrong-way step
       in either stage at ss_cold and ff_hot_low or any other corner and crossing.
   * - R30
     - The CPU target was set on the stage that the redesign replaces, and lane_short waited
       on it, while at the measured figures CI with lane_short comes to about 100 minutes.
     - delays lane_short
     - ``lane_short`` joins the sign-off run now, with every deck in the memory ledger, and
       the run-cost work goes to what the redesign keeps (solver settings, the step ceiling
       of R32, fault targets). The 25 CPU-min lane target is set again on the redesigned
       stage.
     - ``.ci/run`` prints each phase's time, each bench's CPU seconds and peak memory, and
       the lowest available memory (README, ``doc/run_cost.md``).
   * - R31
     - The near-end P/N skew went from +7.2, +1.8 and -4.1 ps on the schematic to +15.6,
       +14.0 and -12.9 ps at tt, ss and ff on the extracted stage, because the falling pad
       leads the rising one and the heavier pad node widens the gap.
     - costs cm_noise margin, misses the 3 ps budget
     - Pull-up and pull-down edges matched at the pads of the redrawn stage, through the
       predriver's timing and the two sides' pad-side capacitance.
     - ``lane_long`` and ``lane_short`` print ``pn_skew_ps`` at every corner, and beside it
       ``pn_edge_offset_ps`` and ``pn_leg_offset_ps``, the rising edges' lag behind the falling
       ones and leg P's behind leg N. On the redrawn stage of the gated segment ``lane_long``
       read -9.1, +11.1 and -4.9 ps at tt, ss and ff (CI run of e97c680, extracted): one edge
       offset of about 8 ps at tt and ss and 3 ps at ff, with the legs within 0.1 ps. With
       the predriver's gate nfets at 1.91 and 1.89 um ``signoff sim ... lane_long --corner ss``
       on dfe7a29 read -4.1 ps with an edge offset of +0.9 ps, and the CI run of 7cefaa5
       +5.4, -4.1 and +2.0 ps at tt, ss and ff (edge offsets +4.0, +0.9 and +0.8 ps); the
       rest is the pattern's share, which a fixed trim can't remove (three attempts in
       ``doc/failures.md``), so pending item pn_skew_ss stays open with its figure.
   * - R32
     - The lane and driver transients run with a 25 ps step ceiling, which on 40 ns cuts
       places the far-end edges about 7 ps later than a 10 ps ceiling, and no bench figure
       was compared between the two.
     - the skew and eye figures may be off by more than their margin
     - One ``lane_long`` and one ``blocks`` run at ff with a 10 ps ceiling, compared figure
       by figure; where a figure moves by more than a tenth of its margin, the ceiling that
       holds it is used.
     - ``lane_long`` and ``blocks`` at ff with ceilings of 25, 15 and 10 ps on the extracted
       stage (``doc/run_cost.md``): against 10 ps the 25 ps ceiling moved pn_skew_ps from
       10.95 to 12.94 ps in size and vec_short_db by 0.104 of its margin, and 15 ps held
       every figure within a tenth. Every transient deck now runs with 15 ps.
   * - R33
     - Each tap line carries 54 fF in the schematic, an estimate made before the stage was
       drawn. On the drawn stage's two rows of 24 columns a line that reaches every column is
       about 2 mm long, with about 500 ohm and, with its selectors, 675 fF against the 430 fF
       that the line driver was sized for. Its 69 ps edge becomes about 110 ps at ss, and the
       lumped capacitor shows no delay along the line.
     - every lane and driver row signed off on an optimistic load, energy about 1.2 pJ/bit
       low
     - Each of the six tap lines in ``drv_out`` is an RC ladder in the drawn column order,
       fed as R34 and R35 say, with the line driver resized where the edge at the farthest
       selector or a lane row needs it.
     - ``make drv-tran`` at tt, ss and ff on the ladders (63291f1): 759.6, 721.9 and
       797.2 mVppd, as with the lumped lines. ``blocks`` at ss (9af17f7) read 3.4 to 4.4 ps
       of spread within a leg and P/N offsets of -6.9 to 0.0 ps, and 158 and 117 ps rising
       and falling edges at the farthest selector, after the line driver was doubled (179 and
       156 ps before, ``doc/failures.md``). In the CI run of 948607a every row of the lane's
       configuration held on the ladders at tt, ss and ff, pad_cap aside, which is out of
       reach after five drawings.
   * - R34
     - Leg P's segment k sits at column k and leg N's at column 12 + k, so with the row fed
       at its middle leg P's mean arrival leads leg N's by 1.7 ps on MAIN and lags by 3.5 ps
       on POST at tt (2.2 and 4.3 ps at ss), and by about 7.5 ps on the net crossing of the
       FFE-off setting at ss (Elmore estimate).
     - drv_array's 1 ps P/N row fails at every corner, and up to 2.2 ps more of the pending
       P/N skew at ss
     - Each leg's 12 columns of a row are fed at their own middle through one more level of
       equal branches, so segment k of leg P and of leg N sit at the same distance from
       their feed.
     - ``blocks`` prints the tap_pn_offset figures on the ladders: worst +3.1, -6.9 and
       -4.9 ps at tt, ss and ff in the CI run of 948607a. The ladder itself adds about 0 ps,
       and the rest is the true and complement final muxes' edges, which the 1 ps row of
       drv_array will hold. drv_array's pn_offset_ps row is not built yet (built with
       drv_array, the next drawn block).
   * - R35
     - Fed at the row's middle, each 500 um half row with 12 selectors spreads the arrivals
       by 9.5 ps at tt and 11.8 ps at ss, against the 5 ps row.
     - drv_array's spread row fails at every corner
     - The same feed as R34, each leg's columns from their own middle, which the estimate
       puts at 2.2 ps at tt and 2.7 ps at ss.
     - ``blocks`` prints the tap_spread figures on the ladders: worst 3.3, 4.4 and 2.6 ps
       at tt, ss and ff in the CI run of 948607a, against the 5 ps row that drv_array will
       carry. drv_array's arrival_spread_ps row is not built yet (built with drv_array).
   * - R36
     - Capacitance-only extraction makes each tap line one node without its about 500 ohm,
       so both of drv_array's rows read about 0 ps for any feed, an end-fed strip too (about
       42 ps of spread and 21 ps of P/N offset by Elmore), and the lane loses the lines'
       share of skew and common-mode noise.
     - drv_array's rows can't fail, and the lane figures read optimistic after extraction
     - The project's netlist of drv_array splits each tap line at every slice's tap and puts
       between the pieces the resistance of the drawn line, measured from the drawn shapes
       at the kit's sheet and via values as for the pad trunk, with Magic's capacitance kept
       on the pieces.
     - Not built yet (built with drv_array, the next drawn block): drv_array's layout fault,
       a strip fed from its end, must move a row, and a pytest checks the netlist on a known
       line.
   * - R37
     - Preset loads the FFE-off setting, main 10 and 7 cancel pairs. Measured against that
       peak of 10 segments a post step is 1/10, twice the 0.05 ceiling, and a partner that
       asks only for pre and post steps never leaves it, about 123 mV of eye at 1e-6 at tt
       against 322 mV for the stored long preset.
     - the step rows and the trained-eye row fail, and training stops short
     - Every step is measured against the full scale of 24 segments on +main (one segment is
       0.042), the partner requests c(0) as well, and a c(0) step moves one cancel pair, which
       the datasheet gives as outside the 0.05 window.
     - Not built yet (transmitter training): the step rows of ``blocks`` against full scale,
       and ``lane_long`` and ``lane_short`` trained from preset and from initialize.
   * - R38
     - In the coefficient update of IEEE 802.3 Clause 72 an increment of c(-1) or c(+1)
       moves it towards zero, while the plan's increment added de-emphasis, so a partner
       that asks for more post-cursor equalization would strip the post tap to zero.
     - training with any other partner goes the wrong way
     - An increment of pre or post moves a segment from the tap back to +main and a
       decrement moves one onto the tap, with the minimum at the largest count and the
       maximum at zero.
     - Not built yet (transmitter training): a logic bench case with a fixed sequence of
       Clause 72 requests checks the direction of every count.
   * - R39
     - The segment map hands out consecutive blocks, so with cancel pairs one post step
       changes two selects, and preset or initialize under data changes eight at once,
       freezing 8/24 of the swing for 32 UI.
     - a live step costs up to 8/24 of the eye for a word
     - The segment map moves towards its target one segment per break-before-make cycle, so
       any step changes one segment's select.
     - Not built yet (transmitter training): a logic bench case counts the selects changed
       in each cycle, and the lane runs with a live step.
   * - R40
     - The pad-side nets use met1, met3, met4 and met5 and met2 carries the enable buses and
       rails across every cell, so a rule that keeps the tap-line feed off those layers
       leaves none, and a feed around a row end adds about 1.3 mm a line, 200 fF and
       1 pJ/bit.
     - the feed can't be drawn as planned
     - The rule is a keep-out distance from pad-side shapes, at least 10 um from PAD metal
       and the trunk, which allows met4 at the boundary between two legs' columns.
     - Not built yet (built with drv_array): DRC of the feed, and the stage's pad-node
       capacitance with drv_array beside it.
   * - R41
     - Tried as a new user would, ``bash .ci/run --setup-only && make lane`` on a fresh clone
       failed, because ``make lane`` had no prerequisite on the drawn stage's netlist and
       every row read that there is no file build/layout/out_stage_extracted.spice.
     - the README's first command does not run
     - ``make lane`` builds the drawn stage's GDS and the project's netlist of it
       (``make layout``), the RTL image (``make rtl``) and the channels (``make channels``)
       before ``signoff sim signoff/lane.toml lane_long --corner tt``.
     - The README's two commands on a fresh clone of 4eb3838 (``env -i`` with an empty HOME
       and the machine's PATH, PDK_ROOT, PDK, FLOW_HOME and PYTHON_EXE) exited 0 after 17 min
       20 s: the setup, ``make layout``, ``make rtl`` and ``make channels``, then
       ``lane_long`` at tt (extracted output stage, other blocks schematic) with all 11 of
       its rows met: 0 errors in 269 bits, 0.850 UI, 4.10 mV, 40.04 UI, 19.66 pJ/bit and
       +5.40 ps of P/N skew, the figures of the CI run of 7cefaa5 to the README's digits, in
       1242 CPU s and 0.25 GB on a machine shared with other simulations. Again on a fresh
       clone of f8d8bdb, with the tap-line ladders and the fifth drawing: exit 0 after 25 min
       22 s, all 12 rows of ``lane_long`` at tt met with the figures of the CI run of 948607a.
   * - R42
     - The longer tap lines add about 6 x 1/4 x 246 fF x 1.8 V^2 = 1.2 pJ/bit, so the plan's
       2 pJ/bit for the final muxes and tap wiring is at least 3.3.
     - minor, the lane stays near 21 pJ/bit against 35
     - Budget 3.3 pJ/bit for the final muxes and tap wiring.
     - ``make sel-energy`` at tt on the ladders (9af17f7): the final muxes and tap lines
       draw 6.01 pJ/bit against 3.3, so the budget is missed and stands in the pending list
       (``doc/energy.md``). ``lane_long`` read 22.8 pJ/bit at tt on the ladders in the CI run
       of 948607a, against 19.7 with the lumped lines and 35 in the specification. Both are
       run again after drv_array is drawn.
