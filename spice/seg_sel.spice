* seg_sel: one-of-six transmission-gate selector with static one-hot selects
.subckt seg_sel PRE_T PRE_C MAIN_T MAIN_C POST_T POST_C S_PRE_T S_PRE_C S_MAIN_T S_MAIN_C S_POST_T S_POST_C Y VDD VSS

* select complements, static, minimum size
XIPRE_TN S_PRE_T_B S_PRE_T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPRE_TP S_PRE_T_B S_PRE_T VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPRE_CN S_PRE_C_B S_PRE_C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPRE_CP S_PRE_C_B S_PRE_C VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIMAIN_TN S_MAIN_T_B S_MAIN_T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIMAIN_TP S_MAIN_T_B S_MAIN_T VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIMAIN_CN S_MAIN_C_B S_MAIN_C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIMAIN_CP S_MAIN_C_B S_MAIN_C VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPOST_TN S_POST_T_B S_POST_T VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPOST_TP S_POST_T_B S_POST_T VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPOST_CN S_POST_C_B S_POST_C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIPOST_CP S_POST_C_B S_POST_C VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* transmission gates
* 1.0 and 1.5 um keep the predrv input edge within about 60 ps (20-80%) of the tap edge at tt.
* Wider gates load each tap line with 48 more junctions and gave slower edges in the sweep.
* An on gate is about 750 ohm at full gate drive at tt, a third of a unit nfet, and drives
* about one unit load of predrv input (ron_nfet ronn_l015_vds03_tt, ron_pfet ronp_l015_vds03_tt).
XTPRE_TN Y S_PRE_T PRE_T VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XTPRE_TP Y S_PRE_T_B PRE_T VDD sky130_fd_pr__pfet_01v8 w=1.50 l=0.15 ad=0.4350 as=0.4350 pd=3.58 ps=3.58
XTPRE_CN Y S_PRE_C PRE_C VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XTPRE_CP Y S_PRE_C_B PRE_C VDD sky130_fd_pr__pfet_01v8 w=1.50 l=0.15 ad=0.4350 as=0.4350 pd=3.58 ps=3.58
XTMAIN_TN Y S_MAIN_T MAIN_T VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XTMAIN_TP Y S_MAIN_T_B MAIN_T VDD sky130_fd_pr__pfet_01v8 w=1.50 l=0.15 ad=0.4350 as=0.4350 pd=3.58 ps=3.58
XTMAIN_CN Y S_MAIN_C MAIN_C VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XTMAIN_CP Y S_MAIN_C_B MAIN_C VDD sky130_fd_pr__pfet_01v8 w=1.50 l=0.15 ad=0.4350 as=0.4350 pd=3.58 ps=3.58
XTPOST_TN Y S_POST_T POST_T VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XTPOST_TP Y S_POST_T_B POST_T VDD sky130_fd_pr__pfet_01v8 w=1.50 l=0.15 ad=0.4350 as=0.4350 pd=3.58 ps=3.58
XTPOST_CN Y S_POST_C POST_C VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.2900 as=0.2900 pd=2.58 ps=2.58
XTPOST_CP Y S_POST_C_B POST_C VDD sky130_fd_pr__pfet_01v8 w=1.50 l=0.15 ad=0.4350 as=0.4350 pd=3.58 ps=3.58

.ends seg_sel
