# OpenROAD flow of the lane logic

`tx_ctrl`, the top of the lane logic, is placed and routed by the stock OpenROAD-flow-scripts flow on sky130hd. `flow/config.mk` is the flow's design configuration. Yosys reads every file of `rtl/` with `read_slang`, synthesises with `-noabc` and without the kit's adder cells, and the flow takes the netlist through floorplan, placement, clock tree, timing repair, global and detailed routing and its final report with OpenRCX parasitics. Yosys maps to the platform's typical Liberty. Every OpenROAD step after it loads the slow and the fast corner together, so placement, the clock tree and every timing repair see both.

The flow bench (`python3 -m voltlaunch.flowbench`, or `make flow`) deletes its earlier outputs, runs the flow and reads the figures from what the flow wrote. Outside the sign-off command everything goes to `build/flow`, and under it to `orfs/` in the bench's run folder. It prints setup_slack_ns and hold_slack_ns, the worst of both corners in `6_corner_slack.rpt`, route_violations, the detailed router's last count in `5_2_route.log`, each corner's slacks, and the cell count and area from `6_report.json`, with its CPU seconds and peak memory. It fails when a report, a line or a figure is missing or unreadable, when the final SDC lacks the derate, and when the flow fails or runs past 35 minutes. The flow can also be started by hand from the project's root:

```
mkdir -p build/flow
make -C build/flow -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/flow/config.mk TMPDIR=/tmp
```

TMPDIR must be short, because Yosys's abc can hang under a long one.

| File | Contents |
|---|---|
| `flow/config.mk` | design, sources, corners, floorplan and run settings |
| `flow/tx_ctrl.sdc` | clocks, port budgets, the asynchronous inputs and the derate |
| `flow/post_cts.tcl` | timing repair after the clock tree, with the constraints read again |
| `flow/corner_slack.tcl` | worst setup and hold slack of each corner, written in the final step to `6_corner_slack.rpt` |
| `voltlaunch/flowbench.py` | the flow bench |

## Floorplan

The core is square and starts at 30% utilisation, which gives a die of 272.9 by 272.9 um. The power grid is the platform's own (met1 rails, met4 and met5 straps), and the flow's pin placer spreads the 410 ports over met2 and met3 on the four edges. Every cell keeps one free site on each side through global and detailed placement. That halved the detailed router's time at the same slack, and it keeps the `conb_1` tie cells off their neighbours, which would otherwise break the kit's npc.2 rule. After timing repair the core is 44% full.

## Clocks and constraints

| Clock | Source | Period | Notes |
|---|---|---|---|
| clk_word | port | 12.8 ns | registers, sequencer, calibration, pattern generator, segment map |
| clk_half | port | 6.4 ns | tx_ser32, falling edge |
| cmp_clk | generated on the port, from clk_word | 16 word periods | the comparator strobe out of tx_cal |

The two port clocks rise together, as the bench phases do (`voltlaunch/phases.py`), so the word-to-half paths are timed as synchronous. That includes `clk_word` itself, which tx_ser32 samples as `word_phase` on the falling edge of `clk_half`. `cmp_clk` leaves a register of tx_cal and changes only on a tick, one word clock in eight, so it is declared as a divide-by-16 clock on the output port. The generated clock sits on the port rather than on the register, because one on the divider register's own output stops the tree builder. No path inside the block is timed against it. Setup uncertainty is 0.1 ns and hold uncertainty 0.05 ns on every clock.

| Ports | Clock | Max | Min |
|---|---|---|---|
| reg_addr, reg_wdata, reg_write (in) | clk_word | 2.56 ns | 0 |
| reg_rdata, sel, sel_b, trims, enables, status (out) | clk_word | 2.56 ns | 0 |
| d16 (out) | clk_half | 1.6 ns | 0 |
| rst_n, cmp_valid, cmp_q (in) | clk_word at 0 | 6.4 ns path bound | no hold check |

Port budgets count from the mean clock arrival at the registers once the tree is built (`at_mean_arrival` from signoff's `sdc.tcl`), as if the lane's clock tree balanced this block's insertion delay. Before the tree they count from the clock at the port. The flow therefore skips its own timing repair in the clock-tree step, and `flow/post_cts.tcl` reads the constraints again with the tree in place before it repairs. d16 must be valid a quarter of the clk_half period (1.6 ns) after its falling launch edge, ahead of the 16:8 stage's sampling edge. The reset and the comparator outputs enter two-stage synchronisers, so each has a 6.4 ns bound on its wire to the first stage and no hold check. Inputs are driven by a `buf_2` and every output carries 10 fF.

The slow corner is sky130_fd_sc_hd at ss, 1.60 V and 100 C, and the fast one at ff, 1.95 V and -40 C. The kit has no Liberty at the specification's 1.71 V and 105 C or 1.89 V and -40 C, so both stand outside the lane's range. Every cell and net delay is derated by 0.95 early and 1.05 late at both corners. The bench refuses a final SDC without that derate. Hold is repaired to a margin of 0.1 ns.

## Results

The figures come from `signoff sim signoff/lane.toml flow --corner tt --out build/flow_sim2` at commit cc52dd7, which has the user word input and the segment map's idle set. They are timed on the routed layout with the parasitics that the flow's OpenRCX step extracted, in one OpenROAD session with both corners. The three rows flow_setup_slack, flow_hold_slack and flow_violations were met.

| Figure | Slow | Fast |
|---|---|---|
| Worst setup slack | +0.125 ns | +1.030 ns |
| Worst hold slack | +0.321 ns | +0.107 ns |

| Figure | Value |
|---|---|
| Detailed-route violations | 0 |
| Cells of the routed block, fillers aside | 4,051 |
| Standard-cell area | 30,978 um^2 |
| Bench CPU time | 1,298 s |
| Peak memory | 790 MB |

The worst setup path at slow now ends at the d16 outputs (+0.13 ns), and the register paths keep at least 0.27 ns. The worst hold at fast is on the trim override registers behind `reg_wdata` (+0.11 ns).

The first run on this logic (commit 619962a, the user word selected by a mux after the pattern register) missed setup at slow by 0.80 ns: the combinational read of `settled` into `reg_rdata[10]` grew with the idle set's select, and the word mux put 0.5 ns more on the half-clock capture of d16. The user word now goes through the word source's own register, and the status flags are registered before the read port (`doc/failures.md`). The run at commit b88b4db, before either change, gave +0.077 ns of setup at slow, +0.113 ns of hold at fast, no route violation and 4,209 cells, on a 272.9 um square die with 30 % starting utilisation.

The machine had eight cores with a load average of 8 to 10 from other work. In the run at b88b4db pin access took about 1.6 minutes in each of the global and detailed routing steps, and the detailed router 4 minutes more. The run at cc52dd7 took 21.6 CPU-min with other benches on the machine. The two earlier runs that missed setup, and the first that met it, are recorded in `doc/failures.md`.

The flow's `make lvs` fails as installed and is not run, and no DRC deck is run on the flow's GDS. The transistor benches of the lane run the RTL in co-simulation, not this netlist.
