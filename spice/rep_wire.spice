* rep_wire: the leg's pad wiring scaled by 24, for the replica path
.subckt rep_wire A B

* The leg's pad wiring is about 0.22 ohm (met4 and met5 bus and route, 0.018 ohm per square),
* so one replica segment sees 24 times that, 5.28 ohm. We take met4 alone at 0.046 ohm per
* square, 2 um wide so that its width bias at the res corners moves it by 3% at most:
* 115 squares. It follows the metal's res corner and temperature as the leg wiring does.
R1 A B sky130_fd_pr__res_generic_m4 w=2 l=230

.ends rep_wire
