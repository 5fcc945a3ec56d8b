* seg_sel: one-of-six transmission-gate selector, static one-hot selects in both polarities
.subckt seg_sel PRE_T PRE_C MAIN_T MAIN_C POST_T POST_C S_PRE_T S_PRE_C S_MAIN_T S_MAIN_C S_POST_T
+ S_POST_C SB_PRE_T SB_PRE_C SB_MAIN_T SB_MAIN_C SB_POST_T SB_POST_C Y VDD VSS

* transmission gates
* 1.0 and 1.5 um keep the predrv input edge within about 60 ps (20-80%) of the tap edge at tt.
* Wider gates load each tap line with 48 more junctions and gave slower edges in the sweep.
* An on gate is about 750 ohm at full gate drive at tt, a third of a unit nfet, and drives
* about one unit load of predrv input (ron_nfet ronn_l015_vds03_tt, ron_pfet ronp_l015_vds03_tt).
XTPRE_TN Y S_PRE_T PRE_T VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XTPRE_TP Y SB_PRE_T PRE_T VDD sky130_fd_pr__pfet_01v8 w=1.50 l=0.15 ad=0.4350 as=0.4350 pd=3.58 ps=3.58
XTPRE_CN Y S_PRE_C PRE_C VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XTPRE_CP Y SB_PRE_C PRE_C VDD sky130_fd_pr__pfet_01v8 w=1.50 l=0.15 ad=0.4350 as=0.4350 pd=3.58 ps=3.58
XTMAIN_TN Y S_MAIN_T MAIN_T VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XTMAIN_TP Y SB_MAIN_T MAIN_T VDD sky130_fd_pr__pfet_01v8 w=1.50 l=0.15 ad=0.4350 as=0.4350 pd=3.58 ps=3.58
XTMAIN_CN Y S_MAIN_C MAIN_C VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XTMAIN_CP Y SB_MAIN_C MAIN_C VDD sky130_fd_pr__pfet_01v8 w=1.50 l=0.15 ad=0.4350 as=0.4350 pd=3.58 ps=3.58
XTPOST_TN Y S_POST_T POST_T VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XTPOST_TP Y SB_POST_T POST_T VDD sky130_fd_pr__pfet_01v8 w=1.50 l=0.15 ad=0.4350 as=0.4350 pd=3.58 ps=3.58
XTPOST_CN Y S_POST_C POST_C VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XTPOST_CP Y SB_POST_C POST_C VDD sky130_fd_pr__pfet_01v8 w=1.50 l=0.15 ad=0.4350 as=0.4350 pd=3.58 ps=3.58

.ends seg_sel
