* delay of the static transmission-gate latch against fanout in unit inverters

* unit inverter, the load and driver of every bench
* Wn is a small logic width and Wp is twice it, which keeps FO4 rise within 15% of fall at tt.
.subckt inv1 a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* fanout loads, unit inverters with open outputs
.subckt fo1 a vdd vss
x1 a y1 vdd vss inv1
.ends
.subckt fo2 a vdd vss
x1 a vdd vss fo1
x2 a vdd vss fo1
.ends
.subckt fo4 a vdd vss
x1 a vdd vss fo2
x2 a vdd vss fo2
.ends
.subckt fo8 a vdd vss
x1 a vdd vss fo4
x2 a vdd vss fo4
.ends
.subckt fo16 a vdd vss
x1 a vdd vss fo8
x2 a vdd vss fo8
.ends

* driver, two unit inverters after the source
.subckt drv src pin vdd vss
x1 src mid vdd vss inv1
x2 mid pin vdd vss inv1
.ends

* latch, transparent while clk is high
* Both transmission gates take the unit inverter's widths. The keeper is a unit inverter too,
* since its clocked gate opens only when the input gate has closed and so never fights D.
.subckt latch d clk q vdd vss
xck clk clkb vdd vss inv1
xin_n x clk d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin_p x clkb d vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfwd x qb vdd vss inv1
xkeep qb fb vdd vss inv1
xfb_n x clkb fb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfb_p x clk fb vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout qb q vdd vss inv1
.ends

vdd vdd 0 {vdd}

* D moves while transparent, then clk opens on a new D of each sense
vdsrc dsrc 0 pwl(0n {0} 0.5n {0} 0.55n {vdd} 2.0n {vdd} 2.05n {0} 4.0n {0} 4.05n {vdd} 7.0n {vdd} 7.05n {0})
vcsrc csrc 0 pwl(0n {vdd} 3.5n {vdd} 3.55n {0} 5.0n {0} 5.05n {vdd} 6.5n {vdd} 6.55n {0} 8.0n {0} 8.05n {vdd})
xdd1 dsrc d1 vdd 0 drv
xdc1 csrc clk1 vdd 0 drv
xu1 d1 clk1 q1 vdd 0 latch
xl1 q1 vdd 0 fo1
xdd2 dsrc d2 vdd 0 drv
xdc2 csrc clk2 vdd 0 drv
xu2 d2 clk2 q2 vdd 0 latch
xl2 q2 vdd 0 fo2
xdd4 dsrc d4 vdd 0 drv
xdc4 csrc clk4 vdd 0 drv
xu4 d4 clk4 q4 vdd 0 latch
xl4 q4 vdd 0 fo4
xdd8 dsrc d8 vdd 0 drv
xdc8 csrc clk8 vdd 0 drv
xu8 d8 clk8 q8 vdd 0 latch
xl8 q8 vdd 0 fo8
xdd16 dsrc d16 vdd 0 drv
xdc16 csrc clk16 vdd 0 drv
xu16 d16 clk16 q16 vdd 0 latch
xl16 q16 vdd 0 fo16

.control
set num_threads=1
tran 1p 9.5n
let supply = v(vdd)[0]
let vh = supply / 2
echo "value vdd $&supply"
meas tran latch1_dq_rise trig v(d1) val=$&vh rise=1 targ v(q1) val=$&vh rise=1
meas tran latch1_dq_fall trig v(d1) val=$&vh fall=1 targ v(q1) val=$&vh fall=1
meas tran latch1_held_low find v(q1) at=4.9n
meas tran latch1_cq_rise trig v(clk1) val=$&vh rise=1 td=4.5n targ v(q1) val=$&vh rise=1 td=4.5n
meas tran latch1_held_high find v(q1) at=7.9n
meas tran latch1_cq_fall trig v(clk1) val=$&vh rise=1 td=7.5n targ v(q1) val=$&vh fall=1 td=7.5n
echo "value latch1_dq_rise $&latch1_dq_rise"
echo "value latch1_dq_fall $&latch1_dq_fall"
echo "value latch1_held_low $&latch1_held_low"
echo "value latch1_cq_rise $&latch1_cq_rise"
echo "value latch1_held_high $&latch1_held_high"
echo "value latch1_cq_fall $&latch1_cq_fall"
meas tran latch2_dq_rise trig v(d2) val=$&vh rise=1 targ v(q2) val=$&vh rise=1
meas tran latch2_dq_fall trig v(d2) val=$&vh fall=1 targ v(q2) val=$&vh fall=1
meas tran latch2_held_low find v(q2) at=4.9n
meas tran latch2_cq_rise trig v(clk2) val=$&vh rise=1 td=4.5n targ v(q2) val=$&vh rise=1 td=4.5n
meas tran latch2_held_high find v(q2) at=7.9n
meas tran latch2_cq_fall trig v(clk2) val=$&vh rise=1 td=7.5n targ v(q2) val=$&vh fall=1 td=7.5n
echo "value latch2_dq_rise $&latch2_dq_rise"
echo "value latch2_dq_fall $&latch2_dq_fall"
echo "value latch2_held_low $&latch2_held_low"
echo "value latch2_cq_rise $&latch2_cq_rise"
echo "value latch2_held_high $&latch2_held_high"
echo "value latch2_cq_fall $&latch2_cq_fall"
meas tran latch4_dq_rise trig v(d4) val=$&vh rise=1 targ v(q4) val=$&vh rise=1
meas tran latch4_dq_fall trig v(d4) val=$&vh fall=1 targ v(q4) val=$&vh fall=1
meas tran latch4_held_low find v(q4) at=4.9n
meas tran latch4_cq_rise trig v(clk4) val=$&vh rise=1 td=4.5n targ v(q4) val=$&vh rise=1 td=4.5n
meas tran latch4_held_high find v(q4) at=7.9n
meas tran latch4_cq_fall trig v(clk4) val=$&vh rise=1 td=7.5n targ v(q4) val=$&vh fall=1 td=7.5n
echo "value latch4_dq_rise $&latch4_dq_rise"
echo "value latch4_dq_fall $&latch4_dq_fall"
echo "value latch4_held_low $&latch4_held_low"
echo "value latch4_cq_rise $&latch4_cq_rise"
echo "value latch4_held_high $&latch4_held_high"
echo "value latch4_cq_fall $&latch4_cq_fall"
meas tran latch8_dq_rise trig v(d8) val=$&vh rise=1 targ v(q8) val=$&vh rise=1
meas tran latch8_dq_fall trig v(d8) val=$&vh fall=1 targ v(q8) val=$&vh fall=1
meas tran latch8_held_low find v(q8) at=4.9n
meas tran latch8_cq_rise trig v(clk8) val=$&vh rise=1 td=4.5n targ v(q8) val=$&vh rise=1 td=4.5n
meas tran latch8_held_high find v(q8) at=7.9n
meas tran latch8_cq_fall trig v(clk8) val=$&vh rise=1 td=7.5n targ v(q8) val=$&vh fall=1 td=7.5n
echo "value latch8_dq_rise $&latch8_dq_rise"
echo "value latch8_dq_fall $&latch8_dq_fall"
echo "value latch8_held_low $&latch8_held_low"
echo "value latch8_cq_rise $&latch8_cq_rise"
echo "value latch8_held_high $&latch8_held_high"
echo "value latch8_cq_fall $&latch8_cq_fall"
meas tran latch16_dq_rise trig v(d16) val=$&vh rise=1 targ v(q16) val=$&vh rise=1
meas tran latch16_dq_fall trig v(d16) val=$&vh fall=1 targ v(q16) val=$&vh fall=1
meas tran latch16_held_low find v(q16) at=4.9n
meas tran latch16_cq_rise trig v(clk16) val=$&vh rise=1 td=4.5n targ v(q16) val=$&vh rise=1 td=4.5n
meas tran latch16_held_high find v(q16) at=7.9n
meas tran latch16_cq_fall trig v(clk16) val=$&vh rise=1 td=7.5n targ v(q16) val=$&vh fall=1 td=7.5n
echo "value latch16_dq_rise $&latch16_dq_rise"
echo "value latch16_dq_fall $&latch16_dq_fall"
echo "value latch16_held_low $&latch16_held_low"
echo "value latch16_cq_rise $&latch16_cq_rise"
echo "value latch16_held_high $&latch16_held_high"
echo "value latch16_cq_fall $&latch16_cq_fall"
.endc
.end
