# voltlaunch transmitter lane

voltlaunch is one 2.5 GBd NRZ transmit lane for a Fibre Channel host bus adapter, in the style of a 32GFC host port, on SKY130 at 1.8 V. A 32-bit word at 78.125 MHz is serialised by an RTL 32:16 stage and a static-CMOS 2:1 mux tree, retimed into a three-tap FFE, and driven out by a source-series-terminated driver of 24 equal segments per leg. Every segment follows the pre-cursor, main or post-cursor stream with either sign, so the same segments set the FFE weights and the swing, and a leg always presents 24 segments in parallel to its pad. Two replica segments and a clocked comparator trim the segment resistance against a 1200 ohm reference resistor on the board. No compliance with any standard is claimed.

```
 word[31:0] 78.125M        d16 156.25M       d8 312.5M      d4 625M      E,O 1.25G
 --> tx_ser32 (RTL) --> mux16to8 --> mux8to4 --> mux4to2 --> ffe_taps
                        (8 ser2)     (4 ser2)    (2 ser2)      | pre, main, post
                                                               | true and complement, 2.5 Gb/s
        seg_sel x24 -> predrv x24 -> out_stage, seg_out x24 (leg P) --> pad_p --+
        seg_sel x24 -> predrv x24 -> out_stage, seg_out x24 (leg N) --> pad_n --+-- channel --> 100 ohm
 clkbuf per clock domain, fed by bench phases with real edges
```

The IP comes in three parts:

| Part | Source | Contents |
|---|---|---|
| `tx_lane` | `spice/levels/tx_lane.spice` | clock buffers, mux tree, `ffe_taps` and `drv_out` (selectors, predrivers and the drawn `out_stage`) |
| `cal_front` | `spice/levels/cal_front.spice` | two replica segments, the reference switch, `vref_div` and the comparator `cmp_sa` |
| `tx_ctrl` | `rtl/tx_ctrl.sv` | registers, bring-up sequencer, calibration FSM, pattern generator, user word input, segment map and the 32:16 stage |

## Design

The mux tree is one cell, `ser2`, used at 16:8, 8:4 and 4:2. The 4:2 stage delivers the half-rate streams E and O, and `ffe_taps` turns them into the pre, main and post streams at full rate, each in a true and a complement version of matched delay. Every segment's selector (`seg_sel`) passes one of these six lines, picked by one-hot static selects, to its predriver and output segment. Leg N uses the same selects with true and complement exchanged, so both legs switch on the same edge.

A segment is a pull-up and a pull-down of about 1200 ohm each, so 24 in parallel make 50 ohm. A preset gives segment counts: n_pre on the inverted pre stream, n_main on the main stream, n_post on the inverted post stream, and n_cancel pairs of +main and -main, with n_pre + n_main + n_post + 2 n_cancel = 24. The tap weights are the counts over 24. The cancel pairs lower the swing without changing the output resistance. With FFE off, 17 segments follow +main and 7 follow -main (main 10, cancel 7), which launches 2 VDD (10/24) 100/(100 + 2 Rout), 750 mVppd at 1.8 V and 50 ohm.

The pull-up and pull-down resistance of every segment is trimmed by two 9-bit codes, which the replica and both legs share. Each side of a segment is a fixed poly finger with its data switch, four fine fingers behind that switch (bits 0 to 3) and five coarse fingers on the pad side (bits 4 to 8), each coarse finger with one switch at the rail that follows the data while its bit is set and is held off while it is clear, so a disabled finger shows the pad only an off drain (`doc/seg_out_trim.md`). The pads see the channel through 200 fF of pad and ESD capacitance each, which the channel models hold.

## Operating conditions

| Condition | Value |
|---|---|
| Supply (VPWR, VDD of `cal_front`) | 1.71 to 1.89 V, 1.8 V nominal |
| Temperature | -40 to 105 C |
| Data rate | 2.5 GBd NRZ |
| Word clock | 78.125 MHz, 32 bits a word |
| Load | 100 ohm differential at the far end of the channel |
| Reference resistor on ZQ | 1200 ohm to ground |

The lane is signed off at the three corners below, which `signoff/lane.limits.toml` sets. A corner that names no resistor or capacitor corner uses the typical ones.

| Corner | Process | Supply | Temperature | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.80 V | 25 C | typical | typical |
| ss | ss | 1.71 V | 105 C | high | high |
| ff | ff | 1.89 V | -40 C | low | low |

## Analog ports of tx_lane

| Port | Direction | Width | Clock domain | Function |
|---|---|---|---|---|
| D0 to D15 | input | 16 | CK156, falling edge | half words from `tx_ser32` (`d16[j]` on Dj) |
| CK156 | input | 1 | | 156.25 MHz clock of the 16:8 stage |
| CK312 | input | 1 | | 312.5 MHz clock of the 8:4 stage |
| CK625 | input | 1 | | 625 MHz clock of the 4:2 stage |
| CK1250 | input | 1 | | 1.25 GHz clock of `ffe_taps` and the final 2:1 muxes |
| PADP, PADN | output | 2 | 2.5 Gb/s | differential pads, 50 ohm a leg after calibration |
| S*k*\_*tap* | input | 144 | static | select of segment *k* (0 to 23) on tap line *tap*, one-hot a segment |
| SB*k*\_*tap* | input | 144 | static | complement of S*k*\_*tap* |
| PUB0 to PUB8 | input | 9 | static | pull-up trim code, active low (PUB*k* is the complement of bit *k*) |
| PD0 to PD8 | input | 9 | static | pull-down trim code, active high |
| VPWR | supply | 1 | | 1.8 V, 1.71 to 1.89 V |
| VGND | supply | 1 | | ground |

The tap lines are PRE_T, PRE_C, MAIN_T, MAIN_C, POST_T and POST_C, in that order within a segment's selects. Bit 6*k* + *i* of `tx_ctrl`'s `sel` bus drives S*k* on the *i*-th line, and `sel_b` drives SB*k* in the same way. `tx_segmap` never selects PRE_T or POST_T, because the pre and post taps always carry a minus sign. The supplies are named VPWR and VGND because ngspice replaces a node named like a `.param` (vdd) on an instance line of more than about 100 nodes.

### Clock phases

Each clock input feeds one `clkbuf`, which makes the true and complement clock of its domain. The benches drive every clock from a 50 ohm source with 50 ps edges and a 50 % duty cycle. The phases are given as the delay of each rising edge after a rising edge of CK1250, and they put each data change half way between capture edges at tt (`voltlaunch/phases.py`).

| Clock | Frequency | Rising edge after CK1250 |
|---|---|---|
| CK1250 | 1.25 GHz | 0 |
| CK625 | 625 MHz | 110 ps |
| CK312 | 312.5 MHz | 812 ps |
| CK156 | 156.25 MHz | 2312 ps |
| word clock (`tx_ctrl` only) | 78.125 MHz | 2312 ps, the edge of CK156 |

The word clock must rise together with CK156, because `tx_ser32` samples the word clock on the falling edge of its 156.25 MHz clock to pick the low or the high half. Moving CK625, CK312 and CK156 (with the word clock) 100 ps early and late against CK1250 at tt gave no bit error in the whole lane (`doc/margin_scan_tt.md`, schematic, before the segment rework).

## Analog ports of cal_front

| Port | Direction | Function |
|---|---|---|
| ZQ | pad | 1200 ohm precision resistor to ground on the board |
| CMP_CLK | input | comparator strobe, evaluates while high and resets while low |
| Q | output | 1 when the replica node is above the selected tap |
| VALID | output | rises once the comparator has decided, falls in reset |
| REP_PU_ENB | input | replica pull-up on while low |
| REP_PD_EN | input | replica pull-down on while high |
| ZQ_EN, ZQ_ENB | input | reference switch closed while ZQ_EN is high |
| TAP_SEL, TAP_SELB | input | comparator reference, TAP1 while TAP_SEL is low and TAP2 while high |
| PUB0 to PUB8, PD0 to PD8 | input | the trim buses of the legs |
| VDD, VSS | supply | 1.8 V and ground |

`tx_ctrl` gives `rep_pu_en`, `zq_en` and `tap_sel` in one polarity only. REP_PU_ENB, ZQ_ENB and TAP_SELB are their complements, and the pull-up code must be inverted onto PUB0 to PUB8, both here and at `tx_lane`. The integration provides these inverters.

## Logic ports of tx_ctrl

| Port | Direction | Width | Clock domain | Function |
|---|---|---|---|---|
| clk_word | input | 1 | | 78.125 MHz word clock |
| clk_half | input | 1 | | 156.25 MHz clock of `tx_ser32` |
| rst_n | input | 1 | asynchronous | reset, active low, released on the word clock through two flops |
| reg_addr | input | 4 | clk_word | register address |
| reg_wdata | input | 32 | clk_word | write data |
| reg_write | input | 1 | clk_word | write strobe, sampled on the rising edge |
| reg_rdata | output | 32 | combinational | read data of reg_addr, with settled and sum_ok one word clock late |
| tx_word | input | 32 | clk_word | user word, sampled on the rising edge while bit 2 of the pattern field is set (patterns 4 to 7), bit 0 sent first |
| d16 | output | 16 | clk_half, falling edge | half words to D0 to D15, low half first |
| sel, sel_b | output | 144 each | clk_word | segment selects and their complements, registered |
| drv_en | output | 1 | clk_word | status, high in ENABLE and DATA |
| pu_trim, pd_trim | output | 9 each | clk_word | trim codes, active high |
| cmp_clk | output | 1 | clk_word | comparator strobe to CMP_CLK |
| cmp_valid, cmp_q | input | 1 each | asynchronous | VALID and Q of `cmp_sa`, through a two-flop synchroniser |
| rep_pu_en, rep_pd_en | output | 1 each | clk_word | replica pull-up and pull-down on |
| zq_en | output | 1 | clk_word | reference switch closed |
| tap_sel | output | 1 | clk_word | comparator on TAP2 |
| cal_busy, cal_done, cal_fail | output | 1 each | clk_word | calibration status |
| seq_state | output | 3 | clk_word | sequencer state |

The word into `tx_ser32` comes from the pattern generator `tx_prbs` or from tx_word, as the pattern field of CONTROL selects. `drv_en` has no counterpart at `tx_lane`, which holds no driver enable. Outside LOAD, ENABLE and DATA the segment map holds the driver on its idle set instead (see Presets and tap weights).

## Registers

Writes take effect on the rising edge of the word clock. Reads are combinational from the address, except the settled and sum_ok bits of STATUS, which are registered and show the segment map as it was one word clock earlier. Writes to STATUS, CODES and the unused addresses 6 to 15 are ignored, and the unused addresses and bits read 0.

| Address | Register | Bits | Field | Reset | Function |
|---|---|---|---|---|---|
| 0x0 | CONTROL | 0 | enable | 0 | starts the bring-up sequence, and stops the lane when cleared |
| | | 3:1 | pattern | 0 | word source, PRBS7 after reset (see Data words and test patterns) |
| | | 5:4 | preset | 0 | 0 short, 1 long, 2 and 3 FFE off |
| | | 8 | recal | 0 | write 1 (with the other fields of the same write) to restart the sequence at RESET, reads 0 |
| 0x1 | SHORT | 4:0 | pre | 0 | short preset, segments on the inverted pre stream |
| | | 12:8 | main | 17 | segments on the main stream, cancel pairs not counted |
| | | 20:16 | post | 7 | segments on the inverted post stream |
| | | 28:24 | cancel | 0 | pairs of +main and -main |
| 0x2 | LONG | 4:0 | pre | 0 | long preset, fields as in SHORT |
| | | 12:8 | main | 16 | |
| | | 20:16 | post | 8 | |
| | | 28:24 | cancel | 0 | |
| 0x3 | TRIM | 8:0 | pu_override | 0 | pull-up code used while pu_override_en is set |
| | | 9 | pu_override_en | 0 | pull-up override on |
| | | 24:16 | pd_override | 0 | pull-down code used while pd_override_en is set |
| | | 25 | pd_override_en | 0 | pull-down override on |
| 0x4 | STATUS | 0 | cal_done | 0 | calibration ended |
| | | 1 | cal_fail | 0 | calibration ended without valid codes |
| | | 2 | cal_busy | 0 | calibration running |
| | | 7:5 | seq_state | 0 | sequencer state |
| | | 8 | seq_fail | 0 | sequencer in FAIL |
| | | 9 | sum_ok | 1 | active preset uses exactly 24 segments |
| | | 10 | settled | 1 | selects equal the segment map's target |
| 0x5 | CODES | 8:0 | pu_code | 0 | pull-up code of the last calibration |
| | | 24:16 | pd_code | 0 | pull-down code of the last calibration |

After reset SHORT reads 0x00071100, LONG 0x00081000 and STATUS 0x00000600. The reset values of SHORT and LONG are the stored presets in `rtl/tx_presets.svh`, which `make presets` writes (`doc/presets.md`). The preset registers are writable, so a lane comes up with the stored presets and software may load others.

## Bring-up

After reset the lane is idle, with the driver on the segment map's idle set, so both pads sit near mid-level behind 24 segments a leg. Setting enable starts the sequence below, which calibrates, loads the segment map, turns the driver on and then sends data. A timer counts word clocks from zero on entry to each state, and every wait for another block has a time-out that ends in FAIL. The clock counts below are rising edges of the word clock (12.8 ns) after the edge that entered the state.

| seq_state | State | What happens | Leaves | Time-out |
|---|---|---|---|---|
| 0 | IDLE | idle set, pattern generator at its seed | to RESET on the first edge with enable set | |
| 1 | RESET | front end held quiet, idle set | to CAL on edge 17 (timer at 16), with a one-clock `cal_start` | |
| 2 | CAL | `tx_cal` searches both codes, `cal_busy` high, idle set | on cal_done, looked at from edge 3 on: to LOAD, or to FAIL if cal_fail is set | edge 12,001 (timer at 12,000, 153.6 us): FAIL |
| 3 | LOAD | segment map moves from the idle set to the active preset (map_en) | on settled, looked at from edge 3 on: to ENABLE, or to FAIL if sum_ok is low | edge 17 (timer at 16): FAIL |
| 4 | ENABLE | active preset, drv_en high, the pads send zeros | to DATA on edge 9 (timer at 8) | |
| 5 | DATA | the pattern or the user word is sent | stays until enable is cleared or recal is written | |
| 6 | FAIL | idle set, drv_en low, seq_fail high | stays until enable is cleared or recal is written | |

Clearing enable returns the sequencer to IDLE on the next edge from any state, and writing recal (with enable set) sends it to RESET from any state. LOAD normally takes three clocks. On the first edge the segment map releases the idle selects that the preset does not use, on the second it sets the preset's own, and settled is looked at from the third. Leaving ENABLE or DATA takes the selects back to the idle set in the same two steps. The calibration loop reached cal_done 11.04 us after its start at tt, ss and ff (`doc/calibration.md`, schematic), about 860 word clocks, so the lane sends data about 11.4 us after enable is set.

## Calibration

`tx_cal` finds the pull-up code first and then the pull-down code, each by a successive approximation over the nine bits, MSB first, from mid-scale (256). In the first step the replica pull-up drives ZQ against the board's 1200 ohm through the closed reference switch, and the comparator compares the node between the switch halves with TAP1. In the second step the switch opens, the replica pull-up stays on at its new code, the replica pull-down turns on, and the comparator compares their node with TAP2. The taps sit at 0.50466 and 0.50214 of VDD, so that the leg's small-signal dV/dI, not its V/I, lands on 50 ohm. A higher code is a stronger pull-up or pull-down. The codes are not tracked after calibration. They hold each leg within 45 to 55 ohm at the temperature and supply where they were found, but codes found at one end of the temperature and supply range can fail that window at the other end. They did at ss and ff when the codes that `tx_cal` found on the transistor replica at one end were held and the extracted segment was run at the other. Those runs are not among our benches, which always calibrate at the corner they run. Write recal after the die's temperature or supply has moved.

The FSM moves on a tick of one word clock in eight. Each decision waits for the synchronised VALID to fall with CMP_CLK low, raises CMP_CLK, waits for VALID to rise, reads Q and lowers CMP_CLK. Each of these two waits times out when the 33rd tick passes without the event (264 word clocks, 3.4 us). A search that ends at code 0 takes one more decision there.

| cal_busy | cal_done | cal_fail | Meaning |
|---|---|---|---|
| 1 | 0 | 0 | search running, the trim buses carry the trial codes |
| 0 | 1 | 0 | both codes found and held on the trim buses |
| 0 | 1 | 1 | a code ended at full scale (511) with the comparator still asking for more, the decision at code 0 still asked for less, or the comparator did not answer within its time-out |
| 0 | 0 | 0 | no calibration since reset, or the last one stopped when the sequencer left CAL, codes at 0 |

A reference that no corner can reach (600 ohm) ends in cal_fail with the pull-up at 511. The design, the error budget and the results at every corner are in `doc/calibration.md`.

![SAR steps of the calibration loop at tt](plots/cal_training_tt.png)

The SAR steps above are the transistor loop (`cal_front` with `tx_cal` in d_cosim) at tt on the schematic with the gated segment, drawn by `make cal-trace` (`python3 -m voltlaunch.calfront trace`) on the netlists of e97c680. Its codes, 240 and 228, are those of the bench `cal` at tt in the CI run of that commit. The search decides the coarse bits first with the fine bits at zero, then the fine bits.

## Presets and tap weights

The active preset goes to `tx_segmap`, which hands out the segments of leg P in order: the pre segments on PRE_C, then the main and cancel segments on MAIN_T, the cancel segments on MAIN_C and the post segments on POST_C.

| Preset | pre / main / post / cancel | Tap weights | Chosen for |
|---|---|---|---|
| short (reset value) | 0 / 17 / 7 / 0 | 0, 17/24, -7/24 | eye height on the short channel, with the steady swing held within 650 to 900 mVppd |
| long (reset value) | 0 / 16 / 8 / 0 | 0, 16/24, -8/24 | eye width on the long channel |
| FFE off | 0 / 10 / 0 / 7 | 0, 10/24, 0 | launched swing, 750 mVppd at 1.8 V and 50 ohm |
| idle set | 0 / 0 / 0 / 12 | 0, 0, 0 | outside LOAD, ENABLE and DATA, and for a preset whose counts do not add up to 24 |

The idle set is fixed in `tx_segmap` and is not a register. Segments 0 to 11 follow +main and 12 to 23 follow -main, so every predriver input is driven, 12 segments of each leg pull up and 12 pull down in every bit, and the leg still presents 24 segments (50 ohm) with zero differential output. Its pad levels have not been simulated at transistor level.

A chip can't tell its corner, so each stored preset is the one whose worst figure over tt, ss and ff is best in the model (`doc/presets.md`). As an example, the long preset with a one after a run of zeros drives all 24 segments high in the first bit, and 8 of them low again in the next bit, which de-emphasises the following bits to 8/24 of the full swing.

### Launched levels of the presets

Each preset's levels follow from the number of segments that pull a leg one way in a bit, n, as 2 VDD (n/24) 100/(100 + 2 Rout) peak-to-peak into the 100 ohm load. The transition bit is the first bit after a change that the next bit repeats (n = n_main + n_post - n_pre), and the steady bit lies inside a long run (n = n_main - n_pre - n_post). De-emphasis is 20 log10 of the steady level over the transition level. Pre-shoot, 20 log10 of the last bit before a change (n = n_main + n_pre - n_post) over the steady level, applies only to a preset with pre segments, and neither stored preset has any.

| Preset | Pre / main / post / cancel | Transition bit | Steady bit | De-emphasis | Pre-shoot |
|---|---|---|---|---|---|
| short | 0 / 17 / 7 / 0 | 1800 mVppd | 750 mVppd | -7.60 dB | no pre tap |
| long | 0 / 16 / 8 / 0 | 1800 mVppd | 600 mVppd | -9.54 dB | no pre tap |
| FFE off | 0 / 10 / 0 / 7 | 750 mVppd | 750 mVppd | 0.00 dB | no pre tap |

The table is the resistive model at 1.8 V and 50 ohm a leg, printed by `python3 -m voltlaunch.emphasis` from the stored presets in `rtl/tx_presets.svh` at commit ecc3b18. No simulation goes into it. The transistor lane's FFE-off swing is in Results at tt, ss and ff.

## Data words and test patterns

One 32-bit word goes to `tx_ser32` every word clock, and word bit 0 is the first bit sent. The pattern field of CONTROL picks where the word comes from. Its reset value is 0, so a lane that is only enabled sends PRBS7.

| pattern | Word |
|---|---|
| 0 | PRBS7, x^7 + x^6 + 1 |
| 1 | PRBS9, x^9 + x^5 + 1 |
| 2 | 1010, starting with a one (word 0x55555555) |
| 3 | eight ones and eight zeros (word 0x00FF00FF) |
| 4 to 7 | the user word on tx_word |

tx_word is sampled on the rising edge of the word clock that loads a pattern word, so user data has the same latency as the patterns. The low half leaves on d16 at the next falling edge of clk_half (3.2 ns after the sampling edge) and the high half one clk_half period later. A word of 0x00000001, for example, sends a one followed by 31 zeros. Outside DATA, d16 carries zeros whatever the source, and PRBS7 and PRBS9 start from an all-ones seed.

## Channels

The lane drives two channels of the project's own modelling, each a coupled differential RLGC ladder with skin and dielectric loss and 200 fF of pad and ESD at both ends, into a 100 ohm differential load. The long channel is 35 cm of FR4 with two vias and a connector, 14 dB at 1.25 GHz. The short channel is a package and 5 cm of board to a module connector, 4 dB at 1.25 GHz. Their parameters and checks are in `doc/channels.md`.

![SDD21 of both channels](plots/channel_loss.png)

The loss plot is the model of both ladders, drawn by `make channel-plot` (`python3 -m voltlaunch.channels --out build/channels --plot doc/plots/channel_loss.png`) at commit eb3e934. The channel generator has not changed since.

## Output stage

The 48 segments of both legs and the pad wiring are drawn as `out_stage` by a gdstk script (`layout/out_stage.py`), in two rows of 24 gated segments of 41.455 x 81.6 um with the pad trunks of both legs between the rows, 190,560 um^2 in all (the fifth drawing of the segment, with 5 um trunks). The floorplan, the segment's drawing, the trunks and the straps are described in `doc/out_stage_layout.md`. The stage holds 3,360 transistor instances after folding (6,960 in Magic's netlist).

![Drawn out_stage](plots/out_stage_layout.png)

The plot is the drawn layout of the gated segment's fifth drawing (the GDS of `make layout`), drawn by `make layout-plot` with KLayout's layout view at commit 8f1a1bb.

## Special cases

A preset whose counts do not add up to 24 puts the segment map on its idle set and clears sum_ok. Loaded in LOAD it ends in FAIL. Written while the lane is in DATA, it leaves the sequencer in DATA with the driver on the idle set, which sends a differential zero, so software should check sum_ok after changing the active preset.

A preset may be changed under live data. `tx_segmap` changes its selects break-before-make, between two presets as between a preset and the idle set, so a select that goes away is released one clock before any new one is set and no segment ever has two selects on. A pattern change, to or from the user word included, takes effect with the next word. The PRBS7 and PRBS9 generators both advance in DATA whichever pattern is sent, so a switch from one to the other continues the running sequence rather than restarting from the seed.

The trim override in TRIM replaces the calibrated code on its bus while it is enabled, for the replica and both legs, except while a calibration runs. A calibration always searches with its own trial codes and stores its result in CODES, and the override takes the bus back when cal_busy falls. The override value is a code in the same sense as CODES, so PUB0 to PUB8 carry the complement of the pull-up override.

A calibration that fails leaves the sequencer in FAIL with the codes where the search ended. Writing recal, or clearing and setting enable, runs the whole sequence again. `tx_cal` searches only while the sequencer is in CAL. A search in progress stops on the edge after the sequencer leaves CAL, whether enable was cleared, recal written or the sequencer timed out, and it returns to its reset state: the replica off, the reference switch open, CMP_CLK low, and cal_busy, cal_done, cal_fail and both codes at 0. After a time-out in CAL, STATUS therefore shows seq_fail with cal_done and cal_fail low. Every pass through CAL starts a new search from mid-scale. `tx_cal` ends every search by itself, because the longest search that its decision time-outs allow is 20 decisions of at most 66 ticks (10,560 word clocks). The sequencer's time-out of 12,000 word clocks in CAL is a backstop above that.

An asynchronous reset loads the idle set at once, without the break clock, so that the pads are defined from the start of reset. If rst_n falls while the lane sends data, a segment that changes tap can have both selects on for a gate delay. Clearing enable before the reset avoids this, because the sequencer then returns to the idle set through the break clock.

## Results at tt, ss and ff

The corners are tt (1.80 V, 25 C), ss (1.71 V, 105 C, res and cap high) and ff (1.89 V, -40 C, res and cap low). Every figure is a transistor simulation with the extracted output stage (the fifth drawing of the gated segment) and every other block from its schematic, the tap lines as RC ladders of the drawn stage's length, except those marked as model estimates and the logic rows. The transient runs are noiseless and compare a few hundred bits each, so they prove no low error rate. The 1e-6 figure is the model's estimate under 2 ps RMS random jitter and 2 mV RMS noise.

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

The figures come from the run of `.ci/run` on a clean clone of commit 948607a (`signoff run -j 14 signoff/lane.toml`), as the README explains. The lane meets every row of the specification at tt, ss and ff, the five rows of the 32GFC test suite's transmitter tests included. The pad-node capacitance, the project's own row, reads 1.121 to 1.166 pF against 1.1 pF after five drawings and is recorded as out of reach, so the configuration ends SIGNOFF OPEN and not SIGNOFF PASS, in CI and in `signoff run --release` alike (both exit 0, the release bars holding with that row out of reach). The P/N skew at the pads misses the plan's 3 ps at ss (+8.5 ps), and the 1.25 GHz clock's even/odd difference misses the plan's 0.03 UI at ss and ff (Crossing jitter below). All three stand in `signoff/pending` with their figures. The calibration bench's eight mismatch samples at tt read 48.81 to 50.93 ohm.

## Transmitter tests of the 32GFC test suite

The transmitter tests of the FC-PI-6 Clause 6.3 32GFC Transmitter Electrical Physical Layer Test Suite map onto the locked rows below, by test number. The limits are the lane's own rows at 2.5 GBd, with the return-loss rows over 50 MHz to 1.25 GHz (SCC22 from 250 MHz), so they claim no compliance with the suite. The figures come from the CI run of 948607a, as in Results at tt, ss and ff, with the extracted output stage.

| Test | Row | Limit | tt, ss, ff | Bench |
|---|---|---|---|---|
| 6.1.2 differential output voltage | swing | 650 to 900 mVppd, FFE off, eight ones and eight zeros | 760, 724, 797 mVppd | blocks |
| 6.1.3 rise and fall times | transition_time | at least 10 ps, 20 to 80 %, FFE off | 71.1, 95.2, 55.5 ps | blocks |
| 6.1.4 eye height and width | eye_width_long | at least 0.46 UI, long channel | 0.85, 0.84, 0.84 UI | lane_long |
| 6.1.4 eye height and width | ew_long_1e6 | at least 0.46 UI at 1e-6, long channel (model estimate) | 0.805, 0.809, 0.804 UI | lane_long |
| 6.1.4 eye height and width | eh_long_1e6 (stretch) | at least 50 mV at 1e-6, long channel (model estimate) | 322, 289, 341 mV | lane_long |
| 6.1.4 eye height and width | eye_height_short | at least 250 mV, short channel | 663, 631, 696 mV | blocks |
| 6.1.5 vertical eye closure | vec_short (stretch) | at most 4 dB, short channel | 3.1, 3.0, 3.2 dB | blocks |
| 6.1.6 common mode noise, RMS | cm_noise_long | at most 17.5 mV at the pads | 3.9, 4.2, 6.1 mV | lane_long |
| 6.1.6 common mode noise, RMS | cm_noise_short | at most 17.5 mV at the pads | 3.5, 4.1, 6.0 mV | lane_short |
| 6.2.1 SDD22 | return_loss | at most -11 dB | -13.54, -13.41, -13.21 dB | blocks |
| 6.2.2 SCC22 | scc22 | at most -2 dB | -13.55, -13.41, -13.21 dB | blocks |
| 6.2.3 SDC22 | sdc22 | at most -25 + 20 f / 28.05 GHz dB | 33.1, 36.6, 32.0 dB below the limit | blocks |
| 6.2.4 SCD22 | scd22 | at most -25 + 20 f / 28.05 GHz dB | 33.1, 36.6, 32.0 dB below the limit | blocks |

## Crossing jitter

We take the far-end differential's zero crossings in each lane run, one for every transition between the bits that the bench compared, at the bench's own sampling instants. Data-dependent jitter (DDJ) is the peak-to-peak of the crossing times about a one-UI grid fitted to them. Duty-cycle distortion (DCD) is the mean rising crossing less the mean falling one. The even/odd figure is the mean length of the UIs of even word bits less that of odd ones, where the duty cycle of the 1.25 GHz clock shows. The first 8 compared bits follow the zeros before data and are left out, as in the eye. The runs are noiseless, so random jitter is not simulated, and the figures hold only the deterministic jitter of the pattern, the channel and the lane's timing.

`make jitter-table` measures them (`voltlaunch/crossjitter.py`) on the waveforms of a sign-off run in `EYE_RUN_DIR`, named by `EYE_RUN`, and writes `doc/jitter.md` with the bits and transitions of each run. The table below is from the lane runs of the CI run of 948607a (extracted output stage, every other block from its schematic).

| Bench | Corner | Bits | Transitions | DDJ | DCD | Even less odd UI |
|---|---|---|---|---|---|---|
| lane_long | tt | 261 | 130 | 74.4 ps (0.186 UI) | +3.6 ps | +3.3 ps |
| lane_long | ss | 260 | 129 | 75.2 ps (0.188 UI) | +3.4 ps | -40.8 ps |
| lane_long | ff | 261 | 130 | 78.1 ps (0.195 UI) | +3.7 ps | +17.6 ps |
| lane_short | tt | 261 | 130 | 27.6 ps (0.069 UI) | -0.1 ps | -0.6 ps |
| lane_short | ss | 260 | 129 | 39.1 ps (0.098 UI) | +0.0 ps | -36.0 ps |
| lane_short | ff | 261 | 130 | 32.6 ps (0.081 UI) | -0.0 ps | +11.4 ps |

The even/odd difference at ss, -40.8 ps on the long channel, is 0.10 UI against the 0.03 UI that the plan allows the 1.25 GHz clock's duty cycle, and the near-end pads show about the same, so it comes from the lane's clock path and not from the channel. It was there before the tap-line ladders too, and the driver bench's pulses put it in the final muxes, whose clock-high slot is about 35 ps short at ss (`doc/failures.md`). The eye width at ss is still 0.84 UI. It stands in `signoff/pending` (clock_duty_ss).

## Pad levels and area

The driver bench reads the pads' DC levels with FFE off while a one is held, and their mean is the common-mode level.

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| DC common-mode level of the pads, the mean of pad_high_ffe_off_v and pad_low_ffe_off_v | 0.904 V | 0.858 V | 0.950 V | blocks, CI run of 948607a |
| Area of the drawn `out_stage`, both legs with their pad trunks | 190,560 um^2 | | | `make layout`, fifth drawing, CI run of 948607a |

## Latency per stage

Latency counts from the word-clock edge that loads a word into the 32:16 stage to that word's first bit at the pads. Each lane bench also times word 0's first bit on line 0 of every stage on the way (d16, d8, d4 and E), so the table splits the total by stage. The plan's budget gives each stage its time from its input's launch to its first output bit and adds 8 UI of capture margins at the clock-domain boundaries, 35 UI in all against the specification's 48 UI.

| Stage | Budget (UI) | tt | ss | ff |
|---|---|---|---|---|
| word-clock edge to d16 (32:16, falling edge of 156.25 MHz) | 8 | 8.3 | 8.4 | 8.3 |
| d16 to d8 (16:8) | 8 | 16.5 | 16.6 | 16.3 |
| d8 to d4 (8:4) | 4 | 8.2 | 8.2 | 8.2 |
| d4 to E (4:2) | 2 | 4.3 | 4.3 | 4.3 |
| E to the pads (FFE, final mux, selector, predriver, output stage) | 5 | 3.0 | 3.4 | 2.7 |
| capture margins at the boundaries | 8 | in the rows above | | |
| word-clock edge to the pads | 35 | 40.3 | 40.9 | 39.8 |

Every boundary waits for its capture edge, which the phase table places a quarter of the slower period or more after the launch, so the boundary rows carry the margins: about 15 UI at tt against the budget's 8, most of it at the 16:8 stage. The path from E to the pads is 1.6 UI or more inside its budget, and the tap-line ladders added about 0.2 UI to it. The total stays 7.1 UI inside the specification's limit at the slowest corner and moves by 1.1 UI from ff to ss. The clocked stages hold their slots at every corner, so most of that change comes from the path after the last capture edge.

The figures come from `lane_short` at each corner in the CI run of 948607a (transistors with the extracted output stage of the fifth drawing and the tap-line ladders). `lane_long` has the same data path to the pads and printed arrivals within 0.1 UI of these in that run. Each stage row is rounded on its own, so the rows need not add up to the total to the last digit.

## Eye diagrams

Both eyes are the far-end differential voltage of the whole transistor lane at ss (1.71 V, 105 C, res and cap high), with the extracted output stage of the gated segment's fifth drawing, the tap lines as RC ladders and every other block from its schematic, folded on the bench's sampling instant. The runs are noiseless and short, so they show the channel's intersymbol interference and the lane's own timing, not an error rate.

![Short-channel eye at ss](plots/eye_short_ss.png)

The short-channel eye comes from `lane_short` at ss in the CI run of 948607a, with the stored short preset, drawn by `make eye-plot-short-ss` with `EYE_RUN_DIR` on a copy of that run's folder. The bench folded 284 bits after the pipeline had filled and read 632.3 mV of eye height and 0.90 UI of width, with 0 errors in 268 compared bits.

![Long-channel eye at ss](plots/eye_long_ss.png)

The long-channel eye comes from `lane_long` at ss in the same run, with the stored long preset, drawn by `make eye-plot-ss`. The plot folds 277 bits and the bench 279, and the bench read 312.2 mV and 0.84 UI, with 0 errors in 268 compared bits. The crossings at the UI edges are split in two, which is the clock's even/odd difference of Crossing jitter.

## Bathtub estimate

The bathtub gives the model's bit error ratio at a decision threshold of 0 V against the sampling phase, over one UI centred on the peak-distortion eye centre, for the long preset on the long channel at ss. It uses the statistical treatment of the model's eye estimate: every other cursor's ISI as independent symbols of +-1, 2 mV RMS Gaussian noise and 2 ps RMS random jitter through the phase (`voltlaunch.model.bathtub`). It is an estimate for random data and counts no simulated bits.

![Bathtub of the long preset at ss](plots/bathtub_long_ss.png)

| Figure | Value |
|---|---|
| Width at 1e-6 | 0.809 UI |
| Width at 1e-12 | 0.768 UI |
| Trim codes of the pulse run (pull-up, pull-down) | 401, 417 |

The pulses are the transistor pulses that `lane_long` made at ss in the CI run of 948607a (`ffe_taps` and `drv_out` with the tap-line ladders and the extracted output stage of the fifth drawing, through the long channel model) at the codes that the replica sweep and `tx_cal` found there. The plot and figures come from `make bathtub` with `BATHTUB_PULSES` on that run's `pulses_long.txt`, which runs `python3 -m voltlaunch.bathtub PULSES --preset 0 16 8 0`. Below about 1e-14 the curve is the rounding floor of the FFT in the estimate, not a tail of the distribution.

## Run cost

Each bench prints its own CPU seconds (the bench and every simulator it starts) and the peak resident memory of its largest child. The figures below are from the CI run of 948607a on an 8-core machine, with every bench of the lane's configuration started at once (`signoff run -j 14`), the drawn stage's configuration beside it, and at most one simulation a core admitted by the memory ledger. Every deck runs the kit's transistors on shared model cards (`voltlaunch/fetcards.py`). CPU time on a shared machine moves with its load by 15 % or more.

| Bench | tt | ss | ff | Peak memory of one deck |
|---|---|---|---|---|
| lane_long | 19.6 CPU-min | 19.1 CPU-min | 22.0 CPU-min | 0.25 GB |
| lane_short | 17.2 CPU-min | 17.4 CPU-min | 19.2 CPU-min | 0.25 GB |
| blocks | 14.1 CPU-min | 13.7 CPU-min | 18.6 CPU-min | 0.23 GB |
| cal | 1.8 CPU-min | 1.8 CPU-min | 3.3 CPU-min | 0.20 GB |
| cal, eight mismatch samples at tt (on the kit's own subcircuits) | 2.5 to 4.7 CPU-min each | | | 1.60 GB |
| logic | 0.2 CPU-min | | | 0.10 GB |
| flow | 11.9 CPU-min | | | 0.79 GB |
| stage_ac (drawn stage alone) | 0.5 CPU-min | 0.4 CPU-min | 0.7 CPU-min | 0.30 GB |

The whole CI run (`.ci/run`, `make check`) took 43 min 5 s: 1.0 minute of pytest after `make layout`, then 41.7 minutes for the lane's configuration (30.8 for the benches and 10.9 for its three faults, each caught), with the drawn stage's configuration beside it for 3.0 minutes. The lowest available memory was 13.98 GB over 130 readings, and no bench was killed. The CI run of 7cefaa5, with the lumped tap lines and the fourth drawing, took 39 min 24 s, and the benches now take 6 to 15 % more CPU, about what the machine's load moves them by, so the ladders' share is not told apart. The specification aims at 30 minutes and the plan allows 90. Every lane bench is within the plan's 25 CPU-min a corner and `blocks` within its 20. The CI run of e97c680, on the kit's subcircuits, had taken 88 min 23 s, with lane runs of 25.6 to 31.9 CPU-min and 4.23 GB decks (`doc/run_cost.md`). The CI runs of e60fd98 and 21e878f, on the same circuits, printed the same row figures, but their benches went over those CPU targets, at ff in the first and at every corner in the second, whose `make check` took 73 min 6 s (`doc/run_cost.md`).
