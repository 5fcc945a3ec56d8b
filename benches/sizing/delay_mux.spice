* delay of the transmission-gate 2:1 mux with output inverter against fanout in unit inverters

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

* mux, y is the inverse of a while s is low and of b while s is high
* Both transmission gates take the unit inverter's widths.
.subckt mux2 a b s y vdd vss
xsel s sb vdd vss inv1
xa_n m sb a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa_p m s a vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xb_n m s b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb_p m sb b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xout m y vdd vss inv1
.ends

vdd vdd 0 {vdd}

* s toggles with a high and b low, then a toggles with s low
vssrc ssrc 0 pwl(0n {0} 0.5n {0} 0.55n {vdd} 2.0n {vdd} 2.05n {0})
vasrc asrc 0 pwl(0n {vdd} 3.5n {vdd} 3.55n {0} 5.0n {0} 5.05n {vdd})
vbsrc bsrc 0 0
xda1 asrc a1 vdd 0 drv
xdb1 bsrc b1 vdd 0 drv
xds1 ssrc s1 vdd 0 drv
xu1 a1 b1 s1 y1 vdd 0 mux2
xl1 y1 vdd 0 fo1
xda2 asrc a2 vdd 0 drv
xdb2 bsrc b2 vdd 0 drv
xds2 ssrc s2 vdd 0 drv
xu2 a2 b2 s2 y2 vdd 0 mux2
xl2 y2 vdd 0 fo2
xda4 asrc a4 vdd 0 drv
xdb4 bsrc b4 vdd 0 drv
xds4 ssrc s4 vdd 0 drv
xu4 a4 b4 s4 y4 vdd 0 mux2
xl4 y4 vdd 0 fo4
xda8 asrc a8 vdd 0 drv
xdb8 bsrc b8 vdd 0 drv
xds8 ssrc s8 vdd 0 drv
xu8 a8 b8 s8 y8 vdd 0 mux2
xl8 y8 vdd 0 fo8
xda16 asrc a16 vdd 0 drv
xdb16 bsrc b16 vdd 0 drv
xds16 ssrc s16 vdd 0 drv
xu16 a16 b16 s16 y16 vdd 0 mux2
xl16 y16 vdd 0 fo16

.control
set num_threads=1
tran 1p 6.5n
let supply = v(vdd)[0]
let vh = supply / 2
echo "value vdd $&supply"
meas tran mux1_sel_rise trig v(s1) val=$&vh rise=1 targ v(y1) val=$&vh rise=1
meas tran mux1_sel_fall trig v(s1) val=$&vh fall=1 targ v(y1) val=$&vh fall=1
meas tran mux1_data_rise trig v(a1) val=$&vh fall=1 td=3n targ v(y1) val=$&vh rise=1 td=3n
meas tran mux1_data_fall trig v(a1) val=$&vh rise=1 td=4.5n targ v(y1) val=$&vh fall=1 td=4.5n
echo "value mux1_sel_rise $&mux1_sel_rise"
echo "value mux1_sel_fall $&mux1_sel_fall"
echo "value mux1_data_rise $&mux1_data_rise"
echo "value mux1_data_fall $&mux1_data_fall"
meas tran mux2_sel_rise trig v(s2) val=$&vh rise=1 targ v(y2) val=$&vh rise=1
meas tran mux2_sel_fall trig v(s2) val=$&vh fall=1 targ v(y2) val=$&vh fall=1
meas tran mux2_data_rise trig v(a2) val=$&vh fall=1 td=3n targ v(y2) val=$&vh rise=1 td=3n
meas tran mux2_data_fall trig v(a2) val=$&vh rise=1 td=4.5n targ v(y2) val=$&vh fall=1 td=4.5n
echo "value mux2_sel_rise $&mux2_sel_rise"
echo "value mux2_sel_fall $&mux2_sel_fall"
echo "value mux2_data_rise $&mux2_data_rise"
echo "value mux2_data_fall $&mux2_data_fall"
meas tran mux4_sel_rise trig v(s4) val=$&vh rise=1 targ v(y4) val=$&vh rise=1
meas tran mux4_sel_fall trig v(s4) val=$&vh fall=1 targ v(y4) val=$&vh fall=1
meas tran mux4_data_rise trig v(a4) val=$&vh fall=1 td=3n targ v(y4) val=$&vh rise=1 td=3n
meas tran mux4_data_fall trig v(a4) val=$&vh rise=1 td=4.5n targ v(y4) val=$&vh fall=1 td=4.5n
echo "value mux4_sel_rise $&mux4_sel_rise"
echo "value mux4_sel_fall $&mux4_sel_fall"
echo "value mux4_data_rise $&mux4_data_rise"
echo "value mux4_data_fall $&mux4_data_fall"
meas tran mux8_sel_rise trig v(s8) val=$&vh rise=1 targ v(y8) val=$&vh rise=1
meas tran mux8_sel_fall trig v(s8) val=$&vh fall=1 targ v(y8) val=$&vh fall=1
meas tran mux8_data_rise trig v(a8) val=$&vh fall=1 td=3n targ v(y8) val=$&vh rise=1 td=3n
meas tran mux8_data_fall trig v(a8) val=$&vh rise=1 td=4.5n targ v(y8) val=$&vh fall=1 td=4.5n
echo "value mux8_sel_rise $&mux8_sel_rise"
echo "value mux8_sel_fall $&mux8_sel_fall"
echo "value mux8_data_rise $&mux8_data_rise"
echo "value mux8_data_fall $&mux8_data_fall"
meas tran mux16_sel_rise trig v(s16) val=$&vh rise=1 targ v(y16) val=$&vh rise=1
meas tran mux16_sel_fall trig v(s16) val=$&vh fall=1 targ v(y16) val=$&vh fall=1
meas tran mux16_data_rise trig v(a16) val=$&vh fall=1 td=3n targ v(y16) val=$&vh rise=1 td=3n
meas tran mux16_data_fall trig v(a16) val=$&vh rise=1 td=4.5n targ v(y16) val=$&vh fall=1 td=4.5n
echo "value mux16_sel_rise $&mux16_sel_rise"
echo "value mux16_sel_fall $&mux16_sel_fall"
echo "value mux16_data_rise $&mux16_data_rise"
echo "value mux16_data_fall $&mux16_data_fall"
.endc
.end
