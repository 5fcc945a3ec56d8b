* rep_wire: the leg's pad wiring scaled by 24, for the replica path
.subckt rep_wire A B

* The drawn leg's pad wiring is 0.247 ohm (make wiring on the drawn stage, 5 um met5 trunk and
* via stacks), so one replica segment sees 24 times that, 5.93 ohm: 126 squares of met4 at the
* model's typical 0.047 ohm per square, 2 um wide so that its width bias at the res corners moves
* it by 3% at most. It follows the metal's res corner and temperature as the leg wiring does.
* The copy went from 190 to 252 um when the trunk was narrowed from 7 to 5 um for its
* capacitance and the segment's PAD stack from 4 to 2 um, which raised the leg from 0.156 ohm.
R1 A B sky130_fd_pr__res_generic_m4 w=2 l=252

.ends rep_wire
