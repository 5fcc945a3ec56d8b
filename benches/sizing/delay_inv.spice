* delay of the unit, 2x and 4x inverter against fanout in unit inverters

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

* 2x and 4x inverters, one finger each so the junctions are those of the widest layout
.subckt inv2 a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
.subckt inv4 a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

vdd vdd 0 {vdd}

* input rises at 0.5 ns and falls at 2.5 ns
vsrc src 0 pwl(0n {0} 0.5n {0} 0.55n {vdd} 2.5n {vdd} 2.55n {0})
* inverter 1x
xd1_1 src in1_1 vdd 0 drv
xu1_1 in1_1 out1_1 vdd 0 inv1
xl1_1 out1_1 vdd 0 fo1
xd1_2 src in1_2 vdd 0 drv
xu1_2 in1_2 out1_2 vdd 0 inv1
xl1_2 out1_2 vdd 0 fo2
xd1_4 src in1_4 vdd 0 drv
xu1_4 in1_4 out1_4 vdd 0 inv1
xl1_4 out1_4 vdd 0 fo4
xd1_8 src in1_8 vdd 0 drv
xu1_8 in1_8 out1_8 vdd 0 inv1
xl1_8 out1_8 vdd 0 fo8
xd1_16 src in1_16 vdd 0 drv
xu1_16 in1_16 out1_16 vdd 0 inv1
xl1_16 out1_16 vdd 0 fo16

* inverter 2x
xd2_1 src in2_1 vdd 0 drv
xu2_1 in2_1 out2_1 vdd 0 inv2
xl2_1 out2_1 vdd 0 fo1
xd2_2 src in2_2 vdd 0 drv
xu2_2 in2_2 out2_2 vdd 0 inv2
xl2_2 out2_2 vdd 0 fo2
xd2_4 src in2_4 vdd 0 drv
xu2_4 in2_4 out2_4 vdd 0 inv2
xl2_4 out2_4 vdd 0 fo4
xd2_8 src in2_8 vdd 0 drv
xu2_8 in2_8 out2_8 vdd 0 inv2
xl2_8 out2_8 vdd 0 fo8
xd2_16 src in2_16 vdd 0 drv
xu2_16 in2_16 out2_16 vdd 0 inv2
xl2_16 out2_16 vdd 0 fo16

* inverter 4x
xd4_1 src in4_1 vdd 0 drv
xu4_1 in4_1 out4_1 vdd 0 inv4
xl4_1 out4_1 vdd 0 fo1
xd4_2 src in4_2 vdd 0 drv
xu4_2 in4_2 out4_2 vdd 0 inv4
xl4_2 out4_2 vdd 0 fo2
xd4_4 src in4_4 vdd 0 drv
xu4_4 in4_4 out4_4 vdd 0 inv4
xl4_4 out4_4 vdd 0 fo4
xd4_8 src in4_8 vdd 0 drv
xu4_8 in4_8 out4_8 vdd 0 inv4
xl4_8 out4_8 vdd 0 fo8
xd4_16 src in4_16 vdd 0 drv
xu4_16 in4_16 out4_16 vdd 0 inv4
xl4_16 out4_16 vdd 0 fo16

.control
set num_threads=1
tran 1p 4.5n
let supply = v(vdd)[0]
let vh = supply / 2
echo "value vdd $&supply"
meas tran inv1_1_fall trig v(in1_1) val=$&vh rise=1 targ v(out1_1) val=$&vh fall=1
meas tran inv1_1_rise trig v(in1_1) val=$&vh fall=1 targ v(out1_1) val=$&vh rise=1
echo "value inv1_1_fall $&inv1_1_fall"
echo "value inv1_1_rise $&inv1_1_rise"
meas tran inv1_2_fall trig v(in1_2) val=$&vh rise=1 targ v(out1_2) val=$&vh fall=1
meas tran inv1_2_rise trig v(in1_2) val=$&vh fall=1 targ v(out1_2) val=$&vh rise=1
echo "value inv1_2_fall $&inv1_2_fall"
echo "value inv1_2_rise $&inv1_2_rise"
meas tran inv1_4_fall trig v(in1_4) val=$&vh rise=1 targ v(out1_4) val=$&vh fall=1
meas tran inv1_4_rise trig v(in1_4) val=$&vh fall=1 targ v(out1_4) val=$&vh rise=1
echo "value inv1_4_fall $&inv1_4_fall"
echo "value inv1_4_rise $&inv1_4_rise"
meas tran inv1_8_fall trig v(in1_8) val=$&vh rise=1 targ v(out1_8) val=$&vh fall=1
meas tran inv1_8_rise trig v(in1_8) val=$&vh fall=1 targ v(out1_8) val=$&vh rise=1
echo "value inv1_8_fall $&inv1_8_fall"
echo "value inv1_8_rise $&inv1_8_rise"
meas tran inv1_16_fall trig v(in1_16) val=$&vh rise=1 targ v(out1_16) val=$&vh fall=1
meas tran inv1_16_rise trig v(in1_16) val=$&vh fall=1 targ v(out1_16) val=$&vh rise=1
echo "value inv1_16_fall $&inv1_16_fall"
echo "value inv1_16_rise $&inv1_16_rise"
meas tran inv2_1_fall trig v(in2_1) val=$&vh rise=1 targ v(out2_1) val=$&vh fall=1
meas tran inv2_1_rise trig v(in2_1) val=$&vh fall=1 targ v(out2_1) val=$&vh rise=1
echo "value inv2_1_fall $&inv2_1_fall"
echo "value inv2_1_rise $&inv2_1_rise"
meas tran inv2_2_fall trig v(in2_2) val=$&vh rise=1 targ v(out2_2) val=$&vh fall=1
meas tran inv2_2_rise trig v(in2_2) val=$&vh fall=1 targ v(out2_2) val=$&vh rise=1
echo "value inv2_2_fall $&inv2_2_fall"
echo "value inv2_2_rise $&inv2_2_rise"
meas tran inv2_4_fall trig v(in2_4) val=$&vh rise=1 targ v(out2_4) val=$&vh fall=1
meas tran inv2_4_rise trig v(in2_4) val=$&vh fall=1 targ v(out2_4) val=$&vh rise=1
echo "value inv2_4_fall $&inv2_4_fall"
echo "value inv2_4_rise $&inv2_4_rise"
meas tran inv2_8_fall trig v(in2_8) val=$&vh rise=1 targ v(out2_8) val=$&vh fall=1
meas tran inv2_8_rise trig v(in2_8) val=$&vh fall=1 targ v(out2_8) val=$&vh rise=1
echo "value inv2_8_fall $&inv2_8_fall"
echo "value inv2_8_rise $&inv2_8_rise"
meas tran inv2_16_fall trig v(in2_16) val=$&vh rise=1 targ v(out2_16) val=$&vh fall=1
meas tran inv2_16_rise trig v(in2_16) val=$&vh fall=1 targ v(out2_16) val=$&vh rise=1
echo "value inv2_16_fall $&inv2_16_fall"
echo "value inv2_16_rise $&inv2_16_rise"
meas tran inv4_1_fall trig v(in4_1) val=$&vh rise=1 targ v(out4_1) val=$&vh fall=1
meas tran inv4_1_rise trig v(in4_1) val=$&vh fall=1 targ v(out4_1) val=$&vh rise=1
echo "value inv4_1_fall $&inv4_1_fall"
echo "value inv4_1_rise $&inv4_1_rise"
meas tran inv4_2_fall trig v(in4_2) val=$&vh rise=1 targ v(out4_2) val=$&vh fall=1
meas tran inv4_2_rise trig v(in4_2) val=$&vh fall=1 targ v(out4_2) val=$&vh rise=1
echo "value inv4_2_fall $&inv4_2_fall"
echo "value inv4_2_rise $&inv4_2_rise"
meas tran inv4_4_fall trig v(in4_4) val=$&vh rise=1 targ v(out4_4) val=$&vh fall=1
meas tran inv4_4_rise trig v(in4_4) val=$&vh fall=1 targ v(out4_4) val=$&vh rise=1
echo "value inv4_4_fall $&inv4_4_fall"
echo "value inv4_4_rise $&inv4_4_rise"
meas tran inv4_8_fall trig v(in4_8) val=$&vh rise=1 targ v(out4_8) val=$&vh fall=1
meas tran inv4_8_rise trig v(in4_8) val=$&vh fall=1 targ v(out4_8) val=$&vh rise=1
echo "value inv4_8_fall $&inv4_8_fall"
echo "value inv4_8_rise $&inv4_8_rise"
meas tran inv4_16_fall trig v(in4_16) val=$&vh rise=1 targ v(out4_16) val=$&vh fall=1
meas tran inv4_16_rise trig v(in4_16) val=$&vh fall=1 targ v(out4_16) val=$&vh rise=1
echo "value inv4_16_fall $&inv4_16_fall"
echo "value inv4_16_rise $&inv4_16_rise"
.endc
.end
