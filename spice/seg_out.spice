* seg_out: one SST segment, pull-up and pull-down of about 1200 ohm with a 9-bit trim each
.subckt seg_out PG NG PAD PUB0 PUB1 PUB2 PUB3 PUB4 PUB5 PUB6 PUB7 PUB8
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 VDD VSS

* pull-up series resistor, 200 ohm at tt
XRUS PAD NU sky130_fd_pr__res_generic_po w=3 l=12.22
XCRUSA PAD VSS sky130_fd_pr__model__parasitic__cap_p2ps w=3 l=14.30 m=0.5
XCRUSB NU VSS sky130_fd_pr__model__parasitic__cap_p2ps w=3 l=14.30 m=0.5

* pull-up fixed finger, 1175 ohm of poly and its data switch
* The pfet is about 300 ohm at tt with under 0.2 V across it (ron_pfet ronp_l015_vds01_tt,
* 3802 ohm um), so the transistors hold 17 to 24% of R over the corners and crossings.
* Bits 0 and 1 shunt the last two poly pieces. Each shunt is a few kohm against 200 or
* 140 ohm of poly, so it moves one or two trim steps and carries a few percent of the
* finger current with millivolts across it.
XRUF NU UF1 sky130_fd_pr__res_generic_po w=2 l=33.68
XCRUFA NU VSS sky130_fd_pr__model__parasitic__cap_p2ps w=2 l=35.76 m=0.5
XCRUFB UF1 VSS sky130_fd_pr__model__parasitic__cap_p2ps w=2 l=35.76 m=0.5
XRUT1 UF1 UF2 sky130_fd_pr__res_generic_po w=2 l=8.07
XMUT1 UF1 PUB1 UF2 VDD sky130_fd_pr__pfet_01v8 w=0.69 l=0.15 ad=0.2001 as=0.2001 pd=1.96 ps=1.96
XRUT0 UF2 UX sky130_fd_pr__res_generic_po w=2 l=5.65
XMUT0 UF2 PUB0 UX VDD sky130_fd_pr__pfet_01v8 w=0.68 l=0.15 ad=0.1972 as=0.1972 pd=1.94 ps=1.94
XMUF UX PG VDD VDD sky130_fd_pr__pfet_01v8 w=12.48 l=0.15 ad=3.6192 as=3.6192 pd=25.54 ps=25.54

* pull-up coarse bits 2 to 8, each a poly finger with its data switch and enable
* Every finger uses the same 0.35 um poly, so the width bias that follows the transistor
* corner moves all of them alike. Bits 4 to 8 are m-multiples of one 0.42 um pair and
* keep their ratios at every corner. Bits 2 and 3 use minimum pairs, so their switches
* are relatively stronger, and their poly is 14% and 12% longer than the binary length
* to land on weight at tt (seg-sweep fit).
XRU2 NU UC2 sky130_fd_pr__res_generic_po w=0.35 l=752.09
XCRU2A NU VSS sky130_fd_pr__model__parasitic__cap_p2ps w=0.35 l=754.17 m=0.5
XCRU2B UC2 VSS sky130_fd_pr__model__parasitic__cap_p2ps w=0.35 l=754.17 m=0.5
XMUD2 UC2 PG UE2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMUE2 UE2 PUB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRU3 NU UC3 sky130_fd_pr__res_generic_po w=0.35 l=369.45
XCRU3A NU VSS sky130_fd_pr__model__parasitic__cap_p2ps w=0.35 l=371.53 m=0.5
XCRU3B UC3 VSS sky130_fd_pr__model__parasitic__cap_p2ps w=0.35 l=371.53 m=0.5
XMUD3 UC3 PG UE3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMUE3 UE3 PUB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRU4 NU UC4 sky130_fd_pr__res_generic_po w=0.35 l=164.93
XCRU4A NU VSS sky130_fd_pr__model__parasitic__cap_p2ps w=0.35 l=167.01 m=0.5
XCRU4B UC4 VSS sky130_fd_pr__model__parasitic__cap_p2ps w=0.35 l=167.01 m=0.5
XMUD4 UC4 PG UE4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMUE4 UE4 PUB4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28
XRU5 NU UC5 sky130_fd_pr__res_generic_po w=0.35 l=82.47
XCRU5A NU VSS sky130_fd_pr__model__parasitic__cap_p2ps w=0.35 l=84.55 m=0.5
XCRU5B UC5 VSS sky130_fd_pr__model__parasitic__cap_p2ps w=0.35 l=84.55 m=0.5
XMUD5 UC5 PG UE5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=2
XMUE5 UE5 PUB5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 m=2
XRU6 NU UC6 sky130_fd_pr__res_generic_po w=0.35 l=41.23
XCRU6A NU VSS sky130_fd_pr__model__parasitic__cap_p2ps w=0.35 l=43.31 m=0.5
XCRU6B UC6 VSS sky130_fd_pr__model__parasitic__cap_p2ps w=0.35 l=43.31 m=0.5
XMUD6 UC6 PG UE6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=4
XMUE6 UE6 PUB6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 m=4
XRU7 NU UC7 sky130_fd_pr__res_generic_po w=0.35 l=20.62
XCRU7A NU VSS sky130_fd_pr__model__parasitic__cap_p2ps w=0.35 l=22.70 m=0.5
XCRU7B UC7 VSS sky130_fd_pr__model__parasitic__cap_p2ps w=0.35 l=22.70 m=0.5
XMUD7 UC7 PG UE7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=8
XMUE7 UE7 PUB7 VDD VDD sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 m=8
XRU8 NU UC8 sky130_fd_pr__res_generic_po w=0.35 l=10.31
XCRU8A NU VSS sky130_fd_pr__model__parasitic__cap_p2ps w=0.35 l=12.39 m=0.5
XCRU8B UC8 VSS sky130_fd_pr__model__parasitic__cap_p2ps w=0.35 l=12.39 m=0.5
XMUD8 UC8 PG UE8 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=16
XMUE8 UE8 PUB8 VDD VDD sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 m=16

* pull-down series resistor, 200 ohm at tt
XRDS PAD ND sky130_fd_pr__res_generic_po w=3 l=12.22
XCRDSA PAD VSS sky130_fd_pr__model__parasitic__cap_p2ps w=3 l=14.30 m=0.5
XCRDSB ND VSS sky130_fd_pr__model__parasitic__cap_p2ps w=3 l=14.30 m=0.5

* pull-down fixed finger, 1490 ohm of poly and its data switch
* L 0.2 at 8.06 um is about 140 ohm at tt, 10% of R (between ron_nfet ronn_l015_vds01_tt
* and ronn_l025_vds01_tt). L 0.3 gave a 27% share at ss and 105 C with res low.
* At ff and -40 C this device has about 40 mV across it, where the kit model needs gmin
* stepping at each DC point, so the ff sweeps take about five minutes.
* Bits 0 and 1 shunt the last two poly pieces of 150 and 105 ohm, as on the pull-up.
XRDF ND DF1 sky130_fd_pr__res_generic_po w=2 l=49.93
XCRDFA ND VSS sky130_fd_pr__model__parasitic__cap_p2ps w=2 l=52.01 m=0.5
XCRDFB DF1 VSS sky130_fd_pr__model__parasitic__cap_p2ps w=2 l=52.01 m=0.5
XRDT1 DF1 DF2 sky130_fd_pr__res_generic_po w=2 l=6.05
XMDT1 DF1 PD1 DF2 VSS sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46
XRDT0 DF2 DX sky130_fd_pr__res_generic_po w=2 l=4.23
XMDT0 DF2 PD0 DX VSS sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 ad=0.1276 as=0.1276 pd=1.46 ps=1.46
XMDF DX NG VSS VSS sky130_fd_pr__nfet_01v8 w=8.06 l=0.20 ad=2.3374 as=2.3374 pd=16.70 ps=16.70

* pull-down coarse bits 2 to 8
* Bits 5 to 8 are m-multiples of one 0.55 um pair at L 0.2 with a 0.84 um enable,
* bits 2 to 4 minimum pairs with poly 24%, 22% and 11% above the binary length
* (seg-sweep fit).
XRD2 ND DC2 sky130_fd_pr__res_generic_po w=0.35 l=839.85
XCRD2A ND VSS sky130_fd_pr__model__parasitic__cap_p2ps w=0.35 l=841.93 m=0.5
XCRD2B DC2 VSS sky130_fd_pr__model__parasitic__cap_p2ps w=0.35 l=841.93 m=0.5
XMDD2 DC2 NG DE2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDE2 DE2 PD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRD3 ND DC3 sky130_fd_pr__res_generic_po w=0.35 l=411.46
XCRD3A ND VSS sky130_fd_pr__model__parasitic__cap_p2ps w=0.35 l=413.54 m=0.5
XCRD3B DC3 VSS sky130_fd_pr__model__parasitic__cap_p2ps w=0.35 l=413.54 m=0.5
XMDD3 DC3 NG DE3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDE3 DE3 PD3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRD4 ND DC4 sky130_fd_pr__res_generic_po w=0.35 l=187.44
XCRD4A ND VSS sky130_fd_pr__model__parasitic__cap_p2ps w=0.35 l=189.52 m=0.5
XCRD4B DC4 VSS sky130_fd_pr__model__parasitic__cap_p2ps w=0.35 l=189.52 m=0.5
XMDD4 DC4 NG DE4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDE4 DE4 PD4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XRD5 ND DC5 sky130_fd_pr__res_generic_po w=0.35 l=84.66
XCRD5A ND VSS sky130_fd_pr__model__parasitic__cap_p2ps w=0.35 l=86.74 m=0.5
XCRD5B DC5 VSS sky130_fd_pr__model__parasitic__cap_p2ps w=0.35 l=86.74 m=0.5
XMDD5 DC5 NG DE5 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
XMDE5 DE5 PD5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRD6 ND DC6 sky130_fd_pr__res_generic_po w=0.35 l=42.33
XCRD6A ND VSS sky130_fd_pr__model__parasitic__cap_p2ps w=0.35 l=44.41 m=0.5
XCRD6B DC6 VSS sky130_fd_pr__model__parasitic__cap_p2ps w=0.35 l=44.41 m=0.5
XMDD6 DC6 NG DE6 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=2
XMDE6 DE6 PD6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=2
XRD7 ND DC7 sky130_fd_pr__res_generic_po w=0.35 l=21.17
XCRD7A ND VSS sky130_fd_pr__model__parasitic__cap_p2ps w=0.35 l=23.25 m=0.5
XCRD7B DC7 VSS sky130_fd_pr__model__parasitic__cap_p2ps w=0.35 l=23.25 m=0.5
XMDD7 DC7 NG DE7 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=4
XMDE7 DE7 PD7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=4
XRD8 ND DC8 sky130_fd_pr__res_generic_po w=0.35 l=10.58
XCRD8A ND VSS sky130_fd_pr__model__parasitic__cap_p2ps w=0.35 l=12.66 m=0.5
XCRD8B DC8 VSS sky130_fd_pr__model__parasitic__cap_p2ps w=0.35 l=12.66 m=0.5
XMDD8 DC8 NG DE8 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 m=8
XMDE8 DE8 PD8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=8

.ends seg_out
