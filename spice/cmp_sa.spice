* cmp_sa: StrongARM comparator with an SR latch, evaluates while CLK is high
.subckt cmp_sa INP INN CLK Q VALID VDD VSS

* input hold capacitors
* The pair's gates kick about 80 fC back when the tail fires. 1.8 pF of MIM on each input
* keeps that to a common-mode step of about 40 mV, the same on both inputs whatever source
* impedance the tap or the replica node has behind its switch.
XCHP INP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCHN INN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* tail, on while CLK is high
* minimum length for a fast fall of the common source, W 4 from ronn_l015_vds01_tt (218 ohm)
XTAIL CS CLK VSS VSS sky130_fd_pr__nfet_01v8 w=4.00 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair, area set by offset
* Vth mismatch of nfet_01v8 in the kit is 3.356 mV um for one device (models_global.spice,
* sw_mm_vth0_sky130_fd_pr__nfet_01v8), 4.75 mV um for a pair. W 8 L 1.5 gives a pair sigma
* of 1.37 mV. With W 6 L 1 and latch devices of W 2 the offset bench (make cmp-offset)
* read 2.8 mV sigma, above the 2.6 mV budget, so both were enlarged.
* gm/ID about 9 while the pair integrates at VGS near 0.8 V (gmid_nfet n_l100_v080_tt 8.96)
XINP XP INP CS VSS sky130_fd_pr__nfet_01v8 w=8.00 l=1.50 ad=2.32 as=2.32 pd=16.58 ps=16.58
XINN XN INN CS VSS sky130_fd_pr__nfet_01v8 w=8.00 l=1.50 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cross-coupled nfets, L 0.5 and W 4 for matching
* Their pair sigma of 2.4 mV is divided by the input pair's gain while the outputs integrate
* (gmid_nfet n_l050_v080_tt 10.56 against n_l100_v080_tt 8.96).
XLNM OUTM OUTP XP VSS sky130_fd_pr__nfet_01v8 w=4.00 l=0.50 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLNP OUTP OUTM XN VSS sky130_fd_pr__nfet_01v8 w=4.00 l=0.50 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled pfets, the same area as the nfets
XLPM OUTM OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=4.00 l=0.50 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLPP OUTP OUTM VDD VDD sky130_fd_pr__pfet_01v8 w=4.00 l=0.50 ad=1.16 as=1.16 pd=8.58 ps=8.58

* reset of the outputs and the pair's drains while CLK is low
* W 1 charges about 60 fF in well under the 50 ns low half of the strobe (ronp_l015_vds01_tt)
XRSM OUTM CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSP OUTP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRXP XP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRXN XN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters, unit size, the same load on both outputs
* SM goes high when INP is above INN, RM when it is below (delay_inv inv1_fo4_tt, 57 ps rise)
XISMN SM OUTM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XISMP SM OUTM VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIRMN RM OUTP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIRMP RM OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* NOR SR latch, unit nfets, pfets doubled for the two in series
* It holds through the reset half of the strobe, when SM and RM are both low.
XQNA QI RM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQNB QI QBI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQPA QA RM VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XQPB QI QBI QA VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XBNA QBI SM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBNB QBI QI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XBPA BA SM VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XBPB QBI QI BA VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* Q output inverter, 2x unit for a kit buffer and its route (delay_inv inv2_fo4_tt, 41 ps rise)
XQON Q QBI VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XQOP Q QBI VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* VALID: NOR of SM and RM, inverted, high once either has risen
* Taken after the output inverters so that OUTM and OUTP see the same load. A NAND on the
* raw outputs loaded them unequally and gave 0.94 mV of systematic offset. VALID takes three
* gates from the outputs as Q does, so it rises no earlier than Q settles.
XVNA VN SM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVNB VN RM VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XVPA VA SM VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XVPB VN RM VA VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* VALID output inverter, 2x unit for a kit buffer and its route (delay_inv inv2_fo4_tt)
XVON VALID VN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XVOP VALID VN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* internal wiring, 20 um of met1 at 0.1 fF/um on each output pair node
cw_outm OUTM VSS 2f
cw_outp OUTP VSS 2f

.ends cmp_sa
