* seg_out: one SST segment, pull-up and pull-down of about 1200 ohm with a split 9-bit trim each
.subckt seg_out PG NG PAD PUB0 PUB1 PUB2 PUB3 PUB4 PUB5 PUB6 PUB7 PUB8
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 VDD VSS rcontact=152

* Bits 4 to 8 are the coarse stage and bits 0 to 3 the fine stage (ports.COARSE_BITS). The
* calibration's search decides the coarse bits with the fine bits at zero, and the fine range
* covers at least 1.5 coarse steps at ff, so the code only needs to be monotonic within a stage.
* Decks may set rcontact (152 ohm nominal, 252 at the high-resistance corner); the heads of each
* res_generic_po are written out in its r, three rows of contacts at each end. res_high_po holds
* its heads in the kit model.

* pull-up fixed finger
* 1.41 um of res_high_po for the whole side's current at code 0
XRUF PAD UF VSS sky130_fd_pr__res_high_po_1p41 l=4.135
* about 245 ohm at tt, 20% of R; four fingers around two drains keep UF small
XMUF UF PG UX VDD sky130_fd_pr__pfet_01v8 w=15.5 l=0.15 ad=2.5575 as=3.8363 pd=17.14 ps=25.71
* rail piece, 110 ohm; its drop lifts the switch's source and spreads dV/dI over V/I
* (4.55% from the mean at 130 ohm), so it is kept low and the fine trim sits beside it
XRUR UX VDD sky130_fd_pr__res_generic_po w=2 l=3.864 r={2*rcontact/18}

* pull-up fine bits 0 to 3: poly to the rail beside the rail piece, behind the data switch
* 871, 436, 218 and 109 ohm, each enable 55% of its finger
XRUT0 UX UT0 VSS sky130_fd_pr__res_high_po_1p41 l=2.58
XMUT0 UT0 PUB0 VDD VDD sky130_fd_pr__pfet_01v8 w=3.571 l=0.15 ad=1.1785 as=1.1785 pd=7.80 ps=7.80
XRUT1 UX UT1 VSS sky130_fd_pr__res_high_po_1p41 l=0.69
XMUT1 UT1 PUB1 VDD VDD sky130_fd_pr__pfet_01v8 w=3.571 l=0.15 ad=1.1785 as=1.1785 pd=7.80 ps=7.80 m=2
XRUT2 UX UT2 VSS sky130_fd_pr__res_high_po_2p85 l=0.653
XMUT2 UT2 PUB2 VDD VDD sky130_fd_pr__pfet_01v8 w=3.571 l=0.15 ad=1.1785 as=1.1785 pd=7.80 ps=7.80 m=4
XRUT3 UX UT3 VSS sky130_fd_pr__res_high_po_5p73 l=0.636
XMUT3 UT3 PUB3 VDD VDD sky130_fd_pr__pfet_01v8 w=3.571 l=0.15 ad=1.1785 as=1.1785 pd=7.80 ps=7.80 m=8

* pull-up coarse bits 4 to 8: finger, data switch, enable, VDD
* One 14.2 kohm strip is the unit of bits 6 to 8; bits 4 and 5 are single long strips. Each
* pair is 17% of its bit, m multiples of a minimum data pfet and a 1.5 um enable; a narrower
* enable pushed the ratio at ss_cold past 4%.
XRU4 PAD UC4 VSS sky130_fd_pr__res_high_po_0p35 l=56.047
XMUD4 UC4 PG UE4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1386 as=0.0693 pd=1.50 ps=0.75
XMUE4 UE4 PUB4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2475 as=0.4950 pd=1.83 ps=3.66
XRU5 PAD UC5 VSS sky130_fd_pr__res_high_po_0p35 l=27.54
XMUD5 UC5 PG UE5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.2752 pd=0.75 ps=1.93 m=2
XMUE5 UE5 PUB5 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2752 as=0.2475 pd=1.93 ps=1.83 m=2
XRU6A PAD UC6 VSS sky130_fd_pr__res_high_po_0p35 l=13.286
XMUD6 UC6 PG UE6 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.2752 pd=0.75 ps=1.93 m=4
XMUE6 UE6 PUB6 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2752 as=0.2475 pd=1.93 ps=1.83 m=4
XRU7A PAD UC7 VSS sky130_fd_pr__res_high_po_0p35 l=13.286
XRU7B PAD UC7 VSS sky130_fd_pr__res_high_po_0p35 l=13.286
XMUD7 UC7 PG UE7 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.2752 pd=0.75 ps=1.93 m=8
XMUE7 UE7 PUB7 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2752 as=0.2475 pd=1.93 ps=1.83 m=8
XRU8A PAD UC8 VSS sky130_fd_pr__res_high_po_0p35 l=13.286
XRU8B PAD UC8 VSS sky130_fd_pr__res_high_po_0p35 l=13.286
XRU8C PAD UC8 VSS sky130_fd_pr__res_high_po_0p35 l=13.286
XRU8D PAD UC8 VSS sky130_fd_pr__res_high_po_0p35 l=13.286
XMUD8 UC8 PG UE8 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0693 as=0.2752 pd=0.75 ps=1.93 m=16
XMUE8 UE8 PUB8 VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.2752 as=0.2475 pd=1.93 ps=1.83 m=16

* pull-down fixed finger
* 1.41 um of res_high_po for the whole side's current at code 0
XRDF PAD DF VSS sky130_fd_pr__res_high_po_1p41 l=4.265
* about 125 ohm at tt; L 0.2 because the kit model needs gmin stepping at L 0.15, ff and -40 C
XMDF DF NG DX VSS sky130_fd_pr__nfet_01v8 w=9 l=0.2 ad=1.4850 as=2.2275 pd=9.95 ps=14.93
* rail piece, 200 ohm, which the nfet's larger overdrive tolerates
XRDR DX VSS sky130_fd_pr__res_generic_po w=2 l=7.598 r={2*rcontact/18}

* pull-down fine bits 0 to 3, as the pull-up's
* 5918, 2959, 1480 and 740 ohm, each enable 25% of its finger
XRDT0 DX DT0 VSS sky130_fd_pr__res_high_po_0p35 l=4.99
XMDT0 DT0 PD0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.442 l=0.15 ad=0.1459 as=0.1459 pd=1.54 ps=1.54
XRDT1 DX DT1 VSS sky130_fd_pr__res_high_po_0p35 l=2.01
XMDT1 DT1 PD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.442 l=0.15 ad=0.1459 as=0.1459 pd=1.54 ps=1.54 m=2
XRDT2 DX DT2 VSS sky130_fd_pr__res_high_po_0p35 l=0.518
XMDT2 DT2 PD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.442 l=0.15 ad=0.1459 as=0.1459 pd=1.54 ps=1.54 m=4
XRDT3 DX DT3 VSS sky130_fd_pr__res_high_po_1p41 l=2.002
XMDT3 DT3 PD3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.442 l=0.15 ad=0.1459 as=0.1459 pd=1.54 ps=1.54 m=8

* pull-down coarse bits 4 to 8: finger, data switch, enable, VSS
* One 15.0 kohm strip is the unit of bits 6 to 8. Bits 4 and 5 are single pairs to keep NG's
* gate below today's, so their pairs are 6% and 12% of the bit.
XRD4 PAD DC4 VSS sky130_fd_pr__res_high_po_0p35 l=63.389
XMDD4 DC4 NG DE4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1386 as=0.0693 pd=1.50 ps=0.75
XMDE4 DE4 PD4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.0908 as=0.1815 pd=0.88 ps=1.76
XRD5 PAD DC5 VSS sky130_fd_pr__res_high_po_0p35 l=29.068
XMDD5 DC5 NG DE5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.1386 as=0.0693 pd=1.50 ps=0.75
XMDE5 DE5 PD5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.0908 as=0.1815 pd=0.88 ps=1.76
XRD6A PAD DC6 VSS sky130_fd_pr__res_high_po_0p35 l=14.05
XMDD6 DC6 NG DE6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.0693 as=0.1009 pd=0.75 ps=0.98 m=2
XMDE6 DE6 PD6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1009 as=0.0908 pd=0.98 ps=0.88 m=2
XRD7A PAD DC7 VSS sky130_fd_pr__res_high_po_0p35 l=14.05
XRD7B PAD DC7 VSS sky130_fd_pr__res_high_po_0p35 l=14.05
XMDD7 DC7 NG DE7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.0693 as=0.1009 pd=0.75 ps=0.98 m=4
XMDE7 DE7 PD7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1009 as=0.0908 pd=0.98 ps=0.88 m=4
XRD8A PAD DC8 VSS sky130_fd_pr__res_high_po_0p35 l=14.05
XRD8B PAD DC8 VSS sky130_fd_pr__res_high_po_0p35 l=14.05
XRD8C PAD DC8 VSS sky130_fd_pr__res_high_po_0p35 l=14.05
XRD8D PAD DC8 VSS sky130_fd_pr__res_high_po_0p35 l=14.05
XMDD8 DC8 NG DE8 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.2 ad=0.0693 as=0.1009 pd=0.75 ps=0.98 m=8
XMDE8 DE8 PD8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1009 as=0.0908 pd=0.98 ps=0.88 m=8

.ends seg_out
