* cal_sw: transmission gate of the calibration front end, in fingers of one nfet and one pfet
.subckt cal_sw A B EN ENB VDD VSS fingers=1

* low-Vt pair, so the gate conducts near VDD/2 in every corner
* With nfet_01v8 and pfet_01v8 both devices are near threshold at 0.85 to 0.95 V at ss, 1.71 V
* and -40 C, and one finger peaks at 380 kohm there (13 kohm at tt). The low-Vt pair peaks
* at 7.6 kohm there (under 3 kohm near VDD/2 at tt) and leaks 0.23 nA a finger when off at
* ff, 105 C.
* nfet at minimum length and W 1, pfet at its minimum length of 0.35 and W 3, which flattens
* the peak near 0.9 V at ss and -40 C (W 2 peaks at 10.4 kohm)
XN A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=1.00 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={fingers}
XP A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=3.00 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58 m={fingers}

.ends cal_sw
