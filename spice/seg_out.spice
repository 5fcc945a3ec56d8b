* seg_out: one SST segment, pull-up and pull-down of about 1200 ohm with a split 9-bit trim each
.subckt seg_out PG NG PAD PUB0 PUB1 PUB2 PUB3 PUB4 PUB5 PUB6 PUB7 PUB8
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 VDD VSS rcontact=152

* Bits 4 to 8 are the coarse stage (ports.COARSE_BITS) and bits 0 to 3 the fine stage. The
* calibration's search decides the coarse bits with the fine bits at zero, and the fine range
* covers at least 1.5 coarse steps at ff, so the code only needs to be monotonic within a stage.
* Decks may set rcontact (152 ohm nominal, 252 at the high-resistance corner); the heads of each
* res_generic_po are written out in its r, three rows of six contacts at each end. res_high_po
* holds its heads in the kit model.

* pull-up fixed finger
* 1232 ohm at tt, 1.41 um wide for the side's whole current at code 0
XRUF PAD UF VSS sky130_fd_pr__res_high_po_1p41 l=4.135
* about 245 ohm at tt, four fingers around two drains
XMUF UF PG UX VDD sky130_fd_pr__pfet_01v8 w=15.5 l=0.15 ad=2.5575 as=3.8363 pd=17.14 ps=25.71
* 110 ohm, so the switch's source stays close to its rail
XRUR UX VDD sky130_fd_pr__res_generic_po w=2 l=3.864 r={2*rcontact/18}

* pull-up fine bits 0 to 3, 110 down to 59 ohm from UX to VDD
* bit 0: 871 ohm, enable 1065 ohm
XRUT0 UX UT0 VSS sky130_fd_pr__res_high_po_1p41 l=2.58
XMUT0 UT0 PUB0 VDD VDD sky130_fd_pr__pfet_01v8 w=3.571 l=0.15 ad=1.1785 as=1.1785 pd=7.80 ps=7.80
* bit 1: 436 ohm, enable 532 ohm
XRUT1 UX UT1 VSS sky130_fd_pr__res_high_po_1p41 l=0.69
XMUT1 UT1 PUB1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.571 l=0.15 ad=1.1785 as=1.1785 pd=7.80 ps=7.80 m=2
* bit 2: 218 ohm, enable 266 ohm
XRUT2 UX UT2 VSS sky130_fd_pr__res_high_po_2p85 l=0.653
XMUT2 UT2 PUB2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.571 l=0.15 ad=1.1785 as=1.1785 pd=7.80 ps=7.80 m=4
* bit 3: 109 ohm, enable 133 ohm
XRUT3 UX UT3 VSS sky130_fd_pr__res_high_po_5p73 l=0.636
XMUT3 UT3 PUB3 VDD VDD sky130_fd_pr__pfet_01v8 w=3.571 l=0.15 ad=1.1785 as=1.1785 pd=7.80 ps=7.80 m=8

* pull-up coarse bits 4 to 8: finger, one switch at VDD
* A disabled finger's switch is held off, so its finger end shows the pad one off drain.
* bit 4: 1 x 59348 ohm, switch 9052 ohm (13% of the bit)
XRU4 PAD UC4 VSS sky130_fd_pr__res_high_po_0p35 l=58.591
XMUD4 UC4 UG4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
* bit 5: 1 x 29674 ohm, switch 4526 ohm (13% of the bit)
XRU5 PAD UC5 VSS sky130_fd_pr__res_high_po_0p35 l=28.812
XMUD5 UC5 UG5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.1386 pd=0.75 ps=1.50 m=2
* bit 6: 1 x 14837 ohm, switch 2263 ohm (13% of the bit)
XRU6 PAD UC6 VSS sky130_fd_pr__res_high_po_0p35 l=13.922
XMUD6 UC6 UG6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.1386 pd=0.75 ps=1.50 m=4
* bit 7: 1 x 7418 ohm, switch 1132 ohm (13% of the bit)
XRU7 PAD UC7 VSS sky130_fd_pr__res_high_po_0p35 l=6.478
XMUD7 UC7 UG7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.1386 pd=0.75 ps=1.50 m=8
* bit 8: 1 x 3709 ohm, switch 566 ohm (13% of the bit)
XRU8 PAD UC8 VSS sky130_fd_pr__res_high_po_0p35 l=2.755
XMUD8 UC8 UG8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.1386 pd=0.75 ps=1.50 m=16

* pull-up coarse gates: pass gate from PG while enabled, keeper to VDD while disabled
* The inverter makes bit k itself (UNk), because the cell gets only its complement.
* Inverters and keepers are minimum, since they only hold static levels. The pass gates
* grow with the switch they drive (about 0.105 um a unit), with 0.42 um at least.
* bit 4
XMUI4P UN4 PUB4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
XMUI4N UN4 PUB4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
XMUP4N UG4 UN4 PG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
XMUP4P UG4 PUB4 PG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
XMUK4 UG4 UN4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
* bit 5
XMUI5P UN5 PUB5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
XMUI5N UN5 PUB5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
XMUP5N UG5 UN5 PG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
XMUP5P UG5 PUB5 PG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
XMUK5 UG5 UN5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
* bit 6
XMUI6P UN6 PUB6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
XMUI6N UN6 PUB6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
XMUP6N UG6 UN6 PG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
XMUP6P UG6 PUB6 PG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
XMUK6 UG6 UN6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
* bit 7
XMUI7P UN7 PUB7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
XMUI7N UN7 PUB7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
XMUP7N UG7 UN7 PG VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2772 as=0.2772 pd=2.34 ps=2.34
XMUP7P UG7 PUB7 PG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2772 as=0.2772 pd=2.34 ps=2.34
XMUK7 UG7 UN7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
* bit 8
XMUI8P UN8 PUB8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
XMUI8N UN8 PUB8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
XMUP8N UG8 UN8 PG VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.5544 as=0.5544 pd=4.02 ps=4.02
XMUP8P UG8 PUB8 PG VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.5544 as=0.5544 pd=4.02 ps=4.02
XMUK8 UG8 UN8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50

* pull-down fixed finger
* 1262 ohm at tt, 1.41 um wide for the side's whole current at code 0
XRDF PAD DF VSS sky130_fd_pr__res_high_po_1p41 l=4.265
* about 125 ohm at tt, four fingers around two drains
XMDF DF NG DX VSS sky130_fd_pr__nfet_01v8 w=9 l=0.2 ad=1.4850 as=2.2275 pd=9.95 ps=14.93
* 200 ohm, so the switch's source stays close to its rail
XRDR DX VSS sky130_fd_pr__res_generic_po w=2 l=7.598 r={2*rcontact/18}

* pull-down fine bits 0 to 3, 200 down to 145 ohm from DX to VSS
* bit 0: 5918 ohm, enable 1973 ohm
XRDT0 DX DT0 VSS sky130_fd_pr__res_high_po_0p35 l=4.99
XMDT0 DT0 PD0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.442 l=0.15 ad=0.1459 as=0.1459 pd=1.54 ps=1.54
* bit 1: 2959 ohm, enable 986 ohm
XRDT1 DX DT1 VSS sky130_fd_pr__res_high_po_0p35 l=2.01
XMDT1 DT1 PD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.442 l=0.15 ad=0.1459 as=0.1459 pd=1.54 ps=1.54 m=2
* bit 2: 1480 ohm, enable 493 ohm
XRDT2 DX DT2 VSS sky130_fd_pr__res_high_po_0p35 l=0.518
XMDT2 DT2 PD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.442 l=0.15 ad=0.1459 as=0.1459 pd=1.54 ps=1.54 m=4
* bit 3: 740 ohm, enable 247 ohm
XRDT3 DX DT3 VSS sky130_fd_pr__res_high_po_1p41 l=2.002
XMDT3 DT3 PD3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.442 l=0.15 ad=0.1459 as=0.1459 pd=1.54 ps=1.54 m=8

* pull-down coarse bits 4 to 8: finger, one switch at VSS
* A disabled finger's switch is held off, so its finger end shows the pad one off drain.
* bit 4: 1 x 65714 ohm, switch 2686 ohm (4% of the bit)
XRD4 PAD DC4 VSS sky130_fd_pr__res_high_po_0p35 l=64.98
XMDD4 DC4 DG4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
* bit 5: 1 x 31514 ohm, switch 2686 ohm (8% of the bit)
XRD5 PAD DC5 VSS sky130_fd_pr__res_high_po_0p35 l=30.659
XMDD5 DC5 DG5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
* bit 6: 1 x 15757 ohm, switch 1343 ohm (8% of the bit)
XRD6 PAD DC6 VSS sky130_fd_pr__res_high_po_0p35 l=14.846
XMDD6 DC6 DG6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.0693 as=0.1386 pd=0.75 ps=1.50 m=2
* bit 7: 1 x 7879 ohm, switch 671 ohm (8% of the bit)
XRD7 PAD DC7 VSS sky130_fd_pr__res_high_po_0p35 l=6.939
XMDD7 DC7 DG7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.0693 as=0.1386 pd=0.75 ps=1.50 m=4
* bit 8: 1 x 3939 ohm, switch 336 ohm (8% of the bit)
XRD8 PAD DC8 VSS sky130_fd_pr__res_high_po_0p35 l=2.986
XMDD8 DC8 DG8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.0693 as=0.1386 pd=0.75 ps=1.50 m=8

* pull-down coarse gates: pass gate from NG while enabled, keeper to VSS while disabled
* The inverter makes the complement of PDk (DNk) for the pass gate's pfet and the keeper.
* Inverters and keepers are minimum, since they only hold static levels. The pass gates
* grow with the switch they drive (about 0.105 um a unit), with 0.42 um at least.
* bit 4
XMDI4P DN4 PD4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
XMDI4N DN4 PD4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
XMDP4N DG4 PD4 NG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
XMDP4P DG4 DN4 NG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
XMDK4 DG4 DN4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
* bit 5
XMDI5P DN5 PD5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
XMDI5N DN5 PD5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
XMDP5N DG5 PD5 NG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
XMDP5P DG5 DN5 NG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
XMDK5 DG5 DN5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
* bit 6
XMDI6P DN6 PD6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
XMDI6N DN6 PD6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
XMDP6N DG6 PD6 NG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
XMDP6P DG6 DN6 NG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
XMDK6 DG6 DN6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
* bit 7
XMDI7P DN7 PD7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
XMDI7N DN7 PD7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
XMDP7N DG7 PD7 NG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
XMDP7P DG7 DN7 NG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
XMDK7 DG7 DN7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
* bit 8
XMDI8P DN8 PD8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
XMDI8N DN8 PD8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50
XMDP8N DG8 PD8 NG VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2772 as=0.2772 pd=2.34 ps=2.34
XMDP8P DG8 DN8 NG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2772 as=0.2772 pd=2.34 ps=2.34
XMDK8 DG8 DN8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.1386 pd=1.50 ps=1.50

.ends seg_out
