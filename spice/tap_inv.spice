* half-rate data inverter for the complement tap chain
.subckt tap_inv A Y VDD VSS

* 2x inverter into a mux data inverter and a latch gate, about 6 unit loads
* (delay_inv inv2_fo8_tt, 62 ps rise and 54 ps fall at tt)
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends tap_inv
