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
* moves by h (1 - 2t)/t, under 0.3 ohm in 1200 at TAP1, as long as both halves are equal.
* Each half sits at its own voltage, so the halves are only equal where the gate's resistance
* is flat over the drop across one half. With nfet_01v8 and pfet_01v8 at ss and -40 C the upper
* half sat in the gate's dead band near 0.9 V and dropped 165 mV against a few mV for the lower,
* and the pull-up landed 12% strong (43.7 ohm). The low-Vt cal_sw of 600 fingers is 3.8 ohm a half
* at tt and 12 ohm at ss and -40 C, where each half drops 9 mV.
XZQA NODE MID ZQ_EN ZQ_ENB VDD VSS cal_sw fingers=600
XZQB MID ZQ ZQ_EN ZQ_ENB VDD VSS cal_sw fingers=600

* comparator input: MID while the reference is connected, NODE otherwise
* One low-Vt finger is 7.6 kohm at most, 14 ns with the comparator's 1.8 pF, so INP has
* settled by the first strobe, 100 ns after ZQ_EN rises.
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
