* clock buffer with matched true and complement outputs
.subckt clkbuf CKIN CK CKB VDD VSS

* input inverter, about 5 fF on CKIN
* Electrical fanout 4.1 into n2 and, through the pass gate, the CKB predriver
* (delay_inv inv2_fo8_tt, 62 ps rise at tt).
XN1 n1 CKIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 n1 CKIN VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58

* CK branch, four inversions
* n2 width sets CK fall against CK rise (tt tuning sweep, both equal within 0.2 ps)
* At electrical fanout 2.9 into the predriver it is a little faster than FO4
* (delay_inv inv2_fo8_tt, 62 ps rise at tt).
XN2 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.15 l=0.15 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
XP2 n2 n1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* predriver, fanout about 4 into the driver
* 4.3 counting the pair gates (delay_inv inv4_fo16_tt, 71 ps rise at tt)
XN3 n3 n2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP3 n3 n2 VDD VDD sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 ad=2.175 as=2.175 pd=15.58 ps=15.58
* driver, 150 fF at 76 ps rise and 62 ps fall (10-90, tt)
* P4 is 142 ohm and N4 86 ohm at tt (ron_pfet ronp_l015_vds03_tt, 4260 ohm um, and
* ron_nfet ronn_l015_vds03_tt, 1029 ohm um), an RC of 21 and 13 ps on 150 fF.
* N4 is L 0.18 at the same W/L: at ff and -40 C the L 0.15 card stalls Newton at every
* turn-on of a wide device, which doubled the ff lane run (doc/run_cost.md, fourth round).
XN4 CK n3 VSS VSS sky130_fd_pr__nfet_01v8 w=14.4 l=0.18 ad=4.176 as=4.176 pd=29.38 ps=29.38
XP4 CK n3 VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58

* CKB branch, an always-on pass gate in place of one inversion
* pass gate sized like the n2 inverter so it carries the same delay
* Its two devices are about 640 ohm in parallel at full gate drive at tt
* (ron_nfet ronn_l015_vds03_tt, ron_pfet ronp_l015_vds03_tt).
XNT m2 VDD n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPT m2 VSS n1 VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* predriver, widths from the tt tuning sweep (CKB edges on CK edges within 0.4 ps)
* started from the CK predriver, fanout 4.2 (delay_inv inv4_fo16_tt, 71 ps rise at tt)
XN3B m3 m2 VSS VSS sky130_fd_pr__nfet_01v8 w=3.6 l=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
XP3B m3 m2 VDD VDD sky130_fd_pr__pfet_01v8 w=7.25 l=0.15 ad=2.1025 as=2.1025 pd=15.08 ps=15.08
* driver, same as the CK driver, N4B at L 0.18 as N4 (ron_pfet ronp_l015_vds03_tt, ron_nfet ronn_l015_vds03_tt)
XN4B CKB m3 VSS VSS sky130_fd_pr__nfet_01v8 w=14.4 l=0.18 ad=4.176 as=4.176 pd=29.38 ps=29.38
XP4B CKB m3 VDD VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 ad=8.7 as=8.7 pd=60.58 ps=60.58

* cross-coupled pair on the driver inputs
* Weak enough to be overdriven by the predrivers, strong enough to halve the ff skew of the pass gate path.
* Each pair device has at most 0.57 of the conductance of the predriver device it opposes
* at tt (ron_nfet ronn_l015_vds03_tt, ron_pfet ronp_l015_vds03_tt).
XNX1 m3 n3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPX1 m3 n3 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
XNX2 n3 m3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPX2 n3 m3 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends clkbuf
