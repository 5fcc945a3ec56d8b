* rep_wire: the leg's pad wiring scaled by 24, for the replica path
.subckt rep_wire A B

* The drawn leg's pad wiring is 0.182 ohm (make wiring on the drawn stage, met5 trunk and via
* stacks), so one replica segment sees 24 times that, 4.37 ohm: 95 squares of met4 at the
* model's 0.046 ohm per square, 2 um wide so that its width bias at the res corners moves it by
* 3% at most. It follows the metal's res corner and temperature as the leg wiring does.
R1 A B sky130_fd_pr__res_generic_m4 w=2 l=190

.ends rep_wire
