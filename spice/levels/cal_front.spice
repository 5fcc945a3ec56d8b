* cal_front: replica pair, wiring copies, reference switch, vref_div and cmp_sa
.subckt cal_front ZQ CMP_CLK Q VALID REP_PU_ENB REP_PD_EN ZQ_EN ZQ_ENB TAP_SEL TAP_SELB
+ PUB0 PUB1 PUB2 PUB3 PUB4 PUB5 PUB6 PUB7 PUB8 PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 VDD VSS

* replica pull-up, its pull-down held off
XREPU REP_PU_ENB VSS PADU PUB0 PUB1 PUB2 PUB3 PUB4 PUB5 PUB6 PUB7 PUB8
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VDD VSS seg_out
XWIREU PADU NODE rep_wire

* replica pull-down, its pull-up held off
XREPD VDD REP_PD_EN PADD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ PD0 PD1 PD2 PD3 PD4 PD5 PD6 PD7 PD8 VDD VSS seg_out
XWIRED PADD NODE rep_wire

* reference switch in two halves, sensed between them
* Sensing at MID puts half the switch on either side of the sense point, so the pull-up target
* moves by h (1 - 2t)/t, under 0.2 ohm in 1200 at TAP1, as long as both halves are equal.
* A transmission gate near VDD/2 is barely on: one finger is 10.1 kohm at tt and 12.5 kohm
* at ss. With 80 fingers a half the halves sat at 137 and 87 ohm, because each sees its
* own voltage, and the pull-up landed 4.5% low. 800 fingers (13 ohm at tt, 16 ohm at ss)
* drop 10 mV a half, so the halves stay within about 1 ohm of each other.
XZQA NODE MID ZQ_EN ZQ_ENB VDD VSS cal_sw fingers=800
XZQB MID ZQ ZQ_EN ZQ_ENB VDD VSS cal_sw fingers=800

* comparator input: MID while the reference is connected, NODE otherwise
XSENZ MID INP ZQ_EN ZQ_ENB VDD VSS cal_sw fingers=1
XSENN NODE INP ZQ_ENB ZQ_EN VDD VSS cal_sw fingers=1

* reference input: TAP1 for the pull-up step, TAP2 for the pull-down step
XDIV VDD VSS TAP1 TAP2 vref_div
XTAP1 TAP1 INN TAP_SELB TAP_SEL VDD VSS cal_sw fingers=1
XTAP2 TAP2 INN TAP_SEL TAP_SELB VDD VSS cal_sw fingers=1

XCMP INP INN CMP_CLK Q VALID VDD VSS cmp_sa

* estimated wiring
* replica node: two 40 um met3 runs, 2 um wide, from the replicas to the switch at 0.15 fF/um
cw_node NODE VSS 12f
* route to the ZQ pad, 300 um of met3 2 um wide at 0.15 fF/um
cw_zq ZQ VSS 45f
* comparator inputs, 50 um of met1 each at 0.1 fF/um
cw_inp INP VSS 5f
cw_inn INN VSS 5f

.ends cal_front
