* final 2:1 tap mux at 1.25 GHz, Y = H while CK is high and L while CK is low
.subckt tap_mux H L CK CKB Y VDD VSS

* data inverters
* Data settles well before its gate opens, so these only set the gate's drive.
XNH HB H VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPH HB H VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18
XNL LB L VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPL LB L VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18

* clock gates
* Transmission gates rather than clocked inverters: with clocked inverters the true and
* complement lines drifted 15 ps apart between ss and ff, with gates 4 ps (skew sweep).
XNGH M CK HB VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPGH M CKB HB VDD sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78
XNGL M CKB LB VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XPGL M CK LB VDD sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78

* output chain, fanout about 4 a stage
* P2 and P3 trim the skew of true against complement (skew sweep), which 1 um of P2 or
* 2 um of P3 moves by about 7 ps.
XN2 M2 M VSS VSS sky130_fd_pr__nfet_01v8 w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
XP2 M2 M VDD VDD sky130_fd_pr__pfet_01v8 w=4.7 l=0.15 ad=1.363 as=1.363 pd=9.98 ps=9.98
XN3 M3 M2 VSS VSS sky130_fd_pr__nfet_01v8 w=6.2 l=0.15 ad=1.798 as=1.798 pd=12.98 ps=12.98
XP3 M3 M2 VDD VDD sky130_fd_pr__pfet_01v8 w=5.7 l=0.15 ad=1.653 as=1.653 pd=11.98 ps=11.98 m=4

* line driver into about 860 fF (24 passing and 24 off selectors, 476 fF of tap-line ladder
* in drv_out, 10 fF of route here)
* N4, 46 um in eight fingers, is 34 ohm at ss (ron_nfet ronn_l015_vds03_ss, 1570 ohm um),
* twice the width that gave a 69 ps line fall into the 430 fF lumped load. At that width
* the ladder slowed the far selector's fall from 86 to 154 ps at ss, and the rising line came
* through up to 22 ps ahead of the falling one. P4, 200 um in twenty fingers, is 4.3 times N4,
* near the tt on-resistance ratio (ron_pfet ronp_l015_vds03_tt, 4260 ohm um), so T and C cross
* mid-swing.
XN4 Y M3 VSS VSS sky130_fd_pr__nfet_01v8 w=5.75 l=0.15 ad=1.668 as=1.668 pd=12.08 ps=12.08 m=8
XP4 Y M3 VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=20
.ends tap_mux
