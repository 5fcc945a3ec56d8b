# Energy of the selectors, predrivers, tap lines and output stage

Each of the 48 segments of the driver gets its data from one of the six tap lines through a selector (`seg_sel`, six transmission gates with static one-hot selects) and a predriver (`predrv`, three inverters that end on the segment's PG and NG gates). In `drv_out` all of them share VPWR with the output stage, so the lane's energy figure can't tell them apart. The plan budgets 3 pJ/bit for the 48 selectors and 48 predrivers, 9.6 pJ/bit for the output slices and 3.3 pJ/bit for the six final tap muxes with the tap lines they drive, at tt with the long preset.

## Bench

`make sel-energy` (`voltlaunch/selenergy.py`) measures each group on a supply of its own. It is built like the driver bench's eye deck, with bench copies of `drv_out` and `ffe_taps`, four supply sources, the long preset in place of the short one, and a 100 ohm load at the pads in place of the short channel.

- The bench copy (`drv_split`) is written into the run folder from `spice/levels/drv_out.spice` at every run. Every `seg_sel` and `predrv` instance moves from VPWR to a port VSEL of its own, and `out_stage` stays on VPWR. The copy refuses a driver netlist in which any of the 96 instances is missing or on other rails, or in which anything else uses VPWR.
- The bench copy of `ffe_taps` (`taps_split`) moves its six final `tap_mux` instances to a port VMUX of their own in the same way, and refuses a netlist with another number of them or one on other rails.
- The sources are `vsel` (selectors and predrivers), `vstage` (the output stage), `vmux` (the final tap muxes, and through them the tap lines) and `vpwr` (the clock buffer, the rest of `ffe_taps` and the trim levels).
- The tap lines come from `ffe_taps` behind a `clkbuf`, fed with PRBS7 on E and O, as in the driver bench. The tap lines keep their RC ladders from `drv_out`.
- Each pad carries 200 fF of pad and ESD, with 100 ohm between the pads.
- The trim codes come from the replica sweep and `tx_cal` in Icarus at the bench's corner, and the selects from `tx_regs` and `tx_segmap` in Icarus with the stored long preset: pre 0, main 16, post -8. The plan's budget row was written for pre -2, main 16, post -6.
- The output stage is the project's netlist of the drawn stage (`build/layout/out_stage_extracted.spice`, `make layout`), and every other cell is its schematic. `--schematic` swaps in the stage's schematic.

The bench sends 278 bits. It first checks the pads bit by bit against the sent sequence, then integrates each source's current with `measure.energy_per_bit` over 254 bits, two whole periods of PRBS7. The window runs from the eye centre of bit 16 at the pads to that of bit 270. It starts and ends between edges, and because the sequence repeats, every window of two periods holds the same transitions.

Note that a transmission gate draws no supply current of its own. The charge that a selector passes to its predriver's input comes from the `tap_mux` drivers of `ffe_taps` through the tap line, so it is counted in `vmux`, with the final muxes and tap wiring of the budget. What `vsel` holds is the predrivers (their own nodes, the gate charge of the segments' data switches, and their crowbar current) and the selectors' n-well junctions.

## Results

Run: `make sel-energy` (`SEL_ENERGY_CORNER=<corner>` for ss and ff) at commit 598d50b, on the gated segment's drawn stage as extracted, 254 bits in the window and 278 bits sent, 0 bit errors at the pads at each corner. The three corners ran one after the other, beside the ff margin scan and the drv_out transients. Each deck held 0.20 GB on shared model cards (`doc/run_cost.md`).

| Corner | Trim codes (pu, pd) | Selectors and predrivers | Output stage | Clock buffer, taps and tap lines | CPU-min |
|---|---|---|---|---|---|
| tt | 240, 227 | 5.71 pJ/bit | 10.23 pJ/bit | 3.43 pJ/bit | 8.2 |
| ss, 1.71 V | 401, 417 | 5.68 pJ/bit | 9.35 pJ/bit | 3.22 pJ/bit | 8.3 |
| ff, 1.89 V | 85, 68 | 5.38 pJ/bit | 11.11 pJ/bit | 3.66 pJ/bit | 11.4 |
| budget at tt | | 3 pJ/bit | 9.6 pJ/bit | | |

With the predriver's gate nfets at 1.91 and 1.89 um (commit dfe7a29, set for the P/N skew at the pads), the same bench at tt, on the extracted stage, read 5.74 pJ/bit for the selectors and predrivers, 10.08 pJ/bit for the output stage and 3.43 pJ/bit for the rest, with the same trim codes, 0 bit errors at the pads and 7.8 CPU-min. The output stage draws 0.15 pJ/bit less because the pull-down now turns off sooner on a rising pad and overlaps the pull-up for less time. ss and ff were not run again with these sizes.

The switched-finger stage (commit 1706b63, same bench) read 5.68, 5.20 and 6.17 pJ/bit for the selectors and predrivers and 11.20, 10.14 and 12.26 pJ/bit for the output stage at tt, ss and ff.

The selectors and predrivers take 1.9 times their budget at tt, and they are over it at every corner. Spread over 48 segments, 5.71 pJ/bit is 119 fJ a segment and bit. A segment follows its tap line, which toggles on 64 of every 127 bits of PRBS7, so each toggle costs about 236 fJ, and a rise and a fall together the energy of 146 fF charged to 1.8 V. The data-switch gates on PG and NG are about 80 fF of that (45 and 35 fF by `predrv`'s comments), which alone come to 3.1 pJ/bit at this activity, so the budget can't be met without less gate charge in the segment's data switches. The rest is the predriver's own drains and gates and its crowbar current, which this bench does not separate.

The output stage is 7 % over its budget at tt. With the stored preset and 50 ohm legs the leg currents alone give 17 mA on a bit that repeats its predecessor (16 segments against 8 on each leg) and 9 mA on a transition, 13.0 mA on average over PRBS7 and 9.3 pJ/bit at 1.8 V. That is within the budget. The further 0.9 pJ/bit is dynamic: the pad nodes (1.15 pF each on the drawn gated stage against a budget of 1.1 pF), the segments' own nodes and the switches' crowbar current, which this bench does not separate. The gated stage draws about 1 pJ/bit less than the switched-finger stage, whose pad nodes were 2.1 pF each, and the bench does not separate how much of that the pad node accounts for.

Not run: the schematic stage (`--schematic`), the crossings, and a channel as the load.

## Final muxes and tap lines

Run: `python3 -m voltlaunch.selenergy --corner tt --workdir build/A_taplines/energy` (the command of `make sel-energy` with a run folder of its own) at 9af17f7, with the tap lines as RC ladders (a schematic estimate, `doc/crossed_corners.md`) and N4 and P4 of `tap_mux` at 46 and 200 um. The output stage was the extracted netlist in build/layout, of a segment that was being redrawn at the time, and every other block its schematic. The pads carried 0 bit errors in 278 bits, with 254 bits in the window, and the run took 10.9 CPU-min beside three other decks.

| Supply | tt | Budget |
|---|---|---|
| Selectors and predrivers (`vsel`) | 5.87 pJ/bit | 3 pJ/bit |
| Output stage (`vstage`) | 10.00 pJ/bit | 9.6 pJ/bit |
| Final tap muxes, tap lines and the selectors' passing charge (`vmux`) | 6.01 pJ/bit | 3.3 pJ/bit |
| Clock buffer, latches and trim levels (`vpwr`) | 0.68 pJ/bit | |

The final muxes and tap lines take 6.01 pJ/bit against the 3.3 of the plan, so the row is not met. Each line toggles on 64 of every 127 bits of PRBS7, so a femtofarad on each of the six lines costs 4.9 fJ/bit at 1.8 V. The 476 fF of ladder wire a line comes to 2.3 pJ/bit and the selectors, about 370 fF a line, to 1.8 pJ/bit. The remaining 1.9 pJ/bit is the muxes' own charge and crowbar current, with the line driver now twice as wide. The 3.3 pJ/bit budget counted about 300 fF of wire a line, and the branches that feed each leg's middle add another 175 fF. With the lumped 54 fF and the narrower driver, the same groups and the clock buffer drew 3.43 pJ/bit together (598d50b), so the ladder and the wider driver add about 3.3 pJ/bit. The selectors and predrivers moved from 5.74 to 5.87 pJ/bit. ss and ff were not run.
