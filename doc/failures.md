# Design failures

Each entry is a failure met while building the lane, with its cause and the fix now in the design.

## Circuits

**clkbuf skew at the corners.** With only an always-on pass gate standing in for the missing inversion on the CKB branch, CK and CKB crossed 0.2 ps apart at tt but 12 ps apart at ff, because a pass gate and an inverter change speed differently over the corners. A small cross-coupled inverter pair on the two driver inputs brought the skew to 6.7 ps at ff and 3.6 ps at ss, for about 7 ps more delay.

**Final mux drifting between true and complement.** Clocked inverters as the first stage of tap_mux let the true and complement tap lines drift 15 ps apart between ss and ff, because the p/n on-resistance ratio moves from 3.2 to 5.5 over the corners. A static data inverter followed by a clocked transmission gate cut the spread to within 2.7 ps with the real clkbuf.

**Two-finger nfet fails at ff.** An nfet with w=6 and nf=2 stopped the simulation at -40 C ("u0 not positive", in the kit's 5 to 7 um bin). Every device is now a single finger, with `m=` for the wide ones.

**Pull-down dV/dI at ff.** A 0.15 um fixed pull-down finger carries most of the current at ff and -40 C with about 0.5 V across it, where it is near velocity saturation and its dV/dI is about four times its V/I. The fixed finger now has L = 0.75 um, where the ratio is about 1.6.

**Pull-down dV/dI with a seven-bit transistor trim.** With the trim made of binary transistor fingers, the leg read 57 ohm dV/dI at tt and 64 to 66 ohm at ff after calibration to 50 ohm V/I, and the pull-down's weak-end step was 4.4 to 5.7 %. Raising the poly share alone fails on range, so the segment was rebuilt with switched poly fingers (seven coarse bits, each a poly finger with a data switch and a stacked enable) and two fine bits that shunt poly pieces of the fixed finger. The leg now reads 48.96 to 50.56 ohm dV/dI after calibration at every corner and crossing (`make seg-sweep`, `doc/seg_out_trim.md`).

**Coarse bit 8 too heavy.** Switches clamped at minimum width made the small coarse bits heavier than binary, and the step reached 0.88 % at ss. The coarse switches are now multiples of one device pair, and the poly of the smallest bits is lengthened to land on weight.

**Three transistor-only fine bits.** Their weight follows the transistor and not the poly, so it drifted by 0.65 to 1.4 steps over the corners and gave 0.86 % steps at the hot crossings. Two fine bits remain, and bit 2 became a poly finger.

**Pull-down ratio spread.** L = 0.3 um data nfets took 27 % of R at ss with low res and cap, and the dV/dI ratio spread to 5.8 %. L = 0.2 um brought it within 1.7 % of its mean.

**Too little range at ss.** The first 9-bit cell had 8 % of its code range spare at ss. The fixed finger and the step size were centred again, and the tightest corner now has 15 % spare.

**Edges and P/N skew after the segment rework.** The poly of the coarse fingers adds about 25 fF a side behind the series resistor, and the pad edges slowed from about 50 to about 120 ps at tt. Moving the transistor share between the sides moved rise, fall and skew together (97 ps rise and 154 ps fall in one sizing). The final cell gives 124 ps rise and 110 to 114 ps fall, and the predriver's input nfet was retrimmed from 0.62 to 0.71 um, which brought the P/N skew of the drv_out transient at tt from 23 ps to about 1 ps (`make drv-tran`).

**Reference switch too weak.** The first reference switch of 80 fingers a half read 137 and 87 ohm at tt, because a transmission gate near VDD/2 is barely on and each half sits at its own voltage. The pull-up calibrated 4.5 % low (code 257 where 221 was right). Each half now has 800 fingers (13.5 and 12.7 ohm), which leaves 0.8 ohm of 1200 after sensing between the halves.

**Comparator offset over budget.** cmp_sa with a W 6 um by L 1 um input pair and W 2 um latch devices had an offset sigma of 2.8 mV against 2.6 mV. A W 8 um by L 1.5 um pair and W 4 um by L 0.5 um latch devices gave 1.97 mV (`make cmp-offset`). A VALID gate on the raw StrongARM outputs loaded them unequally and gave 0.94 mV of systematic offset. VALID is now a NOR of the buffered outputs (-0.22 mV).

**Taps from assumed ratios.** Taps set from ratios of 1.10 put the ss pull-up target (1091 ohm) beyond the strongest code, so the loop ended in cal_fail at ss. The taps are set from the ratios that the segment sweep measures.

**Calibration at ss and -40 C.** The loop read 56.7 ohm at this crossing with one-finger sense switches, because the comparator input still lagged its node by about 200 mV at the first strobe of a step, and sixteen-finger switches moved it to 43.7 ohm. Both came from the dead band of the switches, in the entry below.

**Calibration at ss and -40 C, the reference switch.** Rerun on the reworked seg_out, one-finger sense switches of nfet_01v8 and pfet_01v8 gave codes 255 and 227 and 55.25 ohm, and sixteen-finger sense and tap switches gave codes 439 and 381 and 43.7 ohm. The second run lands exactly on the codes of the replica sweep, so its error is static. At that code the sweep puts NODE at 1.027 V and MID at 0.862 V. The upper half of the reference switch drops 165 mV and the lower half a few millivolts, because a gate of standard-Vt devices has a dead band near 0.9 V at this crossing (one finger reads 380 kohm at 0.92 V in a DC sweep). MID then no longer splits the switch in two, and the pull-up is set 12% strong. The one-finger run fails in the same band, in its sense switch, which leaves INP 200 mV from MID at the first strobe. The mend is a `cal_sw` of nfet_01v8_lvt (W 1, L 0.15) and pfet_01v8_lvt (W 3, L 0.35), 600 fingers for each half of the reference switch and one finger for each sense and tap switch. The loop then finds the sweep's codes at ss_cold (307 and 272) and reads 52.07 ohm on the pull-up and 50.28 ohm on the pull-down. At tt, ss and ff and the other three crossings it reads 49.46 to 51.57 ohm (`python3 -m voltlaunch.calfront cal --corner CORNER`, schematic).

**Pull-up ratio spread with res_high_po fingers.** With the coarse fingers in res_high_po and the 0.42 um data pfets kept, the segment sweep (`make seg-sweep`, schematic) read a pull-up dV/dI of up to 1.077 times its V/I at ss_cold, 5.31% from the mean against 4%, with 0.84 um enables, and 1.066 (4.14%) with the 1.35 um enables restored. res_high_po grows less than 48 ohm/sq poly at ss and -40 C (1.07 against 1.18 of its tt value), so the switches take more of R there. 0.50 um data pfets on coarse bits 4 to 8 bring the ratio to 1.055 and the spread to 3.56%.

**Return loss after the segment rework.** The driver bench reads -7.1 to -7.3 dB at tt, ss and ff against -11 dB, where the seven-bit segment gave -11.3 dB in the same bench. The body capacitance of the switched poly fingers (0.35 um poly up to several hundred um long) and of the wide fixed finger sits behind only the 200 ohm series resistor, so each pad node carries 2.3 to 2.9 pF against the 800 fF budget. This was the first recorded attempt. An AC run of one seg_out at tt with its pad at VDD/2 and the tt codes (schematic) reads about 100 fF at 1.25 GHz with the data gates on either side, 50 fF with the body capacitance of coarse bits 2 to 8 left out, and 30 fF with every poly body left out, so the coarse fingers hold about half of the segment's pad capacitance and the transistors about a third. In the second attempt the coarse fingers became res_high_po of 0.35 um (325 ohm/sq) at the same resistance at tt, a seventh of the area, bits 6 to 8 strips of one unit, and the series and fixed resistors 1.5 and 1 um wide instead of 3 and 2 um. A one-segment AC estimate (one seg_out per side and pad level at the calibrated codes of each corner, scaled to the 17:7 FFE-off leg with the 277 fF of pad, ESD and wiring, schematic, exploration script outside the repository) read -7.05 dB for the earlier cell at tt, as the driver bench did, and -11.4 to -12.6 dB for the new one over the corners and crossings, with ff the worst. Each segment still puts 40 to 55 fF on its pad node, and a third of it is the switches, so a pad node carries about 1.3 pF against the 800 fF budget. The driver bench at ff (`signoff sim signoff/lane.toml blocks --corner ff`, schematic) reads -11.20 dB, which meets -11 dB with 0.2 dB to spare; the low ff codes leave the large switches of the disabled coarse bits on the pad. Moving the enables to the finger end gained 0.1 dB at ff and lost 2 dB at ss in the same estimate, and was not kept.

**Pad node measured over its budget.** The driver bench now reads the pad-node capacitance from its AC run (`pad_cap_pf`): 1.45 pF at tt on the schematic with the 200 fF of pad and ESD, against the 1.1 pF a pad node that the drawn stage is allowed as extracted (`signoff sim signoff/lane.toml blocks --corner tt`). The pad that is pulled up carries 1.45 pF and the one pulled down 1.37 pF. This confirms the AC estimate of the previous entry and is not fixed yet.

**Pad node of the output stage alone over its budget.** The stage's own AC bench reads 1.161, 1.051 and 1.248 pF a pad node at tt, ss and ff with pad and ESD on the schematic, and 1.248, 1.136 and 1.336 pF with the res_generic_po bodies at cap high, against the 1.1 pF a pad node that the drawn stage is allowed as extracted (`signoff sim signoff/out_stage.toml stage_ac --corner CORNER --schematic`, and `python3 -m voltlaunch.stage stage_ac --corner CORNER --poly-bodies`). Its return loss is -13.47, -14.23 and -13.02 dB, and -12.88, -13.58 and -12.45 dB with the bodies, so ff keeps 0.45 dB against the -12 dB that the sign-off must print before any drawn trunk. This is the pad node of the entries above without the estimated wiring, and is not fixed yet.

**P/N skew at the lane's pads over its budget.** The whole lane at tt reads -6.7 ps of skew between the near-end pads' mid-swing crossings at worst, over 141 transitions (`pn_skew_ps`, `signoff sim signoff/lane.toml lane_long --corner tt`, schematic), against the 3 ps budget at ss. The sign follows the edge: PADP crosses 2.9 ps late on average where it rises and 2.9 ps early where it falls, so the pull-down edges of both legs reach mid-swing about 2.9 ps sooner than their pull-up edges, the two legs match each other to within 0.1 ps on average, and the pattern moves each transition by a few ps more. The common-mode noise is 5.1 mV against 17.5 mV. ss and ff were not run, and nothing has been changed for it yet.
**Clock buffer driver doubles the ff lane's run time.** At ff and -40 C the whole-lane transient took 7.1 Newton iterations a time point against 4.1 at tt, and 44 to 50 CPU-min against 25 to 28. In the first 40 ns about 91 time points, at turn-ons of the clock buffers' output nfets XN4 and XN4B (W 12 um, L 0.15 um), ran Newton to ngspice's limit of 100 iterations without converging and were retried on a shorter step. The failure comes with the kit's L 0.15 um nfet cards at ff and -40 C in wide devices (at L 0.18 um the same drive converges), and no solver setting avoids it at less cost (doc/run_cost.md, third round). The fix is XN4 and XN4B at W 14.4 um and L 0.18 um, which took the whole ff lane transient from 2008 to 1432 CPU s against 1245 at tt (scratch decks, schematic), and the first 40 ns of the driver bench's ff eye deck from 17588 to 12407 iterations. It adds 7 ps of clock delay at tt, with the CK/CKB crossing within 2.4 ps at every corner. spice/clkbuf.spice now holds it, and the sign-off benches run with it at every corner.

**Segment pad capacitance over the 33 fF budget.** The first AC measurement of one seg_out (`make seg-cap` at tt, ss, ff and the four crossings, schematic) read 43.4 to 55.4 fF a segment at the worse FFE-off level, with ff the worst (55.4 fF, 14.2 fF of poly and 41.1 fF of devices). The devices, not the poly bodies, held most of it: a disabled coarse finger keeps its data switch on while its side drives, and that channel hangs on the pad through the finger, so the low codes of ff were the worst. The attempts below were read with the same AC run at the codes and pad levels of that first cell (exploration script outside the repository, schematic).
1. Drain areas as drawn (mirrored pairs sharing the finger-end drain and an uncontacted diffusion inside each pair): 40.2 to 49.1 fF, ff the worst.
2. Enables at the finger end on both sides, with the data switch at the rail: 32.5 to 43.7 fF, now with ss the worst, where most fingers are enabled and their enable channels show while the side is off. With 0.42 um enables, 2.0 and 1.1 um data switches and the fixed switches drawn as two fingers around one drain: 29.7 to 39.6 fF.
3. As 2, with the fixed fingers in res_high_po 1.41 um, bits 2 and 3 in res_xhigh_po, cap_p2ps halves on the fine-bit pieces (which had none) and the heads: 28.3 to 32.8 fF with 2.6 um data pfets, and the sweep passed at the six corners that finished (largest weak-half step 0.73% at ss_cold). PG then carries 94 um of pfet gate against 28.8 um, more than the predriver was sized for, so it was not kept. With 1.6 and 1.0 um data pfets the worst corner read 34.0 and 37.5 fF (63 and 44 um on PG).
4. The pull-up in its former order (PG unchanged), the pull-down with enables at the finger end and 0.93 um data nfets (NG carries 32% more gate), and the rest of attempt 3. With the data nfets at L 0.15 (13% more gate on NG) the ff sweeps at -40 C ran over 13 minutes in gmin stepping and were stopped, so they stay at L 0.2. `make seg-cap` read 34.5, 31.3 and 37.5 fF at tt, ss and ff and 32.3 to 36.3 fF at the crossings, and the segment sweep passed every limit. The drv_out transient at tt (`make drv-tran`) then stopped on a time step too small: its operating point had padp at 2.03 V and the far end of bit 2 at -1788 V, where the kit's res_xhigh_po body, whose resistance falls with the voltage across it, is negative. The same deck with res_high_po in bits 2 and 3 found the 0.712 V level.
5. Attempt 4 with bits 2 and 3 in res_high_po again. `make seg-cap` reads 39.7, 37.1 and 41.8 fF at tt, ss and ff (15.7, 18.0 and 13.1 fF of poly), and 38.5 to 40.9 fF at the crossings, so every corner still misses 33 fF. The segment sweep passes every limit at every corner and crossing (`make seg-sweep`, `doc/seg_out_trim.md`), and the driver bench at ff reads -13.46 dB of SDD22 against -11.20 dB before (`signoff sim signoff/lane.toml blocks --corner ff`, schematic). The rest of the capacitance is mostly the pull-up's disabled data switches, and the fix of attempt 3 on the pull-up needs a predriver for about three times the gate on PG.
6. The cell of attempt 5 failed the lane's common-mode noise. `signoff sim signoff/lane.toml lane_long` (schematic, with the clock-buffer change in) read 20.3 mV at tt and 21.6 mV at ss against the specification's 17.5 mV, where the previous CI run had read 5.1 mV at tt, and a P/N skew of -6.2 ps at tt and -7.2 ps at ss at the near-end pads. The cause was the asymmetry of the pad edges. The drv_out transient at tt (`make drv-tran`, schematic) showed a rise of 96.9 ps against a fall of 37.3 ps, where the cell before the rework gave 64.9 and 55.3 ps. The finger-end enables and NG's 32% more gate came in together, and which of the two slowed the rise was not separated. The fix puts the pull-down's coarse bits back in their former order and sizes, with the data nfet at the finger end (0.42/0.20 um for bits 2 to 4, 0.55/0.20 um m = 1 to 8 for bits 5 to 8) and the enable at VSS (0.42/0.15 and 0.84/0.15 um), and keeps the rest of attempt 5. The divider taps and the mean ratios went back to 0.50461/0.50286 and 1.0186/1.0070, from the sweep of this cell. `make seg-cap` reads 44.0, 39.0 and 47.1 fF at tt, ss and ff, 2 to 5 fF more than attempt 5, because the pull-down's disabled data nfets show on the pad again while it drives. The drv_out transient at tt gives 63.5 ps rise, 46.8 ps fall and 3.4 ps of P/N skew. The driver bench at ff reads -12.13 dB of SDD22 and 1.385 pF on the pad node (`signoff sim signoff/lane.toml blocks --corner ff`), and the lane at tt reads 8.08 mV of common-mode noise with a P/N skew of +7.36 ps (`signoff sim signoff/lane.toml lane_long --corner tt`), both schematic and both with the taps of attempt 5 still in the divider. This is the cell kept (`doc/seg_out_trim.md`).
7. One shared data switch on each side. The coarse fingers kept only an enable at the finger end and hung from the drain of the fixed finger's data switch, so the pull-up ran VDD, data switch, node UX, then the fixed finger with its fine shunts in parallel with each enable and its coarse finger, then NU and the series resistor (the pull-down the same from VSS through DX). PG and NG then drive one switch each, sized to the gate the present cell puts on each line: a 28.80/0.15 um pfet and a 17.56/0.20 um nfet, both four fingers around two drains. The fixed finger bodies went to 3.09 and 4.43 um of res_high_po 1.41 um and the coarse poly was resized, so R at codes 0 and 511 stayed within 1% of the present cell at tt (operating point at VDD/2). With the enables at the share of their branch that bit 3's 0.42 um switch takes (0.84 um units), `python3 -m voltlaunch.segcap --cell <candidate>` read 49.9, 55.9 and 44.7 fF at tt, ss and ff. With minimum enables (0.42/0.15 um for bits 2 to 4 and m = 2 to 16 of it for bits 5 to 8 on the pull-up, 0.42/0.15 um for bits 2 to 5 and m = 2, 4 and 8 for bits 6 to 8 on the pull-down) it read 39.2, 44.3 and 34.9 fF (14.4, 16.3 and 12.4 fF of poly). Cutting one side from the pad in the same AC run (exploration script outside the repository) showed why. A side that drives now shows only 7 to 9 fF, against 12 to 29 fF in the present cell, but a side that is off shows 26 to 43 fF, against 19 to 27 fF. With its data switch off, UX floats behind the fixed finger and the enabled fingers, about 900 ohm, and carries the shared switch's drain and the channel and junctions of every enabled enable. Calibration enables the most fingers at ss, so the worst corner moves from ff to ss instead of going away. The same AC run at the codes of that cell still gave about 38 fF at ss with the shared switches at a third of that gate and the larger enables 30 to 50% smaller, which puts a third of the segment's resistance in the pull-up's switch. Neither side gains on its own either: the new pull-up with the present pull-down read 44.8, 44.9 and 44.8 fF, and the present pull-up with the new pull-down 45.2, 42.1 and 47.1 fF (`segcap`, tt, ss and ff). Neither tt nor ff came under 33 fF, so the segment sweep, the crossings and the drv_out transient were not run on any of these cells, and the cell of attempt 6 stays.

After these attempts the segment still misses the 33 fF budget at tt, ss and ff, by 6 to 14 fF, and a pad node holds 1.385 pF at ff against 1.1 pF. Most of what is left is the pull-up's disabled data switches, whose channels hang on the pad through their fingers while the pull-up drives. Taking them off as in attempt 3 puts the data pfets at VDD and about 94 um of pfet gate on PG against 28.8 um, which needs a larger predriver. One data switch shared by every finger of a side (attempt 7) keeps today's gate on PG and NG but hangs the enabled enables on the pad while the side is off, which costs more at ss than it saves at ff. The predriver for attempt 3 has not been designed, so the budget stays open.

**Segment directions with the trim off the pad path.** Four cells were built on the segment's interface and measured with `python3 -m voltlaunch.segcap --cell <cell> --corners tt ss ff ss_cold ff_hot_low ss_rc_low ff_rc_high` and `python3 -m voltlaunch.trimsweep --cell <cell>` (schematic, scratch cells outside the repository). The comparison is in `doc/seg_out_trim.md`, and the attempts within each are here.

1. The coarse fingers on the pad side with the fine trim behind the fixed switch (A, the cell kept). With four coarse and five fine bits behind a 260 ohm rail piece the pull-up's dV/dI over V/I read 0.997 to 1.085 at tt alone (4.37% from its mean), and with a 60 ohm rail piece 0.999 to 1.035, which put the cause in the switch's source being lifted by the rail piece (about 2.4% of ratio per 100 ohm at tt). Four coarse bits need about 110 ohm of fine range behind the switch, which would take about 136 um of fine enables to hold low, so the cell went to five coarse bits. With a 130 ohm rail piece the pull-up ratio reached 4.55% from its mean (1.070 at ss_cold), and with 110 ohm 3.54%. Enables of 0.84 um instead of 1.5 um on the coarse pairs gained 1.9 fF at ff but took the ratio to 4.47%. The fine fingers of bits 0 and 1 were first res_generic_po and are res_high_po in the cell kept.
2. The whole trim behind one data switch a side (B), PAD, a series resistor, one switch and then a fixed finger with the coarse and fine fingers to the rail. It has two pad-side nets a side and reads 20.7 to 29.3 fF, but the switch's source sits I times 400 to 1000 ohm above its rail, and dV/dI over V/I read 0.97 to 2.0 across levels and corners (pull-up mean 1.20 with a 66.8% deviation), with the leg at 53.7 to 60.6 ohm. Holding that term to a couple of percent needs about 30 mV across the switch, a pfet of roughly 180 um. A larger series resistor (600 ohm) hides the trim node better but left the ss pull-down at 1267 ohm at code 511, out of range. Discarded.
3. Finger-end enables with the data switches at the rail (C), every coarse finger res_high_po. A disabled finger shows the pad one enable drain, but while a side is off the enabled pairs' channels, middle nodes and data drains sit in front of the off switches: 28.5 to 38.7 fF with ss the worst, 19 pad-side nets a side, and 93.9 um of pfet on PG against 28.8 um. Balanced pairs (PG 36 um) read 4 to 6 fF more. Four coarse fingers with a five-bit fine network of 430 to 570 ohm behind the fixed switch cut it to 21.6 to 29.3 fF, but that network degenerated the switch as in B (pull-up ratio 22% from its mean). Discarded.
4. A with the coarse switches' drive gated by their enables (D). Each coarse finger has one switch at the rail, driven from PG or NG through a pass gate while enabled and held off by a keeper while disabled, with an inverter for the enable polarity the cell lacks, and bits 7 and 8 as single strips. It reads 19.8 to 22.8 fF and meets every trim limit (pull-up ratio within 3.52% of its mean, least fine range 1.50 coarse steps), with seven pad-side nets a side. It adds 40 transistors a segment and delays the pad edge by 1.4 to 13 ps depending on the corner and code (6.5 ps at tt and 12.3 ps at ss on the fall, one segment against the same cell with its coarse gates tied to PG and NG); larger pass gates and a 1 um inverter and keeper did not shorten that. It is not drawn yet, and it is the next candidate once its device count and edge delay have had their own review.

The same stage check found the cell before these on a code that is not monotonic within its search: at ff_rc_high its pull-down fine bits 0 and 1 together weigh 2.95 units of bit 0 against 2.71 for bit 2, so 96 steps of the fine code go the wrong way (`python3 -m voltlaunch.trimsweep --corners ff_rc_high --stored-ratios` on that cell). The cell kept has none at any corner or crossing.

**Pad trunk over its capacitance budget.** The first drawn trunk of out_stage, met4 9 um wide under met5 7 um wide with met3 landings across the gap to each pair of PADs, had 82 fF to substrate a leg against the 60 fF budget, and met5 alone 12 um wide with tabs overhanging the PADs still had 72 fF. Magic counts the fringe of every layer edge, including the edges of met4 and met5 over a PAD of the same net, so each added layer and each overhang cost capacitance. The trunk is now met5 alone, 7 um wide, with met4 and the vias kept 0.25 um inside each PAD: 56.9 fF a leg. The figures are Magic's extraction of the flattened stage (`extract all`, `ext2spice cthresh 0`) built around a segment of pins and strips only, less the 16.9 fF of its PAD pins.

**Drawn segment doubles its pad capacitance.** The first drawing of seg_out (`layout/seg_out.py`) is clean in the kit's DRC deck, in Magic's full rules and in LVS, but its wiring adds as much pad capacitance as the whole schematic holds. We appended the capacitors of Magic's netlist (`signoff extract` on a scratch configuration, capacitance only) to the schematic (exploration script outside the repository) and ran `python3 -m voltlaunch.segcap --cell <that netlist> --corners tt`. It read 88.3 fF a segment against 44.3 fF for the schematic alone. With only the NU, ND and PAD wiring added it read 53.9 fF, and with only the wiring of the pairs' joined middle nodes 47.0 fF, so about 32 fF comes from the drain routes. Each coarse drain runs from its switch row up through the rows above (met3), across a jog band (met2) and up to its finger end (met1), and the rows are four deep on each side. A second drawing put every row beside its own fingers, with the rows mirrored in pairs and the fingers hanging from three NU lines joined by one vertical. It cut the drain wiring, but the 116 um vertical and the extra lines put about 14 fF on NU and 7 fF on ND, and it read 95.2 fF (97.7 fF with the vertical on met3). Jog lines at 1 um instead of 0.6 um read 89.3 fF. The first drawing is kept, with each drain crossing over to its finger end at the end's own height instead of in a jog band above the rows, which brings the rows 6 um closer to the fingers and reads 85.8 fF. The segment's capacitance as drawn was read at tt only.

**Pad node of the drawn stage over its budget.** With the first drawn segment the stage read 2.517, 2.304 and 2.721 pF on the pad node and -7.62, -8.28 and -7.20 dB of SDD22 at tt, ss and ff (`signoff sim signoff/out_stage.toml stage_ac --corner CORNER`, extracted), against the 1.1 pF and -12 dB rows and the -11 dB of the specification. Each segment had 32 fF of wiring on NU and ND, most of it a met1 spine of about 110 um on each side that joined finger sets at three heights of the cell. Removing the capacitors of NU and ND alone from the extracted netlist took the pad node at ff to 2.182 pF, and those of the long fingers' far ends only to 2.656 pF (`doc/out_stage_layout.md`).

1. Every short finger in one set under the NU and ND lines at the top, the switch rows below it, and each finger end routed from its highest row on met3 and met2: 11 fF a segment on NU and ND, and 2.150, 1.908 and 2.368 pF (-8.66, -9.49 and -8.16 dB) at tt, ss and ff. The finger ends of bits 5 to 8 gained a little, because rows 1 to 3 now reach their heads through 20 to 30 um of met3.
2. The fixed switches in four fingers instead of two, which lowered row 0 by 3 um, and the row taps 0.5 um from the met1 lines of the middle nodes instead of 0.2 um: 2.133, 1.891 and 2.346 pF (-8.72, -9.55 and -8.21 dB). This is the segment kept.

Keeping 1.3 um between long met3 routes of different nets moved the routes away from their drains and left the sum of Magic's capacitors on these nets where it was, so it was not simulated or kept. Folding the long fingers of bits 2 to 4 so that both heads sit at the top was not drawn. It needs three more columns a side, and all of their wiring was worth 0.065 pF at ff on the first segment, while each extra strip adds the model's head term of 590 ohm (0.4 to 2% of those fingers). What remains is the rows: the segment still carries 73 fF on the finger ends and middle nodes of bits 5 to 8 and 29 fF on the fixed-finger nets. Switches drawn right under their fingers would shorten those routes. The wiring of the middle nodes UE*k* and DE*k* is worth 0.076 pF at ff (removed in the same way), and most of it would go only if the schematic wrote the m > 1 pairs out one by one, each with its own middle node. Even with every wiring capacitor of the pull-up's nets removed the pad node at ff reads 1.925 pF, and 1.869 pF without those of the pull-down, so a drawing of this schematic alone is unlikely to reach 1.1 pF. The budget stays open.

The weight each net had on the pad node was measured on these segments. NU and ND sit 200 ohm from the pad and count in full, the finger ends of bits 5 to 8 and the fixed-finger nets nearly so while their switch is off, and the far ends of the long fingers hardly at all, because at 1.25 GHz 10 fF is 13 kohm and those fingers are 30 to 150 kohm. One fF in a segment is 24 fF on a pad node. We measured the weights by removing Magic's capacitors of one group of nets from the extracted netlist of the earlier segment (which had its finger sets at three heights joined by NU and ND spines) and running `stage_ac` at ff on the copy.

| Capacitors removed | Wiring a segment (fF) | Pad node at ff (pF) |
|---|---|---|
| none | | 2.721 |
| NU and ND | 32.1 | 2.182 |
| finger ends and middle nodes of bits 5 to 8 | 63.7 | 2.244 |
| UF1, UF2, UX, DF1, DF2, DX | 34.6 | 2.488 |
| finger ends of bits 2 to 4 | 46.4 | 2.656 |

The wiring column sums Magic's capacitors on each net of the group, so a capacitor between two nets of one group counts twice. On the second segment, removing the capacitors of every UE*k* and DE*k* in the same way takes the pad node at ff from 2.346 to 2.270 pF. Removing every capacitor of the pull-up's nets (NU, UF1, UF2, UX, UC*k*, UE*k*) gives 1.925 pF, and of the pull-down's nets 1.869 pF, so both sides weigh about the same.

3. The split-trim cell (`spice/seg_out.spice`), drawn with seven pad-side nets a side: the fingers hang from one PAD line at the top, the strips of bit 8 end right over their switch row and those of bits 6 and 7 reach the row under it on 10 um of met3, and the fine fingers and rail pieces sit near the rails (`doc/out_stage_layout.md`). It is clean in DRC and LVS, Magic gives its pad-side nets 45.1 fF a segment, 9.6 fF of it on PAD itself, and the stage reads 1.659 pF on the pad node and -10.66 dB of SDD22 at tt (`signoff sim signoff/out_stage.toml stage_ac --corner tt`, extracted). That is 0.47 pF below the second segment at tt but still over the 1.1 pF row, and 0.34 dB short of the specification's -11 dB. The largest pieces left are the PAD line across the 35 um cell with its 20 finger heads, the 15 um drain line of UC8 and its crossing of the PUB8 strip. ss and ff were not run.
4. The gated cell, where each coarse finger ends at one switch whose gate comes from PG or NG through a pass gate (`spice/seg_out.spice`). Its twelve strips hang together from a 17 um PAD line in the middle of the cell, and each coarse switch sits with its gate block right beside its finger end (`doc/out_stage_layout.md`). It is clean in DRC and LVS, Magic gives its pad-side nets 26.2 fF a segment, 6.2 fF of it on PAD, and the stage reads 1.152 pF on the pad node and -13.33 dB of SDD22 at tt (`signoff sim signoff/out_stage.toml stage_ac --corner tt`, extracted). That meets -11 dB and the -12 dB row at tt, but the pad node is still 52 fF over the 1.1 pF row. The cell grew from 35.05 to 41.455 um, because the switch of bit 8 and its block sit beside the strips, so each trunk is 460 um long. ss and ff were not run.

   Three faults of the first drawing of this cell were found by DRC and LVS of the segment alone (a configuration outside the repository that lists only seg_out). The switch of bit 4 on the pull-down was placed at the height of its finger's end head, right under the strip, and overlapped its poly and implants. Each bit 4 unit now sits 0.5 um below the rpm of its strip. The full-width enable buses ran over via stacks of other nets (PD6 on a VDD stack), so each unit now steps down until its bus, its supply stacks and its gate stack clear every met2 shape already drawn. The tap of the fixed pull-up switch was joined to the tap line of bit 7 across the end head of UC6, which shorted UC6 to VDD. Both fixed switches now reach the tap line of bit 5 on met3.

5. The gated cell with the coarse units of bits 5 to 7 at their own finger ends (`doc/out_stage_layout.md`). Each of these units moved in under the shorter strips outside its own, so that its drain line is one strip clearance plus the switch's own drains, and the PAD stack is 2 um wide instead of 4 um. Magic gives the pad-side nets 23.6 fF a segment, 5.9 fF of it on PAD. The trunk is 5 um wide instead of 7 um, and the replica's wiring copy follows the leg from 0.156 to 0.247 ohm. The stage reads 1.120, 1.139 and 1.166 pF on the pad node and -13.55, -13.41 and -13.21 dB of SDD22 at tt, ss and ff (`signoff run signoff/out_stage.toml`, commit 1ac29e6, extracted), with DRC, LVS, both wiring rows and the trunk_too_narrow fault holding, so it is still 20 to 66 fF over the 1.1 pF row. In the lane, `signoff sim signoff/lane.toml blocks --corner ff` on this stage printed a pad node of 1.166 pF and -13.21 dB of return loss (a copy of commit 9fd3a8e with this drawing), against 1.216 pF and -12.88 dB with the fourth drawing (a copy of 04f3b02 with the earlier layout scripts and replica copy).

   A further drawing went on from there (commit 10f4187): the pull-down's gate and middle-node stacks out of the band under unit 8, so that both units 7 sit right under unit 8 and both units 6 at their finger ends, the PAD line on the heads' top ends, and the trunk laid over the PADs with the rows 1.5 um apart. Magic gave the pad-side nets 22.3 fF a segment, and the stage read 1.096, 1.110 and 1.135 pF and -13.72, -13.62 and -13.43 dB, clean in DRC, LVS, the wiring rows and the fault. In the lane, however, `signoff sim signoff/lane.toml blocks --corner ff` stopped at the operating point of the short-channel pulse deck, where source stepping failed in all four runs and the bench refuses the transient fallback. It failed the same way with the replica's earlier wiring copy, while the earlier stage ran through with either copy. The netlists hold the same devices and match the schematic by LVS, so the difference lies in how the drawn netlist presents them to the solver, which was not found in the time. That drawing was taken back, and it is the next candidate once the pulse deck's operating point at ff holds on it. What is left on the pad-side nets after it is mostly the kit's res_high_po heads and the switches' own contacts, and the trunk's capacitance is mostly the fringe of its 458 um length, which the segment's width sets.

**Lane rows after extraction.** With the drawn stage's netlist in every bench that holds the driver (CI run of 24e7153), the driver bench's return loss went from -12.5, -13.0 and -12.1 dB on the schematic to -8.74, -9.56 and -8.24 dB at tt, ss and ff, and its pad node from 1.31, 1.21 and 1.38 pF to 2.12, 1.89 and 2.33 pF, so return_loss, met before, now misses the specification's -11 dB. The cause is the segment's own wiring, as in the entry above. The near-end P/N skew went from +7.2, +1.8 and -4.1 ps to +15.6, +14.0 and -12.9 ps, because the heavier pad node stretches the pull-up and pull-down edges by different amounts, and the long eye height fell from 340, 319 and 357 mV to 302, 281 and 312 mV with the eye width within 0.01 UI. Every other row stayed within its margin. The fix is a segment with far less capacitance on its pad side (fewer switched fingers on the pad, or the impedance trim moved off the pad path), which is not drawn yet, so the rows stand in `signoff/pending` with these figures.

## Benches and tools

**Clock buffers shorted in the first lane netlist.** tx_lane named its buffered clocks ck156 to ck1250 beside the ports CK156 to CK1250, and ngspice node names ignore case, so each clkbuf drove its own input net. The bench phase reached CK directly while CKB came through the buffer about 200 ps later, and the near-end pads showed leg N leading leg P by 120 to 150 ps (152 mV RMS of common-mode noise at tt) while the far end still had no errors. The buffered clocks are now clk and clkb nets, and every cell and level was checked for names that differ only in case.

**Co-simulation time reversal stopped the bench.** When ngspice rejects a time step that spans a 156.25 MHz clock edge already passed to Icarus, the d_cosim shim prints "Error: time reversal ... in Icarus Shim VPI" and goes on. The bench took every "Error" in the log as fatal, so the tt and ff lane runs of the first full sign-off run failed although their waveforms held zero near-end and far-end errors. The bench now counts these lines, prints the count as cosim_time_reversals, and still fails on any other error.

**Lane runs killed for memory.** Each lane run holds about 3.2 GB, and ten at once on the 24 GB machine lost three margin-scan cases to the kernel's out-of-memory killer. The scan runs at most three cases at once beside a sign-off run.

**A node named like a parameter.** On an instance line of more than about 100 nodes, ngspice replaced the node vdd with the value of `.param vdd`, which left drv_out's supply unconnected. tx_lane calls its supplies VPWR and VGND, and the driver bench calls its supply vpwr.

**ngspice ignores `m=` on a subcircuit instance** unless some kit nfet and kit pfet are each called with `m=` elsewhere in the deck, and a nested `m=` gives a wrong multiple (seg_out with m=24 drew 1.69 times one segment's current). The ffe_taps bench prints how many copies its loads really count and fails if that is not 24. drv_out writes every segment out and never multiplies a segment.

**Out of memory on the tap bench.** The first ffe_taps bench wrote out 144 selector and predriver copies and saved every node, and ngspice reached 7 GB. Saving only the needed vectors fixed it.

**Driver decks at ff started from no operating point.** At ff the pulse, swing and eye decks of the driver bench hold their latches by `.ic` and went to dynamic gmin stepping, which failed after about 1100 iterations. ngspice then fell back on true gmin stepping, which reported "completed" on a state that is no operating point (both pads and both far-end nodes at 0.982 V and 0.89 A drawn from vpwr), and every ff transient started from it. The far end of the short eye carried an offset that decayed from 17 mV at 6 ns to nothing by 40 ns, and the short eye height at ff read 700 mV against 695 mV from the true operating point (`signoff sim signoff/lane.toml blocks --corner ff`, schematic). A four-code probe of the replica sweep now marks such a corner, whose decks take source stepping, and a deck whose log shows true gmin stepping, failed source stepping or a transient operating point fails the bench (`doc/run_cost.md`, fifth round).

**Driver bench over its CPU budget.** The plan gives `blocks` 20 CPU-min a corner. Three rounds of `doc/run_cost.md` took it at ff from 2967 to 2627 CPU s (first round, operating points), from 46 to 25 CPU-min in CI (third and fourth rounds, the bench without the long-channel pulses and the clock buffers' output nfets at L 0.18 um) and from 27.6 to 24.7 CPU-min in CI (fifth round, the operating points at ff), schematic. In the CI run of 5baba0f it took 20.2, 19.0 and 24.7 CPU-min at tt, ss and ff, nine benches at a time. The eye deck is 60 % of it, and on 40 ns cuts its ff transient shows no Newton failures, only more steps after the bench's edges, spread over the clock buffer, the driver and the taps (sixth round). The settings that saved time there moved the far end by 37 mV or more and were not kept, so the budget stays open.

**Lane transient cost.** Each kit transistor expands into its own copy of the binned models, so the first whole-lane deck spent minutes in subcircuit expansion and then minutes in gmin stepping for its operating point, and its transient ran at about 0.1 s a time point with Sparse and a 10 ps step ceiling. The lane deck now skips the operating point (supplies ramp from zero), uses KLU and a 25 ps ceiling, which cut the driver's transient time by about 60 % in a 4 ns test, and saves only the vectors it writes.

**Channel transient cost.** The first ladder with loss branches on every section had 3013 elements and took 108 CPU s for 160 ns. Lumping the loss on every third section, with the plain L and C reduced by what the branches add at 1.25 GHz, brought it to 1393 elements and 36 s.

**Overflow in the channel's analytic response.** The inverse FFT gave NaN at a 1 ps step because the ABCD entries overflow far above the ladder cutoff. The cascade is now renormalised after every stage.

**Negative inductance in the package lumping.** Lumping the package trace's loss made the lossy section's inductance negative. Each line now shrinks its lump group until L and C keep a quarter of their plain value, which leaves the package with loss on every section.

**Timestep too small at a PULSE breakpoint.** A 160 ns setup and hold run of ser2 stopped with ngspice's default step ceiling. The benches cap the step at 10 to 25 ps.

**PWL times rounded.** Source times written with four significant digits were rounded to 10 ps beyond 100 ns and moved the setup and hold offsets. They are written with eight digits.

**gmin leakage floor in the gm/ID tables.** The long pfet's gm/ID read 0.001 to 4 at low VGS because the default gmin of 1 pS adds about 1 pA/um of current. The gm/ID decks set gmin to 1e-18.

**Two Icarus co-simulations in one ngspice.** A behavioural stand-in of the data path in a second d_cosim instance stopped the run ("This VVP simulation has already run"), because one ngspice process can hold one Icarus simulation. The stand-in uses XSPICE gates instead.

**Segment sweep slowed tenfold.** ngspice kept a plot of every DC analysis of the 512-code loop. The sweep deck destroys the plots after each code.

**gmin stepping at every point at ff.** A wide nfet at L = 0.15 um with about 12 mV across it needed gmin stepping at every sweep point at ff and -40 C. The pull-down moved to L = 0.2 um, which also helped its ratio spread. The ff sweeps still take about five minutes.

**Start-up glitch in the pulses.** The latches of ffe_taps that hold at the operating point have two solutions, and a `.nodeset` was lost when ngspice fell back on gmin stepping, so a glitch left a tail of up to 185 mV at the far end that differed per tap. Every pulse run sets `.ic` on each latch to the all-low state.

**Second run of one deck from a wrong state.** After `alter`, the next `tran` of the pulse deck began from a state that was not an operating point (pad at -60 mV with 1 V across the channel). The deck runs `reset` before each later run, then the alters.

**Pulses with a baseline error passed the model.** The first transistor pulses of the long channel started at 270 mV and ended at 39 mV and gave a -680 mV eye. The model now refuses a pulse file that starts or ends beyond 5 % of its peak.

**An inverted preset won the search.** The eye took the sign of the largest peak of h, so a preset with pre 15 and main 9 (the data inverted and a UI early) scored well. Preset eyes now take the main tap's sign.

**Vertical eye closure read on a flat eye.** The driver bench read the short channel's mean amplitude at the phase where the eye opening peaked. With the short preset the opening is flat within 10 mV over half a UI while the mean levels still rise through it (742 to 974 mV at tt), so a few mV of difference between two runs moved that phase by 0.4 UI and vec_short from 1.0 to 3.3 dB at tt (schematic: the blocks bench of the CI run of c4b3401, then `signoff sim signoff/lane.toml blocks --corner tt` with the transient tolerances of the run-cost page). The mean amplitude is now read in the middle of the widest run of open phases (blocks.eye_centre). Read again from the saved eye waveforms, it gives 3.08 and 3.00 dB on those two tt runs and 3.07 and 3.10 dB on the ss and ff eyes of the c4b3401 CI run; the CI run of 43a76be printed 3.00, 3.07 and 2.96 dB.

**Start pulse on a clock edge.** In the calibration loop bench, the start pulse moved on rising clock edges, a race with tx_cal's sampling. It moves on falling edges.

**The lane benches stopped in their figures on a name clash.** The margin scan gave `corner.lane` a keyword `model` to leave out the pulse deck, and inside `lane` that keyword hid the `model` module, so `model.Preset` of the stored preset raised `AttributeError: 'bool' object has no attribute 'Preset'` after both decks of every `lane_long` and `lane_short` run had ended. The CI run of fef83a7 met it at every corner and ended SIGNOFF FAIL on the lane rows. No test reached that line, because the scan's cases skip the model and the lane tests stop before the decks. The keyword is now `with_model`, and the figures of a run are one function (`corner.model_figures`), which computed the lane figures again from that CI run's waveforms and pulse files.

**The drawn stage's AC bench ran out of time at ff.** With every bench of the lane started at once, `stage_ac` at ff wrote its deck and then waited in the memory ledger at the driver decks' priority while the lane decks kept the memory, until signoff stopped it at its 30-minute limit (CI run of fef83a7; at tt and ss it ran in 27 and 28 CPU s). The calibration bench at ff met the same end: its 600 ohm loop deck waited from 02:34 until the bench's 30-minute limit, so cal_rout and cal_out_of_range had no value at ff. The decks of both short benches now book ahead of the lane decks (`memory.SHORT_PRIORITY`), so they run as soon as 0.9 or 1.4 GB is free. `signoff run signoff/out_stage.toml` ran with the stage's part of this mend and measured every corner; the calibration's part was not run in CI before the stop.

## Logic

**Part-select of a function call.** Icarus 13 refuses `unroll(state)[31:0]`. The word generator assigns the result to a 39-bit net and selects from that.

**Reset never fired in the first tx_ser32 testbench.** A variable initialiser makes no event, so the asynchronous reset did not trigger and d16 read unknown at 0.1 ns. The testbench starts rst_n unknown and drives it low at time 0.

**Reset test found 360 unknown bits.** rst_n started at 0, so the asynchronous resets saw no falling edge before the first sample. The test starts rst_n unknown and drives it low at 0.5 ns.

**Incomplete always_comb is no latch in read_slang.** Yosys with read_slang turns an incomplete `always_comb` into a combinational loop rather than a latch cell, so a search for latch cells alone would pass a latch. The synthesis check also fails on loops and on what Yosys `check` reports, and `tests/cases/latch_probe.sv` is its test input.

**Calibration with one table reported a failure.** With no pull-down table the fixed step-2 answer always ends at code 0 with cal_fail, so a good pull-up read as failed. The calibration wrapper prints the step the run ended in, and only a step-1 failure counts in that mode.

**Setup slack of the routed logic at the slow corner.** Three runs of the OpenROAD flow on tx_ctrl are recorded (the stock flow with `flow/config.mk` in `build/flow`, ss at 1.60 V and 100 C, ff at 1.95 V and -40 C, 5% derate). In the first, the stock flow mapped the segment map's preset sums (`main_end`, `cancel_end`, the check for 24) onto the kit's full and half adder cells, and port budgets counted from the clock at the port. After the tree the worst setup slack was -5.0 ns, on the path from `preset_sel` through the sums and the `settled` compare into `seq.timer` and `reg_rdata[10]`, and we stopped the run in global routing, where repair made no progress. In the second, with `ADDER_MAP_FILE` empty so that ABC maps the sums to plain gates, the worst register path of the synthesised netlist read 10.8 ns at slow instead of 18.6 ns, and the routed block had -0.93 ns at slow (`reg_rdata[10]`, the combinational read of `settled`) and -0.09 ns on d16, with +0.097 ns of hold at fast and no route violation. Both misses were the clock tree's 0.5 to 1.3 ns insertion delay charged against an output budget. In the third, the port budgets count from the mean clock arrival at the registers once the tree is built (`at_mean_arrival` of signoff's `sdc.tcl`), timing repair runs after the tree with the constraints read again (`flow/post_cts.tcl`), and the core starts at 30% utilisation. It gave +0.080 ns setup at slow and +0.110 ns hold at fast with no route violation. The committed flow adds one free site beside each cell, which took the router from 9.6 to 5.5 minutes (`doc/flow.md`).

**Setup slack after the user word and the idle set.** With the user word selected by a mux after the pattern register and the segment map's idle set, the flow missed setup at slow by 0.80 ns on `reg_rdata[10]`, the combinational read of `settled` through the map's sums, its select and the compare of all 144 selects, and by 0.50 ns on d16, where the word mux stood between the word-clock registers and the 32:16 stage's capture on the half clock (run at 619962a). The user word is now loaded by the word source's own register (`tx_prbs`), so the path into tx_ser32 is as before, and `settled` and `sum_ok` are registered in tx_regs before the read port, which shows them one word clock later. The run at cc52dd7 met setup with +0.125 ns at slow.

## The lane and calibration decks lost their RTL under a checkout path with capitals

A run of `.ci/run` on a clean clone under `/tmp/ciD` ran every `lane_long`, `lane_short` and `cal` deck without its Icarus half: ngspice lowers the case of a `.model` line, its quoted strings too, so the d_cosim model named `/tmp/cid/.../lane_source.vvp`, which is not there, and the deck ran with zero co-simulator ports until `runs.check_log` refused its log. The lane decks ran their whole 21 minutes first. Fix: the decks name the image relative to the folder in which ngspice runs (`runs.cosim_image`), and a path that would still hold a capital is refused before the run (`tests/test_runs.py`). The lane and calibration benches were not run again after the fix.

## The gated segment's pulse deck finds no operating point at ff

In the same run the `blocks` bench at ff stopped in its short-channel pulse deck: source stepping failed at every one of its four operating points, and the deck refuses what ngspice falls back on. Outside the bench, on that deck's operating point alone (the ff pulse deck of that run, extracted output stage, other blocks schematic, with `op` in place of its transients; 4.7 GB and about 470 s each), plain Newton with dynamic gmin stepping, dynamic gmin stepping alone and source stepping with 1000 iterations failed the same way, and the true gmin stepping after them ends on a state that earlier proved to be no operating point (`voltlaunch/pulses.py`). Fixed-step source and gmin stepping were started and stopped before an answer.

Cause and fix. On the base run of that pulse deck alone, with a 0.6 ns transient after its operating point (ngspice by hand in a scratch folder, 3.6 GB and 1 to 3 minutes each), source stepping failed with KLU and device bypass on, with 400 iterations a step (itl2), with a fixed ladder of 50 steps, and with rshunt at 1e12 ohm. It reached the operating point with ngspice's sparse solver in place of KLU, with device bypass off (380 iterations), and with the default tolerances, whose bypass is off as well; it also reached it with the ff models at 27 C and with the tt models at -40 C, so only the ff models at -40 C with bypass on failed. The transient operating point that ngspice falls back on is no operating point here: from it the far-end differential moved by 4 to 6 mV in the first 0.2 ns, before the clock starts, while from the operating point that source stepping reached with bypass off it stays within 10 uV (-0.94109 V) and equals the sparse solver's. A deck that takes source stepping now turns device bypass off (`pulses.control_head`, `runs.TRANSIENT_OPTIONS_NO_BYPASS`). Bypass off costs about 27% of the transient (58 s against 46 s for the 8.2 ns base run at tt) and the sparse solver about 120% (100 s), so the cold decks keep KLU and only the cold decks lose bypass.

## The pending list was refused for a reason of two words

The CI run of 17ef5e8 ended after 3 minutes: `signoff` refused `signoff/pending` because the row `lane:spec:return_loss_room` gave `as return_loss` as its reason, and a reason needs three words or more. The lane configuration ran nothing, and only the drawn stage's configuration was judged. Fix: the row gives its full reason. A run of `signoff run signoff/lane.toml --only logic` reads the list before anything else and now passes that point.

## P/N skew at the pads on the gated segment's drawn stage

The CI run of e97c680 reads -9.1, +11.1 and -4.9 ps of near-end P/N skew at tt, ss and ff on the long channel and +9.0, +11.6 and +4.4 ps on the short one (`lane_long` and `lane_short`, largest of 141 transitions, extracted stage), and the CI run of 5e62164 -9.1, +9.9 and -4.9 ps on the long one, against the plan's 3 ps at ss.

Attempts 1 and 2. The predriver's input nfet went from 0.61 to 0.66 um, which took the drv_out transient at tt from 13.2 to -1.9 ps on the split segment (39c0896, `spice/predrv.spice`). The gated segment took the pad node from about 2.1 pF to 1.15 to 1.22 pF, which took the lane at ss from -13.6 ps (switched-finger stage, CI run of fef83a7) to +11.1 ps.

A wrong reading, now corrected. After attempt 2 this entry said that the skew had opposite signs at tt and ss, so that no fixed trim could serve both corners. That was read from the sign of the largest skew alone. Split by the sense of P's transition, the same waveforms tell another story. We ran `signoff sim signoff/lane.toml lane_long` at tt, ss and ff on b9c54bd (extracted stage) and read the near-end pads with a scratch script from 40 ns (tt) or 45 ns (ss, ff) to the end, 131 to 138 transitions. At all three corners the rising pads cross mid-swing later than the falling ones, on both legs alike:

| Corner | P rising, mean (range) | P falling, mean (range) | Leg offset |
|---|---|---|---|
| tt | +7.8 (+6.0 to +8.9) ps | -7.6 (-9.1 to -5.7) ps | +0.1 ps |
| ss | +8.0 (+4.8 to +9.9) ps | -7.8 (-9.5 to -4.1) ps | +0.1 ps |
| ff | +3.3 (+1.2 to +4.8) ps | -3.3 (-4.9 to -1.2) ps | 0.0 ps |

So a worst skew of -9.1 at tt and +9.9 at ss is the same edge offset of about 8 ps, seen on a falling and on a rising P. The spread about each mean follows the pattern. At ss, transitions inside an alternating run (0101) read about 3 ps less than all others, and each group spreads by about ±1 ps. The lane benches now print the two means' half difference and half sum beside the skew, as `pn_edge_offset_ps` and `pn_leg_offset_ps` (`measure.skew_offsets`, dfe7a29).

Attempt 3 changed the predriver's sizes in the whole lane. Each size set ran as a scratch copy of the ss, tt or ff lane deck of b9c54bd (extracted output stage, every other block its schematic), with only `predrv` changed and written on the kit's own subcircuits (ngspice by hand, one thread a deck, about 18 CPU-min each). A copy at the old sizes gave the same means and ranges as the bench's own waveforms, to the 0.01 ps the script prints. Edge offset and largest skew at ss, with tt where it ran:

| Change from 0.66 / 2.40 / 2.00 / 1.50 um (XAN / XBP / XPGN / XNGN) | Edge offset ss | Largest ss | Edge offset tt | Largest tt |
|---|---|---|---|---|
| none | +7.9 ps | +9.9 ps | +7.7 ps | -9.1 ps |
| XAN 0.80 | -5.1 ps | +11.4 ps | -0.7 ps | +2.5 ps |
| XAN 0.745 | -0.7 ps | +6.0 ps | +2.4 ps | +3.8 ps |
| XBP 3.0 | -15.1 ps | +22.9 ps | | |
| XBP 2.605 | -1.1 ps | +6.3 ps | +1.0 ps | +2.6 ps |
| XPGN 2.6, XNGN 1.95 | -19.8 ps | -29.2 ps | -9.4 ps | -12.9 ps |
| XPGN 2.17, XNGN 1.63 | -1.9 ps | +7.3 ps | +2.0 ps | +3.8 ps |
| XPGN 2.5 | -6.2 ps | -14.1 ps | | |
| XNGP 3.6 | -9.3 ps | -18.7 ps | | |
| XNGN 1.9 | -2.8 ps | +7.6 ps | | |
| XNGN 2.2 | -8.2 ps | -14.2 ps | | |
| XPGN 1.91, XNGN 1.89 | +0.9 ps | +3.7 ps | +4.0 ps | +5.4 ps |
| XPGN 1.65, XNGN 2.25 | +6.8 ps | +9.1 ps | +8.6 ps | +12.4 ps |
| XPGN 1.46, XNGN 2.57 | +14.6 ps | +20.0 ps | +14.4 ps | +21.5 ps |

Every size removes the edge offset at some width. The largest skew, though, is set by how far the alternating transitions sit from the others. Every single change that moves the rising edge earlier moves the alternating transitions 1.15 to 1.8 times as far as the rest, so the 2.9 ps gap at ss grows to 4 ps and more by the time the offset is gone. The likely cause, which no run has separated, is that an earlier rising edge also widens each single-bit pulse, and the next edge then starts further from mid-swing. The pull-down taken off sooner (XNGN wider) with the pull-up turned on a little later (XPGN narrower) kept the gap nearest where it started, at 3.4 ps. Taken further, that pair slows the pull-up too much, as the last two rows show. The sizes kept are XPGN 1.91 and XNGN 1.89 um (dfe7a29). The scratch copy at ff with these sizes read an edge offset of +0.9 ps and +2.0 ps at worst. `signoff sim signoff/lane.toml lane_long --corner ss` on dfe7a29 then read -4.1 ps, an edge offset of +0.93 ps and 6.65 mV of common-mode noise, against +9.9 ps and 6.51 mV before. Its window starts earlier than the scratch script's, so its worst is 0.4 ps above the scratch figure. Every knob moves the offset at ss about 1.5 times as much as at tt, while the offset was the same at both, so tt is now the larger at about 5 ps. The drv_out transient, fed by ideal tap lines (R24), moved from ±1.9 to ±9.0 ps at tt (`make drv-tran`, dfe7a29). The stored presets are unchanged (`make presets`). The output stage's energy at tt went from 10.23 to 10.08 pJ/bit (`make sel-energy`), as the pull-down now overlaps the pull-up for less time.

The CI run of 7cefaa5 read +5.4, -4.1 and +2.0 ps on `lane_long` at tt, ss and ff, with edge offsets of +4.0, +0.9 and +0.8 ps, and 4.1, 6.7 and 2.7 mV of common-mode noise (7.1, 6.5 and 4.0 mV before). On `lane_short` it read -4.5, -8.7 and +1.8 ps with edge offsets of +3.7, -0.7 and +0.5 ps, and 3.5, 7.4 and 2.8 mV (5.8, 6.3 and 3.5 before). On the short channel the pattern's share at ss is larger than on the long one, and its common-mode noise at ss rose by 1.1 mV, still far inside the 17.5 mV limit. What is left is the pattern's share at ss, about 3.4 ps either side on the long channel when the offset is centred. A fixed predriver trim can't remove it. Pull-up and pull-down edges of the same shape at the pad are needed, so that an earlier edge does not also change the next one's start. The item stays in `signoff/pending` as pn_skew_ss with three recorded attempts.

## Lane decks killed for memory outside CI

After the CI run of e97c680, `make crossed-seg crossed-drv crossed-cal`, `make cm-skew-run` and `make margin-scan` at ss and at ff (three workers each) were started together on the same machine. The lane decks of the scans and of the skew run book 4.4 GB each in the memory ledger, but the segment sweeps and the drv_out transients of `voltlaunch.trimsweep` start ngspice without a booking, so the ledger let through more than the machine holds and the kernel's out-of-memory killer ended thirteen lane decks within about ten minutes (ngspice exit -9, 4.3 GB each, as the kernel log reports), among them both decks of the skew run. The crossed runs finished, the two scans and the skew run were stopped, and the ss scan was started again alone with four workers. `trimsweep.run_ngspice` now books its decks in the ledger (598d50b), and since the decks run on shared model cards a lane deck holds 0.25 GB in place of 4.3.

## Lane runs over their CPU target on the gated segment

The gated segment doubled the drawn stage's transistors, and in the CI run of e97c680 a lane run took 25.6 to 31.9 CPU-min a corner against 25, and `blocks` 28.4 at ff against 20. Six rounds of solver settings, operating-point paths and step ceilings had found no cut that kept the waveforms, and we took fewer transistor instances to be the only lever left. The cause was in how the decks used the kit. Its transistor subcircuits hold every binned model card, so each instance carried a private copy of 40 to 48 cards, and the device load spent nearly half its time reaching into them. The decks now run the kit's transistors on card sets shared by type, width and finger count (`voltlaunch/fetcards.py`), with the same time points, iterations and figures, and at tt the lane run took 1098 CPU s against 1749 and 0.25 GB against 4.23. In the CI run of 5e62164 every lane run took 16.9 to 21.2 CPU-min a corner, `blocks` 13.7 to 19.4, and `make check` 41 minutes against 88 (`doc/run_cost.md`).

## Calibration kept running after the sequencer left CAL

Clearing enable or writing recal while `tx_cal` searched took the sequencer to IDLE or RESET, but `tx_cal` only ever listened to its start pulse, so it went on with the replica on, the reference switch closed and the comparator strobed through IDLE and RESET, and through FAIL after the sequencer's own time-out in CAL. `tx_seq` now drives `cal_run`, high only in CAL, and a busy `tx_cal` that sees it low returns to its reset state on the next word clock. One logic bench case clears enable in each of the two steps of a search, another writes recal in the first step, and both check that the controls are quiet within three word clocks and stay quiet. On the earlier RTL both cases fail with the replica, the reference switch and the strobe still on three clocks after the write. With the fix the logic bench runs 23 cases with no failure, and the flow still routes with no violation (`signoff sim signoff/lane.toml flow` at 49c4600: setup slack +0.063 ns slow, hold +0.102 ns fast, where the worst setup path is the d16 output port).

## make lane on a fresh clone found no drawn stage

The README's first command, `bash .ci/run --setup-only && make lane`, failed on a fresh clone, because `make lane` went straight to `signoff sim` and the lane reads the drawn stage's GDS and the project's netlist of it from `build/layout`, which only `make layout` or `make check` had built. `make lane` now depends on `layout`, `rtl` and `channels`. On a fresh clone of 4eb3838 with an empty HOME the two commands ran through in 17 min 20 s with every row of `lane_long` met at tt.

## Final tap muxes too weak for the tap-line ladder

With the tap lines modelled as RC ladders in `drv_out` (one tap a column, each leg's columns fed at their middle), each line carries about 860 fF against the 430 fF that the final mux's line driver had been sized for. At ss the driver bench's short pulse deck (`signoff sim signoff/lane.toml blocks --corner ss` on 67f8f27) then read a 20-80% edge of up to 179 ps rising and 156 ps falling at the farthest selector output, against 115 and 86 ps with the lumped 54 fF (the same deck on the circuits of 4eb3838). The rising line, pulled up by the 4.3 times wider P4, came through up to 22 ps ahead of the falling one, so leg P's mean arrival stood -28.8 to +23.4 ps from leg N's. The geometry had no part in it: averaged over the rising and the falling event the offset was -2.8 ps, the same as at the lines' entry. N4 and P4 are now twice as wide (46 and 200 um), which left the two lines -8.3 to +2.0 ps apart at the entry and leg P's arrival -6.9 to 0.0 ps from leg N's at ss (-9.6 to +6.3 ps with the lumped load), and the far edges at up to 158 and 117 ps (9af17f7).

## Even and odd UIs of unequal length at ss

The far-end crossing jitter of the lane runs (`make jitter-table` on the CI run of 948607a, `doc/jitter.md`) shows the even UIs 40.8 ps shorter than the odd ones at ss on the long channel and 36.0 ps on the short one, and 17.6 and 11.4 ps longer at ff, against +3.3 and -0.6 ps at tt. The plan allows the 1.25 GHz clock a duty-cycle error of 0.03 UI (12 ps). The near-end pads show the same split, and so did `signoff sim signoff/lane.toml lane_long --corner ss` on 25f3fc0, with the lumped tap lines and the fourth drawing (-36.3 ps), so it is older than the tap-line ladders and comes from the lane's clocking, not from the channel.

The driver bench's pulse deck at ss places it in the final muxes. A one-bit pulse on MAIN, which the muxes send in the clock-high slot, is 366 to 372 ps wide at the selector outputs, while the pulses on PRE and POST, sent in the clock-low slot, are 404 to 407 ps (the selector files of `blocks` at ss in the same CI run). A high and a low slot add up to 774 ps rather than 800, so the delay through the muxes depends on which clock edge switches them, which points at the CK and CKB drive of the muxes (the output stage of `clkbuf`, with its nfet at L 0.18 um since the fourth run-cost round) rather than at the tap lines. At tt the two slots are 393 and 397 ps, at ff 406 and 397 ps.

The eye width at ss is still 0.84 UI and every row holds, so the item stands in `signoff/pending` (clock_duty_ss). The fix is to match the rising and falling edges of CK and CKB at the muxes at ss, which was not tried here.

## Enable strips' end contacts 0.09 um inside npc

In `layout/seg_out.py` the npc over each row's enable strips stopped 0.04 um past the poly, and the poly ended 0.05 um past its last contact, so the end contacts had 0.09 um of npc on the strip's axis against the kit's 0.1 um (licon.15): the kit's full KLayout deck with its front-end checks reported four a segment, 192 on the stage, on the drawn shapes of 7bd80d3, where the sign-off's DRC had passed. The npc now reaches 0.1 um past every contact of the strips, the full deck reports no licon.15 on 8c88fe6, and the project's netlist of the stage is the same file as before. `tests/test_layout_seg.py` checks npc round every poly contact of the segment.
