* cal_sw: transmission gate of the calibration front end, in fingers of one nfet and one pfet
.subckt cal_sw A B EN ENB VDD VSS fingers=1

* pfet twice the nfet, so both halves of the gate conduct about equally near VDD/2, where the
* replica node and the taps sit (ron_nfet ronn_l015_vds01_tt 872 ohm um, ronp_l015_vds01_tt
* 3802 ohm um at full gate drive)
XN A EN B VSS sky130_fd_pr__nfet_01v8 w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={fingers}
XP A ENB B VDD sky130_fd_pr__pfet_01v8 w=2.00 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={fingers}

.ends cal_sw
