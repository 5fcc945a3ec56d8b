* predrv: three inverting stages from the selector output to the segment data gates
.subckt predrv A PG NG VDD VSS

* input stage, small because each tap line carries 24 of them
* unit pfet, about 3 unit loads on AB (delay_inv inv1_fo4_tt, 57 ps rise at tt)
* Leg N switches on the opposite edge of leg P, and in the FFE-off setting the 7 cancel
* segments about double any difference between the rising and the falling path at the pads.
* The nfet width trims that difference. It was set in the drv_out transient at tt with the
* gated seg_out and the earlier gate nfets (0.61 um gave 13.2 ps and 0.66 um -1.9 ps). In the
* whole lane it also makes the edge depend on the bit pattern, so the lane's skew is trimmed
* at the gate nfets instead.
XAN AB A VSS VSS sky130_fd_pr__nfet_01v8 w=0.66 l=0.15 ad=0.1914 as=0.1914 pd=1.90 ps=1.90
XAP AB A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* middle stage, fanout about 3.8 into both gate inverters
* 2.9x unit, between delay_inv inv2_fo8_tt and inv4_fo16_tt (62 and 71 ps rise at tt)
XBN AD AB VSS VSS sky130_fd_pr__nfet_01v8 w=1.20 l=0.15 ad=0.3480 as=0.3480 pd=2.98 ps=2.98
XBP AD AB VDD VDD sky130_fd_pr__pfet_01v8 w=2.40 l=0.15 ad=0.6960 as=0.6960 pd=5.38 ps=5.38

* pull-up gate inverter, about 45 fF of pfet gates on PG
* The nfet turns the pull-up on and the pfet turns it off.
* The two gate nfets set the rising pads against the falling ones in the whole lane. At 2.00
* and 1.50 um the rising pads crossed mid-swing 7.7 to 7.9 ps late at tt and ss. XNGN wider
* takes the pull-down off sooner, and this one a little narrower keeps alternating bits
* nearest the longer runs (doc/failures.md, P/N skew at the pads).
* PG falls through 540 ohm and rises through 775 ohm at tt, an RC of 24 and 35 ps
* (ron_nfet ronn_l015_vds03_tt, ron_pfet ronp_l015_vds03_tt).
XPGN PG AD VSS VSS sky130_fd_pr__nfet_01v8 w=1.91 l=0.15 ad=0.5539 as=0.5539 pd=4.40 ps=4.40
XPGP PG AD VDD VDD sky130_fd_pr__pfet_01v8 w=5.50 l=0.15 ad=1.5950 as=1.5950 pd=11.58 ps=11.58

* pull-down gate inverter, about 35 fF of nfet gates on NG
* NG rises through 947 ohm and falls through 545 ohm at tt, an RC of 33 and 19 ps
* (ron_pfet ronp_l015_vds03_tt, ron_nfet ronn_l015_vds03_tt).
* The nfet is 1.89 um for the P/N skew at the pads, with XPGN above.
XNGN NG AD VSS VSS sky130_fd_pr__nfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36
XNGP NG AD VDD VDD sky130_fd_pr__pfet_01v8 w=4.50 l=0.15 ad=1.3050 as=1.3050 pd=9.58 ps=9.58

.ends predrv
