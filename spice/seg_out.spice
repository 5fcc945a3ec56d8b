* seg_out: one SST segment, pull-up and pull-down of about 1200 ohm with a 9-bit trim each
.subckt seg_out PG NG PAD PUB0 PUB1 PUB2 PUB3 PUB4 PUB5 PUB6 PUB7 PUB8
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 VDD VSS

* Every capacitance inside a segment hangs on the pad through a few hundred ohm at most, so
* 24 segments and the pad make the return loss. Poly bodies are therefore kept narrow and short:
* the series and fixed resistors are res_generic_po of 1 to 1.5 um, and the long trim fingers
* are res_high_po of 0.35 um (325 ohm/sq), a seventh of the area that 48 ohm/sq poly needs.
* res_generic_po has no body capacitance of its own, so each carries two cap_p2ps halves over
* its drawn area with its heads (l + 2.08); the res_high_po model holds its own.

* pull-up series resistor, 200 ohm at tt
* 1.5 um carries the side's 0.9 mA at most (pad at a rail) at 0.6 mA/um, with 8 fF less than 3 um.
XRUS PAD NU sky130_fd_pr__res_generic_po w=1.5 l=5.99
XCRUSA PAD VSS sky130_fd_pr__model__parasitic__cap_p2ps w=1.5 l=8.07 m=0.5
XCRUSB NU VSS sky130_fd_pr__model__parasitic__cap_p2ps w=1.5 l=8.07 m=0.5

* pull-up fixed finger, 1175 ohm of 1 um poly and its data switch
* The pfet is about 300 ohm at tt with under 0.2 V across it (ron_pfet ronp_l015_vds01_tt,
* 3802 ohm um), so the transistors hold 17 to 24% of R over the corners and crossings.
* Bits 0 and 1 shunt the last two poly pieces. Each shunt is a few kohm against 200 or
* 140 ohm of poly, so it moves one or two trim steps and carries a few percent of the
* finger current with millivolts across it.
XRUF NU UF1 sky130_fd_pr__res_generic_po w=1 l=16.35
XCRUFA NU VSS sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=18.43 m=0.5
XCRUFB UF1 VSS sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=18.43 m=0.5
XRUT1 UF1 UF2 sky130_fd_pr__res_generic_po w=1 l=3.92
XMUT1 UF1 PUB1 UF2 VDD sky130_fd_pr__pfet_01v8 w=0.69 l=0.15 ad=0.2001 as=0.2001 pd=1.96 ps=1.96
XRUT0 UF2 UX sky130_fd_pr__res_generic_po w=1 l=2.74
XMUT0 UF2 PUB0 UX VDD sky130_fd_pr__pfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
XMUF UX PG VDD VDD sky130_fd_pr__pfet_01v8 w=12.48 l=0.15 ad=3.6192 as=3.6192 pd=25.54 ps=25.54

* pull-up coarse bits 2 to 8, each a res_high_po finger with its data switch and enable
* All fingers are 0.35 um, so the width bias of the transistor corner moves them alike.
* Bits 6 to 8 are 1, 2 and 4 strips of one 6.76 kohm unit, so their ratios hold at every
* corner; a unit's heads are 14% of it, bit 2's under 1%, and the heads have no
* temperature coefficient, which moves bits 2 to 5 against the units by under 0.5%.
* The fingers keep the resistances of the former 48 ohm/sq fingers at tt (123.3, 60.6,
* 27.0 and 13.5 kohm for bits 2 to 5): bits 2 and 3 use minimum pairs, so their switches
* are relatively stronger, and their poly is 14% and 12% above the binary value (seg-sweep fit).
* Bits 4 to 8 switch through m-multiples of one pair, a 0.50 um data pfet and a 1.35 um
* enable next to VDD. With 0.42 um the pull-up's dV/dI rose to 1.066 times its V/I at ss
* and -40 C, where res_high_po grows less than 48 ohm/sq poly and the switches take more of R.
XRU2 NU UC2 VSS sky130_fd_pr__res_high_po_0p35 l=123.09
XMUD2 UC2 PG UE2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMUE2 UE2 PUB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRU3 NU UC3 VSS sky130_fd_pr__res_high_po_0p35 l=59.97
XMUD3 UC3 PG UE3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMUE3 UE3 PUB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRU4 NU UC4 VSS sky130_fd_pr__res_high_po_0p35 l=26.24
XMUD4 UC4 PG UE4 VDD sky130_fd_pr__pfet_01v8 w=0.50 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMUE4 UE4 PUB4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XRU5 NU UC5 VSS sky130_fd_pr__res_high_po_0p35 l=12.63
XMUD5 UC5 PG UE5 VDD sky130_fd_pr__pfet_01v8 w=0.50 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2
XMUE5 UE5 PUB5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 m=2
XRU6A NU UC6 VSS sky130_fd_pr__res_high_po_0p35 l=5.83
XMUD6 UC6 PG UE6 VDD sky130_fd_pr__pfet_01v8 w=0.50 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4
XMUE6 UE6 PUB6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 m=4
XRU7A NU UC7 VSS sky130_fd_pr__res_high_po_0p35 l=5.83
XRU7B NU UC7 VSS sky130_fd_pr__res_high_po_0p35 l=5.83
XMUD7 UC7 PG UE7 VDD sky130_fd_pr__pfet_01v8 w=0.50 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=8
XMUE7 UE7 PUB7 VDD VDD sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 m=8
XRU8A NU UC8 VSS sky130_fd_pr__res_high_po_0p35 l=5.83
XRU8B NU UC8 VSS sky130_fd_pr__res_high_po_0p35 l=5.83
XRU8C NU UC8 VSS sky130_fd_pr__res_high_po_0p35 l=5.83
XRU8D NU UC8 VSS sky130_fd_pr__res_high_po_0p35 l=5.83
XMUD8 UC8 PG UE8 VDD sky130_fd_pr__pfet_01v8 w=0.50 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=16
XMUE8 UE8 PUB8 VDD VDD sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 m=16

* pull-down series resistor, 200 ohm at tt, as the pull-up's
XRDS PAD ND sky130_fd_pr__res_generic_po w=1.5 l=5.99
XCRDSA PAD VSS sky130_fd_pr__model__parasitic__cap_p2ps w=1.5 l=8.07 m=0.5
XCRDSB ND VSS sky130_fd_pr__model__parasitic__cap_p2ps w=1.5 l=8.07 m=0.5

* pull-down fixed finger, 1490 ohm of 1 um poly and its data switch
* L 0.2 at 8.06 um is about 140 ohm at tt, 10% of R (between ron_nfet ronn_l015_vds01_tt
* and ronn_l025_vds01_tt). L 0.3 gave a 27% share at ss and 105 C with res low.
* At ff and -40 C this device has about 40 mV across it, where the kit model needs gmin
* stepping at each DC point, so the ff sweeps take about five minutes.
* Bits 0 and 1 shunt the last two poly pieces of 150 and 105 ohm, as on the pull-up.
XRDF ND DF1 sky130_fd_pr__res_generic_po w=1 l=24.25
XCRDFA ND VSS sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=26.33 m=0.5
XCRDFB DF1 VSS sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=26.33 m=0.5
XRDT1 DF1 DF2 sky130_fd_pr__res_generic_po w=1 l=2.94
XMDT1 DF1 PD1 DF2 VSS sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46
XRDT0 DF2 DX sky130_fd_pr__res_generic_po w=1 l=2.05
XMDT0 DF2 PD0 DX VSS sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46
XMDF DX NG VSS VSS sky130_fd_pr__nfet_01v8 w=8.06 l=0.20 ad=2.3374 as=2.3374 pd=16.70 ps=16.70

* pull-down coarse bits 2 to 8, res_high_po fingers as on the pull-up
* Bits 6 to 8 are 1, 2 and 4 strips of one 6.94 kohm unit. Bits 5 to 8 switch through
* m-multiples of one 0.55 um pair at L 0.2 with a 0.84 um enable, bits 2 to 4 through
* minimum pairs, with poly 24%, 22% and 11% above the binary value (137.7, 67.5 and
* 30.7 kohm at tt, seg-sweep fit).
XRD2 ND DC2 VSS sky130_fd_pr__res_high_po_0p35 l=137.57
XMDD2 DC2 NG DE2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDE2 DE2 PD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRD3 ND DC3 VSS sky130_fd_pr__res_high_po_0p35 l=66.91
XMDD3 DC3 NG DE3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDE3 DE3 PD3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRD4 ND DC4 VSS sky130_fd_pr__res_high_po_0p35 l=29.95
XMDD4 DC4 NG DE4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDE4 DE4 PD4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRD5 ND DC5 VSS sky130_fd_pr__res_high_po_0p35 l=13.00
XMDD5 DC5 NG DE5 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMDE5 DE5 PD5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRD6A ND DC6 VSS sky130_fd_pr__res_high_po_0p35 l=6.01
XMDD6 DC6 NG DE6 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=2
XMDE6 DE6 PD6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2
XRD7A ND DC7 VSS sky130_fd_pr__res_high_po_0p35 l=6.01
XRD7B ND DC7 VSS sky130_fd_pr__res_high_po_0p35 l=6.01
XMDD7 DC7 NG DE7 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=4
XMDE7 DE7 PD7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4
XRD8A ND DC8 VSS sky130_fd_pr__res_high_po_0p35 l=6.01
XRD8B ND DC8 VSS sky130_fd_pr__res_high_po_0p35 l=6.01
XRD8C ND DC8 VSS sky130_fd_pr__res_high_po_0p35 l=6.01
XRD8D ND DC8 VSS sky130_fd_pr__res_high_po_0p35 l=6.01
XMDD8 DC8 NG DE8 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=8
XMDE8 DE8 PD8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=8

.ends seg_out
