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

Every figure below names the run that made it. All transistor figures are from the schematic, which means the hand-written transistor netlists with estimated wire loads and junction areas, without extraction. Nothing has been drawn or extracted yet.

The whole-lane figures come from `signoff run signoff/lane.toml`, bench `lane_long` (long channel, PRBS7, long preset pre 0, main 15, post -9, trim codes from the seg_out sweep at each corner), with every block as schematic transistors and the 32:16 stage in d_cosim. Each run compares 269 far-end bits after the pipeline has filled and folds 279 to 280 bits into the eye.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Far-end bit errors, long channel | 0 of 269 | 0 of 269 | 0 of 269 | 0 |
| Far-end eye width | 0.85 UI | 0.82 UI | 0.84 UI | at least 0.46 UI |
| Far-end eye height | 322 mV | 294 mV | 352 mV | none |
| Common-mode noise at the pads (AC RMS) | 4.8 mV | 7.8 mV | 8.4 mV | at most 17.5 mV |
| Latency, word-clock edge to the pad | 40.0 UI | 40.4 UI | 39.6 UI | at most 48 UI |
| Energy per bit, every block and clock buffer | 17.6 pJ | 16.3 pJ | 19.1 pJ | at most 35 pJ at tt |
| Arrival of word 0's first bit at d16, d8, d4, E, pad | 3.34, 9.91, 13.20, 14.90, 15.98 ns | 3.37, 10.00, 13.28, 14.99, 16.17 ns | 3.32, 9.85, 13.14, 14.84, 15.83 ns | |
| CPU time of the lane run | 30 min | 27 min | 37 min | |

These are the figures of the CI run of `.ci/run` on a clean clone, whose whole run took 39 minutes on eight cores, with three margin-scan cases running beside it. Its verdict was SIGNOFF OPEN with 7 of the 29 specification rows met and every other row on the pending list.

Energy counts every transistor block, its clock buffers and the 16 kit buffers that carry d16 into the mux tree, all on one supply. The 32:16 stage itself is RTL in the co-simulation, and the plan's 0.2 pJ/bit for it is not in the figure.

The far-end eye of the tt run is plotted in `doc/plots/eye_long_tt.png` (278 bits, drawn by `python3 -m voltlaunch.eyeplot`, which `make eye-plot` runs, from that run's waveform), and the channel loss in `doc/plots/channel_loss.png`.

| Block figure | Value | Limit | Source |
|---|---|---|---|
| Segment trim, every corner | 1200 ohm within 0.3 %, at least 13 % of the code range spare | | schematic, `make seg-sweep` (`doc/seg_out_trim.md`) |
| FFE-off launched swing, tt | 795 mVppd | 650 to 900 mVppd | schematic, `make drv-tran` |
| ffe_taps on PRBS7, each tap in even and odd slots | 0 errors at tt, ss and ff | 0 | schematic, `make taps-r5-corners` |
| Mux tree on PRBS7 | 0 errors of 300 at tt, ss and ff | 0 | schematic, `make muxtree-corners` |
| Phase margin, each bench phase moved 100 ps early and late at tt | 0 errors in all 7 cases, the same pad slot (`doc/margin_scan.md`) | 0 errors | schematic, `make margin-scan` |
| Channel loss at 1.25 GHz | 14.0 dB long, 4.0 dB short | 14 and 4 dB | model, `tests/test_channels.py` |

The transient runs are noiseless and each compares a few hundred bits, so they prove no low error rate. The rows of the specification that are not met or not built yet are listed in `signoff/pending`, which CI prints.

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

`make check` runs `pytest`, prints `signoff/pending`, then `signoff run` on each configuration in `signoff/`. The lane bench at each corner takes about half an hour of CPU.

## Layout of the project

| Folder | Contents |
|---|---|
| `spice/` | leaf cells, one subcircuit a file |
| `spice/levels/` | mux tree stages, `ffe_taps`, `drv_out` and `tx_lane` |
| `benches/` | ngspice decks of the blocks, and the sizing decks with their tables in `doc/sizing/` |
| `rtl/`, `tb/` | the 32:16 stage, and the PRBS7 word source that ngspice runs in d_cosim |
| `voltlaunch/` | channels, measurements, the peak-distortion preset search and the corner bench script |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest cases, with their inputs in `tests/cases/` |
| `doc/` | design review, failures, measurements, channels, trim and sizing tables |

## Make targets

| Target | What it runs |
|---|---|
| `lane` | the whole transistor lane on the long channel at tt through `signoff sim` |
| `margin-scan` | the lane at tt with each bench phase moved 100 ps early and late, into `doc/margin_scan.md` |
| `seg-sweep` | DC sweep of seg_out over all trim codes at tt, ss and ff |
| `drv-tran` | drv_out with FFE off into 50 ohm loads at tt |
| `taps-r5`, `taps-r5-corners` | ffe_taps on PRBS7, every tap checked in even and odd slots |
| `muxtree`, `muxtree-corners` | the mux tree from d16 to E and O on PRBS7 |
| `sizing` | gm/ID and delay tables at tt, ss and ff |
| `channels`, `channel-plot` | the channel subcircuits and Touchstone files, and the loss plot |
| `rtl` | the Icarus build of the word source and 32:16 stage |
| `eye-plot` | the far-end eye of the last tt lane run, into `doc/plots` |
| `margin-scan-table` | the margin table again from the waveforms of the last scan |
