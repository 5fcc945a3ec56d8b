* seg_out: one SST segment, pull-up and pull-down of about 1200 ohm with a 9-bit trim each
.subckt seg_out PG NG PAD PUB0 PUB1 PUB2 PUB3 PUB4 PUB5 PUB6 PUB7 PUB8
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 VDD VSS rcontact=152

* poly contact heads
* Every res_generic_po carries its two heads in r, three rows of contacts at each end, four
* to a row at 1.5 um and three at 1 um (licon 0.17, spacing 0.17, poly enclosure 0.05).
* Decks may set rcontact (152 ohm nominal, 252 at the high-resistance corner). The heads are
* written out in each r, because a .param inside the subcircuit breaks ngspice where a deck holds
* the cell twice (out_stage's schematic brings its own copy).

* poly bodies
* res_generic_po has no capacitance in its model, and LVS finds no device for a cap_p2ps, so
* the bodies are left out here. The drawn stage's netlist (voltlaunch.extracted) puts half of
* each body's area with its heads (l + 2.08) on either end, as voltlaunch.polybody gives it.

* pull-up series resistor, 200 ohm at tt with its heads
* 1.5 um carries the side's 0.9 mA at most (pad at a rail) at 0.6 mA/um.
XRUS PAD NU sky130_fd_pr__res_generic_po w=1.5 l=5.233 r={2*rcontact/12}

* pull-up fixed finger, 1175 ohm of poly and its data switch
* The body is res_high_po like the coarse fingers, so the two keep their ratio over the
* corners, and 1.41 um wide for the finger current. The pfet is about 300 ohm at tt
* (ron_pfet ronp_l015_vds01_tt, 3802 ohm um), so the transistors hold 15 to 25% of R.
* It is drawn as four fingers around two drains, which halves the drain on UX and keeps its
* switch row low.
XRUF NU UF1 VSS sky130_fd_pr__res_high_po_1p41 l=2.415
XRUT1 UF1 UF2 sky130_fd_pr__res_generic_po w=1 l=3.255 r={2*rcontact/9}
XRUT0 UF2 UX sky130_fd_pr__res_generic_po w=1 l=2.080 r={2*rcontact/9}
XMUF UX PG VDD VDD sky130_fd_pr__pfet_01v8 w=12.48 l=0.15 ad=2.0592 as=3.0888 pd=13.8 ps=20.7

* pull-up fine bits 0 and 1, shunts of a few kohm across the last two poly pieces
XMUT1 UF1 PUB1 UF2 VDD sky130_fd_pr__pfet_01v8 w=0.69 l=0.15 ad=0.2277 as=0.2277 pd=2.04 ps=2.04
XMUT0 UF2 PUB0 UX VDD sky130_fd_pr__pfet_01v8 w=0.68 l=0.15 ad=0.2244 as=0.2244 pd=2.02 ps=2.02

* pull-up coarse bits 2 to 8: finger, data switch, enable, VDD
* The data switch sits at the finger end and the enable at VDD, so PG carries no more
* gate than one 0.50 um pfet a unit pair. Pairs of m >= 2 are mirrored to share the
* finger-end drain. Their middle node is one net (UEk) for all m pairs, so the layout contacts
* each pair's middle diffusion and joins them under the row; single pairs leave it uncontacted.
* ad, as, pd and ps are the drawn values (per finger for m > 1).
* Every coarse finger is res_high_po of 0.35 um. res_xhigh_po would take a sixth of the area,
* but the kit's voltage-dependent body model lets the drv_out operating point settle where
* that body is a negative resistance. Bits 6 to 8 are 1, 2 and 4 strips of one 6.76 kohm
* unit, and bits 4 to 8 switch through m-multiples of one pair (0.50 um data, 1.35 um enable).
* Bits 2 and 3 use minimum pairs, so their poly is 14% and 12% above the binary value.
XRU2 NU UC2 VSS sky130_fd_pr__res_high_po_0p35 l=123.09
XMUD2 UC2 PG UE2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.0693 pd=1.50 ps=0.75
XMUE2 UE2 PUB2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75
XRU3 NU UC3 VSS sky130_fd_pr__res_high_po_0p35 l=59.97
XMUD3 UC3 PG UE3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.0693 pd=1.50 ps=0.75
XMUE3 UE3 PUB3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75
XRU4 NU UC4 VSS sky130_fd_pr__res_high_po_0p35 l=26.24
XMUD4 UC4 PG UE4 VDD sky130_fd_pr__pfet_01v8 w=0.50 l=0.15 ad=0.1650 as=0.1888 pd=1.66 ps=1.68
XMUE4 UE4 PUB4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 ad=0.1888 as=0.4455 pd=1.68 ps=3.36
XRU5 NU UC5 VSS sky130_fd_pr__res_high_po_0p35 l=12.63
XMUD5 UC5 PG UE5 VDD sky130_fd_pr__pfet_01v8 w=0.50 l=0.15 ad=0.0825 as=0.2477 pd=0.83 ps=1.78 m=2
XMUE5 UE5 PUB5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 ad=0.2477 as=0.2228 pd=1.78 ps=1.68 m=2
XRU6A NU UC6 VSS sky130_fd_pr__res_high_po_0p35 l=5.83
XMUD6 UC6 PG UE6 VDD sky130_fd_pr__pfet_01v8 w=0.50 l=0.15 ad=0.0825 as=0.2477 pd=0.83 ps=1.78 m=4
XMUE6 UE6 PUB6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 ad=0.2477 as=0.2784 pd=1.78 ps=2.10 m=4
XRU7A NU UC7 VSS sky130_fd_pr__res_high_po_0p35 l=5.83
XRU7B NU UC7 VSS sky130_fd_pr__res_high_po_0p35 l=5.83
XMUD7 UC7 PG UE7 VDD sky130_fd_pr__pfet_01v8 w=0.50 l=0.15 ad=0.0825 as=0.2477 pd=0.83 ps=1.78 m=8
XMUE7 UE7 PUB7 VDD VDD sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 ad=0.2477 as=0.2784 pd=1.78 ps=2.10 m=8
XRU8A NU UC8 VSS sky130_fd_pr__res_high_po_0p35 l=5.83
XRU8B NU UC8 VSS sky130_fd_pr__res_high_po_0p35 l=5.83
XRU8C NU UC8 VSS sky130_fd_pr__res_high_po_0p35 l=5.83
XRU8D NU UC8 VSS sky130_fd_pr__res_high_po_0p35 l=5.83
XMUD8 UC8 PG UE8 VDD sky130_fd_pr__pfet_01v8 w=0.50 l=0.15 ad=0.0825 as=0.2477 pd=0.83 ps=1.78 m=16
XMUE8 UE8 PUB8 VDD VDD sky130_fd_pr__pfet_01v8 w=1.35 l=0.15 ad=0.2477 as=0.2645 pd=1.78 ps=1.99 m=16

* pull-down series resistor, as the pull-up's
XRDS PAD ND sky130_fd_pr__res_generic_po w=1.5 l=5.233 r={2*rcontact/12}

* pull-down fixed finger, 1490 ohm of poly and its data switch
* L 0.2 at 8.06 um is about 140 ohm at tt, 10% of R. At L 0.15 the kit model needed gmin
* stepping at every DC point at ff and -40 C. Four fingers around two drains.
XRDF ND DF1 VSS sky130_fd_pr__res_high_po_1p41 l=4.162
XRDT1 DF1 DF2 sky130_fd_pr__res_generic_po w=1 l=2.276 r={2*rcontact/9}
XRDT0 DF2 DX sky130_fd_pr__res_generic_po w=1 l=1.395 r={2*rcontact/9}
XMDF DX NG VSS VSS sky130_fd_pr__nfet_01v8 w=8.06 l=0.20 ad=1.3299 as=1.9949 pd=9.38 ps=14.07

* pull-down fine bits 0 and 1, shunts of a few kohm across the last two poly pieces
XMDT1 DF1 PD1 DF2 VSS sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 ad=0.1452 as=0.1452 pd=1.54 ps=1.54
XMDT0 DF2 PD0 DX VSS sky130_fd_pr__nfet_01v8 w=0.44 l=0.15 ad=0.1452 as=0.1452 pd=1.54 ps=1.54

* pull-down coarse bits 2 to 8: finger, data switch, enable, VSS
* Bits 6 to 8 are strips of one 6.94 kohm unit. Bits 5 to 8 switch through m-multiples of
* one 0.55 um pair at L 0.2 with a 0.84 um enable, bits 2 to 4 through minimum pairs, with
* poly 24%, 22% and 11% above the binary value.
XRD2 ND DC2 VSS sky130_fd_pr__res_high_po_0p35 l=137.57
XMDD2 DC2 NG DE2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1386 as=0.0693 pd=1.50 ps=0.75
XMDE2 DE2 PD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75
XRD3 ND DC3 VSS sky130_fd_pr__res_high_po_0p35 l=66.91
XMDD3 DC3 NG DE3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1386 as=0.0693 pd=1.50 ps=0.75
XMDE3 DE3 PD3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.0693 pd=0.75 ps=0.75
XRD4 ND DC4 VSS sky130_fd_pr__res_high_po_0p35 l=29.95
XMDD4 DC4 NG DE4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.20 ad=0.1386 as=0.0693 pd=1.50 ps=0.75
XMDE4 DE4 PD4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.1386 pd=0.75 ps=1.50
XRD5 ND DC5 VSS sky130_fd_pr__res_high_po_0p35 l=13.00
XMDD5 DC5 NG DE5 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 ad=0.1815 as=0.1270 pd=1.76 ps=1.17
XMDE5 DE5 PD5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1270 as=0.2772 pd=1.17 ps=2.34
XRD6A ND DC6 VSS sky130_fd_pr__res_high_po_0p35 l=6.01
XMDD6 DC6 NG DE6 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 ad=0.0907 as=0.1661 pd=0.88 ps=1.27 m=2
XMDE6 DE6 PD6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1661 as=0.2079 pd=1.27 ps=1.75 m=2
XRD7A ND DC7 VSS sky130_fd_pr__res_high_po_0p35 l=6.01
XRD7B ND DC7 VSS sky130_fd_pr__res_high_po_0p35 l=6.01
XMDD7 DC7 NG DE7 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 ad=0.0907 as=0.1661 pd=0.88 ps=1.27 m=4
XMDE7 DE7 PD7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1661 as=0.1733 pd=1.27 ps=1.46 m=4
XRD8A ND DC8 VSS sky130_fd_pr__res_high_po_0p35 l=6.01
XRD8B ND DC8 VSS sky130_fd_pr__res_high_po_0p35 l=6.01
XRD8C ND DC8 VSS sky130_fd_pr__res_high_po_0p35 l=6.01
XRD8D ND DC8 VSS sky130_fd_pr__res_high_po_0p35 l=6.01
XMDD8 DC8 NG DE8 VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.20 ad=0.0907 as=0.1661 pd=0.88 ps=1.27 m=8
XMDE8 DE8 PD8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1661 as=0.1733 pd=1.27 ps=1.46 m=8

.ends seg_out
