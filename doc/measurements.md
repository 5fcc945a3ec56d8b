# Waveform measurements

The lane benches take their figures from ngspice waveforms with the functions in `voltlaunch/measure.py`. This page defines each figure as the benches use it. Every function raises `ValueError` or `FileNotFoundError` on a missing, short or garbled input, so a measurement that can't be made stops the bench instead of reading as zero.

| Figure | Function | Unit |
|---|---|---|
| Waveform file | `read_wrdata` | arrays by vector name |
| Received bits | `sample_bits` | 0 or 1 |
| Bit errors | `align_and_compare` | offset, errors, bits compared |
| Eye height and width | `eye_opening` | V, UI, bits folded |
| Crossing time | `arrival_time` | s |
| Common-mode noise | `ac_rms` | V RMS |
| P/N skew at the pads | `pn_skews`, `largest_magnitude` | s, signed |
| Energy per bit | `energy_per_bit` | J |
| Latency | `latency_ui` | UI |

## Waveform files

Decks write their vectors with `wrdata` after `set wr_singlescale`, `set wr_vecnames` and `set numdgt=12`. Each row is the time followed by one column per vector. The reader checks the header against the names the bench asks for, the column count of every row, NaN and infinite values, and that time strictly increases. We raise the precision to 12 digits because the default of eight can print two close time points of a long run as the same time, which the reader rejects.

## Sampling

The sampling clock is known, so there is no clock recovery. The bench samples the far-end differential voltage V(P) − V(N) at t_first + k·UI with UI = 400 ps, interpolating linearly between time points, and reads a 1 where the voltage is above 0 V. A sample time outside the waveform raises.

## Alignment and bit errors

The received bits are compared with the sent PRBS7 as received[k] against sent[k + offset], for every offset from 0 to max_offset. Each offset compares all received bits, so the sent sequence must hold the received length plus max_offset. The offset with the fewest errors wins, and the smallest one on a tie. The polarity is never inverted, so a swapped leg shows up as errors. With PRBS7 the bench keeps max_offset below the period of 127 bits, so a clean run aligns at one offset only. A comparison of fewer than 32 bits, or against a constant sent sequence, raises.

## Eye height and width

The eye comes from the transistor waveform, the far-end differential voltage, folded on the known 400 ps bit period around a reference time t_ref that marks the start of a bit. Each bit in the interval is sampled at 64 phases. The bench labels each UI with the bit that was sent there, taken from the alignment above. For each phase the opening is the smallest sample of a one minus the largest sample of a zero.

Each bit's window of one UI is moved along the phase grid within half a UI of its nominal start, and we keep the position that gives the widest eye, which puts the window edge in the crossing. The eye height is the opening at the best phase, in volts. The eye width is the widest run of phases with a positive opening, wrapping round the UI, with the ends interpolated linearly between phase points. A closed eye has zero width and a negative height.

Every eye figure is quoted with the number of bits folded, which `eye_opening` returns as `bits`. Without a bit list the function decides each UI at the phase where the self-decided eye is most open. That eye can't read as closed at its decision phase, so the lane benches always pass the sent bits.

## Common-mode noise

The common-mode noise is the AC RMS of (V(PADP) + V(PADN))/2 at the near-end pads during PRBS7, over a whole number of pattern periods. The mean over the interval is removed first. Both the mean and the RMS are time-weighted integrals of the waveform taken as piecewise linear between its points, so the uneven time steps of a transient run don't bias the result.

## P/N skew at the pads

The skew is read on the two near-end pads of the whole lane, V(PADP) and V(PADN) taken apart, over the same window as the common-mode noise, which starts two UI after word 0's first bit reaches the pad. Each leg is read at its own mid level, halfway between its lowest and highest value in the window, so a leg that swings a little higher or sits a little lower than the other does not shift its crossings.

A transition of a leg is its last crossing of the mid level before it passes the mid level plus 20 % of its half swing, coming from below the mid level less 20 %, or the same the other way round. With the long preset a transition always lands on an emphasized level and the de-emphasized levels sit about a third of the half swing from the middle, so every real transition clears that band, while a glitch at a bit boundary where the data does not change stays inside it. Each PADP transition is paired with the one PADN transition in the other direction less than half a UI away. A transition of either leg without exactly one partner, fewer than eight pairs, a leg that does not move, or a garbled waveform raises.

The bench prints `pn_skew_ps`, the skew t(PADP) − t(PADN) of largest magnitude over every pair, with its sign, so a positive value means PADP crosses late, and `pn_skew_transitions`, the number of pairs. The budget of 3 ps at ss applies to its magnitude.

## Pad capacitance

The driver bench's static deck injects 1 A of AC current into each pad in turn and reads both pad voltages, which gives the 2 by 2 impedance matrix Z of the two pads at each frequency, with the 200 fF of pad and ESD and the 100 ohm load in place. The row sum of Y = inv(Z) is a pad's admittance to ground when both pads move together, so the load between the pads drops out. `blocks.pad_capacitance` divides its imaginary part by ω at 1.25 GHz, the last point of the sweep that also gives SDD22. The bench prints `pad_cap_pf`, the largest of both pads at both FFE-off levels. Everything inside a segment reaches the pad through at most a few hundred ohm, so at 1.25 GHz this is the capacitance that sets the return loss, and it includes the pad and ESD.

## Transition time

The swing deck of the driver bench also gives the 20-80 % rise and fall times of the differential pad voltage V(PADP) − V(PADN), with FFE off, the 200 fF of pad and ESD at each pad and the 100 ohm load between them. Its pattern is two periods of eight ones and eight zeros followed by sixteen bits of 1010, so one transient carries both patterns of FC-PI-6 Clause 6.3, 32GFC Transmitter Electrical Physical Layer Test Suite, Test 6.1.3 (the square wave and the 0101 clock pattern). `swing_mvppd` is measured as before, from the runs of eight.

Each pattern is timed between its own levels, which are found from the crossings of zero:

| Pattern | Levels | Edges timed |
|---|---|---|
| Eight ones and eight zeros | The settled levels of `swing_mvppd`: the mean over the UI that ends 0.75 UI before the next crossing, for the last full run of ones and of zeros | Every crossing that starts a run of eight and follows one, and the first edge of the waveform (two rises and two falls) |
| 0101 | The mean of the high bits and of the low bits, each read at its UI centre, halfway between the bit's two crossings | Every crossing between two kept bits (six rises and six falls) |

A bit of the 0101 run is a span of about one UI between two crossings. The first and last such bit border a long run and are left out, and so are the edges into and out of them. An edge runs from the last crossing of its near threshold (20 % of the way from the low to the high level for a rise, 80 % for a fall) to the first crossing of the far one, with the waveform taken as linear between its time points, so a wobble inside the band does not split an edge. A crossing of zero that does not lie on exactly one such edge of its own sense, or a count of edges other than four and twelve, stops the bench.

| Figure | Definition | Limit |
|---|---|---|
| `transition_min_ps` | Shortest 20-80 % time over both patterns and both senses | at least 10 ps |
| `transition_max_ps` | Longest 20-80 % time over both patterns and both senses | none |
| `transition_rise_ps` | Mean of the eight rise times | none |
| `transition_fall_ps` | Mean of the eight fall times | none |

At tt, `signoff sim signoff/lane.toml blocks --corner tt` at 0b93a11 (the driver's cells from their schematics, out_stage from its extracted netlist) gave 74.06 ps shortest and 77.17 ps longest, with means of 74.84 ps rising and 74.87 ps falling. The 0101 edges are the shorter ones (74.1 ps against 77.2 ps on the runs). `swing_mvppd` read 759.76 mV, the same to 0.001 mV as the old pattern's window of the same waveform. The transient's step ceiling is 15 ps, so an edge holds about five time points. The ss and ff corners were not run.

## Common-mode return loss and mode conversion

The static deck's probe runs that give SDD22 also give the common-mode return loss and the two mode conversions. The 100 ohm load is taken out of Y = inv(Z) of the two pads, and the driver alone is turned into a single-ended S matrix with 50 ohm ports, PADP as port 1 and PADN as port 2 (`blocks.mixed_mode`). The mixed-mode terms follow from it:

| Term | From the single-ended S |
|---|---|
| SDD22 | (S11 − S12 − S21 + S22) / 2 |
| SCC22 | (S11 + S12 + S21 + S22) / 2 |
| SDC22 | (S11 + S12 − S21 − S22) / 2 |
| SCD22 | (S11 − S12 + S21 − S22) / 2 |

The sweep is `ac lin 61` from 50 MHz to 1.25 GHz, 20 MHz a step, so 250 MHz and 1.25 GHz both lie on it. Exchanging the pads flips the sign of SDC22 and SCD22 and leaves their size alone. Each figure is the worst over both FFE-off data states:

| Figure | Definition | Test | Limit |
|---|---|---|---|
| `scc22_max_db` | Largest 20 log10 \|SCC22\| from 250 MHz to 1.25 GHz | 6.2.2 | at most −2 dB |
| `sdc22_margin_db` | Largest 20 log10 \|SDC22\| − (−25 + 20 f / 28.05 GHz) from 50 MHz to 1.25 GHz | 6.2.3 | at most 0 dB |
| `scd22_margin_db` | Largest 20 log10 \|SCD22\| − (−25 + 20 f / 28.05 GHz) from 50 MHz to 1.25 GHz | 6.2.4 | at most 0 dB |

The same run at tt gave −13.32 dB for `scc22_max_db`, worst at 1.25 GHz, and −33.13 dB for both conversion margins, worst at 50 MHz (SCD22 and SDC22 about −58 dB across the band, from legs of 49.98 and 50.23 ohm). SCC22 lies within 0.01 dB of SDD22, since in this deck the legs share only the load and the ideal supply, so S12 and S21 are small. `sdd22_max_db` (−13.317 dB) and `pad_cap_pf` (1.1531 pF) are read at 1.25 GHz, which both sweeps hold, so the 61-point sweep leaves them where the 60-point one had them.

The tests are those of FC-PI-6 Clause 6.3, 32GFC Transmitter Electrical Physical Layer Test Suite. Its limit line for the conversions is linear in frequency below 4 GHz, which covers the whole band here. The eye width at 1e-6 of Test 6.1.4 is the model estimate `lane_long.model_ew_long_1e6_ui`, from the long-channel pulses with the stored long preset, 2 ps RMS jitter and 2 mV RMS noise.

## The output stage alone

The drawn stage is signed off on its own in `signoff/out_stage.toml`, whose bench `stage_ac` (`voltlaunch/stage.py`) uses the same probe runs, SDD22 and pad capacitance as the driver bench. Its deck holds one `out_stage` with the 200 fF of pad and ESD at each pad and the 100 ohm load, and no selectors or predrivers. Ideal sources hold every PG and NG where the FFE-off setting puts them. The stored FFE-off preset goes through the segment map (tx_regs and tx_segmap in Icarus), and both gates of a segment sit at the complement of the tap line that its selector passes, as seg_sel and the three inverting stages of predrv leave them. With data high, 17 segments of leg P pull up and 7 pull down, and leg N is the reverse. The operating point of each data state must put PADP above PADN for data high and below it for data low, or the bench fails. The trim codes come from the replica sweep and the calibration RTL at the corner.

The bench prints `sdd22_max_db`, the worst from 50 MHz to 1.25 GHz over both data states, and `pad_cap_pf`, the worst pad and state at 1.25 GHz. In the sign-off it runs on the project's extracted netlist of the drawn stage (`make layout`). For comparison it also runs on the schematic (`signoff sim signoff/out_stage.toml stage_ac --corner CORNER --schematic`), and on the schematic with the res_generic_po bodies added (`python3 -m voltlaunch.stage stage_ac --corner CORNER --poly-bodies`, `make stage-bodies`, for study only), which puts both halves of each body on a copy of the cell netlist at cap high, as the extracted netlist holds them. On the present segment these read:

| Corner | Schematic | Schematic with bodies | Extracted | Codes (pu, pd) |
|---|---|---|---|---|
| tt | 1.200 pF, -13.30 dB | 1.286 pF, -12.72 dB | 2.133 pF, -8.72 dB | 207, 215 |
| ss | 1.043 pF, -14.28 dB | 1.128 pF, -13.64 dB | 1.891 pF, -9.55 dB | 356, 371 |
| ff | 1.281 pF, -12.99 dB | 1.369 pF, -12.43 dB | 2.346 pF, -8.21 dB | 92, 104 |

The bodies add 85 to 88 fF a pad node, and the drawing adds 0.76 to 0.98 pF more. Of that, the pad trunk, its tabs and the segments' PAD pins are 112 fF (`doc/out_stage_layout.md`), and the rest is the wiring of the segment's own nets, which sit behind a few hundred ohm to a few kilohm and so count almost fully at 1.25 GHz (`doc/failures.md`, pad node of the drawn stage). The extracted column comes from the final segment with `signoff sim signoff/out_stage.toml stage_ac --corner CORNER`; the CI figures are in the README. A run peaks at 1.3 GB on the schematic, and the deck books 1.4 GB in the memory ledger.

The replica cells are read from `spice/` and not from the sign-off netlist, because signoff never judges the row of a bench that lists a cell without a layout.

## Energy per bit

The energy is the supply charge over an interval of whole words times VDD, divided by the bits sent in that interval. ngspice reports the current of a voltage source as flowing into its positive node, so a source that supplies the circuit shows a negative current and the energy is −VDD ∫ i dt. A source that absorbs energy over the interval raises, since that means the wrong vector or sign was passed. The lane figure is the sum over every supply source, including the clock buffers.

## Latency

Latency runs from the word-clock edge that takes in a word to the start of that word's first bit at the pad. The lane bench finds the bit boundaries of the differential pad voltage V(PADP) − V(PADN) as the circular mean of its zero crossings modulo 400 ps, samples the pad in the middle of each bit, and aligns those bits with the sent stream. The start of the slot that holds bit 0 of word 0 is the arrival. The latency in UI is the time difference divided by 400 ps, and an arrival before the edge raises. The figures in the README come from the `lane_long` runs of the sign-off on the schematic.

## Tests

`python3 -m pytest -q tests/test_measure.py` checks each function on signals with a known answer. The reader test runs ngspice on `tests/cases/wrdata_probe.cir` and then garbles the output in several ways. The eye tests use piecewise-linear NRZ with unequal rise and fall times and late falling edges after a run, where the width is known in closed form and changes when the edges are swapped, on uniform and uneven time grids and with the reference time on either side of the crossing. The skew tests use two NRZ legs of unequal swing and mid level with a known delay on one leg, swapped legs, unequal delays on rising and falling edges in both orders, a glitch short of the band and one beyond it, and a leg that misses a pulse. The pad capacitance tests in `tests/test_blocks.py` use two legs of known resistance and unequal capacitance behind a load that does not change the answer. The transition tests there use piecewise-linear edges with unequal rise and fall times, different again on the runs and on the 0101 bits and at different levels, in both orders, with a wobble inside the band, a bit that stops short of the 80 % point and a missing 0101 run. The mixed-mode tests use a shunt capacitor on one leg, the same network with the pads exchanged, and a transconductance from PADP into PADN, which tells SDC22 from SCD22.
