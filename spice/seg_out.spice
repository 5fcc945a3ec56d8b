* seg_out: one SST segment, pull-up and pull-down of 1200 ohm, each with a 7-bit trim
.subckt seg_out PG NG PAD PUB0 PUB1 PUB2 PUB3 PUB4 PUB5 PUB6 PD0 PD1 PD2 PD3 PD4 PD5 PD6 VDD VSS

* pull-up resistor, 670 ohm at tt, area for about 1% mismatch, body capacitance split to its ends
XRU PAD NU sky130_fd_pr__res_generic_po w=3 l=40.92
XCU0 PAD VSS sky130_fd_pr__model__parasitic__cap_p2ps w=3 l=43.00 m=0.5
XCU1 NU VSS sky130_fd_pr__model__parasitic__cap_p2ps w=3 l=43.00 m=0.5

* pull-up fixed finger, about 900 ohm at tt (seg-sweep fit)
* 4.4 um is 860 to 970 ohm at tt (ron_pfet ronp_l015_vds01_tt and ronp_l015_vds03_tt)
XPF NU PG VDD VDD sky130_fd_pr__pfet_01v8 w=4.40 l=0.15 ad=1.2760 as=1.2760 pd=9.38 ps=9.38

* pull-up trim, finger k about 2^k x 1.8% of the fixed finger (seg-sweep fit)
* Bits 0 and 1 are too weak for a minimum pair, so their enable length sets the weight.
* From the ron_pfet L rows at tt (ronp_l025_vds01_tt to ronp_l100_vds01_tt) they start at
* 1.8% and 3.8% of the fixed finger.
* Bits 2 to 6 are m-multiples of one 0.68 um pair, so their ratios hold at every corner.
* One pair is about 11 kohm at tt, 7.7% of the fixed finger (ron_pfet ronp_l015_vds01_tt).
* The data device sits next to the resistor and the enable next to the rail, so the enable
* channels and inner nodes stay off NU while it switches (pad fall 58 to 42 ps at tt).
XPD0 NU PG PU0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPE0 PU0 PUB0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.86 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD1 NU PG PU1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPE1 PU1 PUB1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.24 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD2 NU PG PU2 VDD sky130_fd_pr__pfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
XPE2 PU2 PUB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
XPD3 NU PG PU3 VDD sky130_fd_pr__pfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 m=2
XPE3 PU3 PUB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 m=2
XPD4 NU PG PU4 VDD sky130_fd_pr__pfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 m=4
XPE4 PU4 PUB4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 m=4
XPD5 NU PG PU5 VDD sky130_fd_pr__pfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 m=8
XPE5 PU5 PUB5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 m=8
XPD6 NU PG PU6 VDD sky130_fd_pr__pfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 m=16
XPE6 PU6 PUB6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94 m=16

* pull-down resistor, 700 ohm at tt
XRD PAD ND sky130_fd_pr__res_generic_po w=3 l=42.76
XCD0 PAD VSS sky130_fd_pr__model__parasitic__cap_p2ps w=3 l=44.84 m=0.5
XCD1 ND VSS sky130_fd_pr__model__parasitic__cap_p2ps w=3 l=44.84 m=0.5

* pull-down fixed finger, about 1630 ohm at tt
* L 0.75 lies midway between ron_nfet ronn_l050_vds01_tt and ronn_l100_vds01_tt, so 2.2 um
* gives 1520 ohm at tt, and 1710 ohm from the vds03 rows.
* We use L 0.75 here because at ff and -40 C this finger carries most of the current with
* 0.5 V across it, where a 0.15 um nfet is near velocity saturation and its dV/dI is about
* four times its V/I (1.6 times at L 0.75).
XNF ND NG VSS VSS sky130_fd_pr__nfet_01v8 w=2.20 l=0.75 ad=0.6380 as=0.6380 pd=4.98 ps=4.98

* pull-down trim, finger k about 2^k x 6% of the fixed finger (seg-sweep fit)
* Bits 0 to 2 set their weight with the enable length, bits 3 to 6 are m-multiples of one pair.
* From the ron_nfet L rows at tt (ronn_l025_vds01_tt to ronn_l100_vds01_tt, extrapolated for
* L 2.13) bits 0 to 2 start at 6.4%, 13% and 27% of the fixed finger.
* One 0.64 um pair starts at about 2.7 kohm at tt, 56% of the fixed finger
* (ron_nfet ronn_l015_vds01_tt).
XND0 ND NG DN0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNE0 DN0 PD0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.13 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND1 ND NG DN1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNE1 DN1 PD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.90 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND2 ND NG DN2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNE2 DN2 PD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.29 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XND3 ND NG DN3 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XNE3 DN3 PD3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XND4 ND NG DN4 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=2
XNE4 DN4 PD4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=2
XND5 ND NG DN5 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=4
XNE5 DN5 PD5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=4
XND6 ND NG DN6 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=8
XNE6 DN6 PD6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 m=8

.ends seg_out
