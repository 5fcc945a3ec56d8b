mux tree transient, PRBS7 words through 16:8, 8:4 and 4:2 into ffe_taps
* The runner adds the corner header, the kit standard cells and our cells after the title line.

* supplies, the tree and its clock buffers apart from the bench
vtree vdd_tree 0 {vdd}
vbench vdd_bench 0 {vdd}

* bench phases through 50 ohm with 50 ps edges, rising edges after the 1.25 GHz one at 1.6 ns
* | clock | period (ns) | rise after the 1.25 GHz rise (ns) |
* | 1250 MHz | 0.8 | 0.000 |
* | 625 MHz | 1.6 | 0.110 |
* | 312.5 MHz | 3.2 | 0.812 |
* | 156.25 MHz | 6.4 | 2.312 |
vck1250 ck1250_src 0 PULSE(0 {vdd} 1.600n 50p 50p 350p 0.8n)
rck1250 ck1250_src ck1250_in 50
vck625 ck625_src 0 PULSE(0 {vdd} 1.710n 50p 50p 750p 1.6n)
rck625 ck625_src ck625_in 50
vck312 ck312_src 0 PULSE(0 {vdd} 2.412n 50p 50p 1550p 3.2n)
rck312 ck312_src ck312_in 50
vck156 ck156_src 0 PULSE(0 {vdd} 3.912n 50p 50p 3150p 6.4n)
rck156 ck156_src ck156_in 50

* clock buffers, one a domain
xck156 ck156_in ck156 ckb156 vdd_tree 0 clkbuf
xck312 ck312_in ck312 ckb312 vdd_tree 0 clkbuf
xck625 ck625_in ck625 ckb625 vdd_tree 0 clkbuf
xck1250 ck1250_in ck1250 ckb1250 vdd_bench 0 clkbuf

* PRBS7 words, line j carrying s[16k+j], changing at the 156.25 MHz falling edge
* (python3 -m voltlaunch.muxcheck --sources 7.137)
vd0 d0_pwl 0 PWL(0 {vdd} 7.1370n {vdd} 7.1870n 0 13.5370n 0 13.5870n {vdd} 26.3370n {vdd} 26.3870n 0 32.7370n 0 32.7870n {vdd} 58.3370n {vdd} 58.3870n 0 64.7370n 0 64.7870n {vdd} 77.5370n {vdd} 77.5870n 0 96.7370n 0 96.7870n {vdd} 109.5370n {vdd} 109.5870n 0 115.9370n 0 115.9870n {vdd} 122.3370n {vdd} 122.3870n 0)
xd0 d0_pwl 0 0 vdd_bench vdd_bench d0 sky130_fd_sc_hd__buf_2
vd1 d1_pwl 0 PWL(0 {vdd} 7.1370n {vdd} 7.1870n 0 13.5370n 0 13.5870n {vdd} 26.3370n {vdd} 26.3870n 0 45.5370n 0 45.5870n {vdd} 58.3370n {vdd} 58.3870n 0 64.7370n 0 64.7870n {vdd} 71.1370n {vdd} 71.1870n 0 83.9370n 0 83.9870n {vdd} 90.3370n {vdd} 90.3870n 0 96.7370n 0 96.7870n {vdd} 115.9370n {vdd} 115.9870n 0 122.3370n 0 122.3870n {vdd})
xd1 d1_pwl 0 0 vdd_bench vdd_bench d1 sky130_fd_sc_hd__buf_2
vd2 d2_pwl 0 PWL(0 {vdd} 7.1370n {vdd} 7.1870n 0 13.5370n 0 13.5870n {vdd} 19.9370n {vdd} 19.9870n 0 32.7370n 0 32.7870n {vdd} 39.1370n {vdd} 39.1870n 0 45.5370n 0 45.5870n {vdd} 64.7370n {vdd} 64.7870n 0 71.1370n 0 71.1870n {vdd} 90.3370n {vdd} 90.3870n 0 103.1370n 0 103.1870n {vdd} 115.9370n {vdd} 115.9870n 0)
xd2 d2_pwl 0 0 vdd_bench vdd_bench d2 sky130_fd_sc_hd__buf_2
vd3 d3_pwl 0 PWL(0 {vdd} 13.5370n {vdd} 13.5870n 0 19.9370n 0 19.9870n {vdd} 39.1370n {vdd} 39.1870n 0 51.9370n 0 51.9870n {vdd} 64.7370n {vdd} 64.7870n 0 77.5370n 0 77.5870n {vdd} 83.9370n {vdd} 83.9870n 0 90.3370n 0 90.3870n {vdd} 96.7370n {vdd} 96.7870n 0 103.1370n 0 103.1870n {vdd} 109.5370n {vdd} 109.5870n 0 115.9370n 0 115.9870n {vdd})
xd3 d3_pwl 0 0 vdd_bench vdd_bench d3 sky130_fd_sc_hd__buf_2
vd4 d4_pwl 0 PWL(0 {vdd} 13.5370n {vdd} 13.5870n 0 26.3370n 0 26.3870n {vdd} 32.7370n {vdd} 32.7870n 0 39.1370n 0 39.1870n {vdd} 45.5370n {vdd} 45.5870n 0 51.9370n 0 51.9870n {vdd} 58.3370n {vdd} 58.3870n 0 64.7370n 0 64.7870n {vdd} 109.5370n {vdd} 109.5870n 0)
xd4 d4_pwl 0 0 vdd_bench vdd_bench d4 sky130_fd_sc_hd__buf_2
vd5 d5_pwl 0 PWL(0 {vdd} 7.1370n {vdd} 7.1870n 0 13.5370n 0 13.5870n {vdd} 58.3370n {vdd} 58.3870n 0 96.7370n 0 96.7870n {vdd} 103.1370n {vdd} 103.1870n 0)
xd5 d5_pwl 0 0 vdd_bench vdd_bench d5 sky130_fd_sc_hd__buf_2
vd6 d6_pwl 0 PWL(0 {vdd} 7.1370n {vdd} 7.1870n 0 45.5370n 0 45.5870n {vdd} 51.9370n {vdd} 51.9870n 0 83.9370n 0 83.9870n {vdd} 96.7370n {vdd} 96.7870n 0 122.3370n 0 122.3870n {vdd})
xd6 d6_pwl 0 0 vdd_bench vdd_bench d6 sky130_fd_sc_hd__buf_2
vd7 d7_pwl 0 PWL(0 0 32.7370n 0 32.7870n {vdd} 45.5370n {vdd} 45.5870n 0 71.1370n 0 71.1870n {vdd} 77.5370n {vdd} 77.5870n 0 83.9370n 0 83.9870n {vdd} 90.3370n {vdd} 90.3870n 0 109.5370n 0 109.5870n {vdd})
xd7 d7_pwl 0 0 vdd_bench vdd_bench d7 sky130_fd_sc_hd__buf_2
vd8 d8_pwl 0 PWL(0 0 19.9370n 0 19.9870n {vdd} 26.3370n {vdd} 26.3870n 0 32.7370n 0 32.7870n {vdd} 39.1370n {vdd} 39.1870n 0 58.3370n 0 58.3870n {vdd} 83.9370n {vdd} 83.9870n 0 96.7370n 0 96.7870n {vdd} 103.1370n {vdd} 103.1870n 0 122.3370n 0 122.3870n {vdd})
xd8 d8_pwl 0 0 vdd_bench vdd_bench d8 sky130_fd_sc_hd__buf_2
vd9 d9_pwl 0 PWL(0 0 7.1370n 0 7.1870n {vdd} 32.7370n {vdd} 32.7870n 0 45.5370n 0 45.5870n {vdd} 51.9370n {vdd} 51.9870n 0 71.1370n 0 71.1870n {vdd} 77.5370n {vdd} 77.5870n 0 83.9370n 0 83.9870n {vdd} 96.7370n {vdd} 96.7870n 0 109.5370n 0 109.5870n {vdd})
xd9 d9_pwl 0 0 vdd_bench vdd_bench d9 sky130_fd_sc_hd__buf_2
vd10 d10_pwl 0 PWL(0 0 19.9370n 0 19.9870n {vdd} 26.3370n {vdd} 26.3870n 0 32.7370n 0 32.7870n {vdd} 45.5370n {vdd} 45.5870n 0 58.3370n 0 58.3870n {vdd} 77.5370n {vdd} 77.5870n 0 83.9370n 0 83.9870n {vdd} 90.3370n {vdd} 90.3870n 0 96.7370n 0 96.7870n {vdd} 103.1370n {vdd} 103.1870n 0 115.9370n 0 115.9870n {vdd})
xd10 d10_pwl 0 0 vdd_bench vdd_bench d10 sky130_fd_sc_hd__buf_2
vd11 d11_pwl 0 PWL(0 0 7.1370n 0 7.1870n {vdd} 26.3370n {vdd} 26.3870n 0 32.7370n 0 32.7870n {vdd} 39.1370n {vdd} 39.1870n 0 45.5370n 0 45.5870n {vdd} 51.9370n {vdd} 51.9870n 0 64.7370n 0 64.7870n {vdd} 96.7370n {vdd} 96.7870n 0 103.1370n 0 103.1870n {vdd} 109.5370n {vdd} 109.5870n 0)
xd11 d11_pwl 0 0 vdd_bench vdd_bench d11 sky130_fd_sc_hd__buf_2
vd12 d12_pwl 0 PWL(0 0 13.5370n 0 13.5870n {vdd} 45.5370n {vdd} 45.5870n 0 51.9370n 0 51.9870n {vdd} 58.3370n {vdd} 58.3870n 0 83.9370n 0 83.9870n {vdd} 103.1370n {vdd} 103.1870n 0 122.3370n 0 122.3870n {vdd})
xd12 d12_pwl 0 0 vdd_bench vdd_bench d12 sky130_fd_sc_hd__buf_2
vd13 d13_pwl 0 PWL(0 {vdd} 7.1370n {vdd} 7.1870n 0 32.7370n 0 32.7870n {vdd} 51.9370n {vdd} 51.9870n 0 71.1370n 0 71.1870n {vdd} 77.5370n {vdd} 77.5870n 0 90.3370n 0 90.3870n {vdd} 96.7370n {vdd} 96.7870n 0 109.5370n 0 109.5870n {vdd} 122.3370n {vdd} 122.3870n 0)
xd13 d13_pwl 0 0 vdd_bench vdd_bench d13 sky130_fd_sc_hd__buf_2
vd14 d14_pwl 0 PWL(0 0 19.9370n 0 19.9870n {vdd} 26.3370n {vdd} 26.3870n 0 39.1370n 0 39.1870n {vdd} 45.5370n {vdd} 45.5870n 0 58.3370n 0 58.3870n {vdd} 71.1370n {vdd} 71.1870n 0 77.5370n 0 77.5870n {vdd} 90.3370n {vdd} 90.3870n 0 96.7370n 0 96.7870n {vdd} 103.1370n {vdd} 103.1870n 0 109.5370n 0 109.5870n {vdd} 122.3370n {vdd} 122.3870n 0)
xd14 d14_pwl 0 0 vdd_bench vdd_bench d14 sky130_fd_sc_hd__buf_2
vd15 d15_pwl 0 PWL(0 0 7.1370n 0 7.1870n {vdd} 19.9370n {vdd} 19.9870n 0 26.3370n 0 26.3870n {vdd} 39.1370n {vdd} 39.1870n 0 45.5370n 0 45.5870n {vdd} 51.9370n {vdd} 51.9870n 0 58.3370n 0 58.3870n {vdd} 71.1370n {vdd} 71.1870n 0 77.5370n 0 77.5870n {vdd} 103.1370n {vdd} 103.1870n 0 109.5370n 0 109.5870n {vdd} 122.3370n {vdd} 122.3870n 0)
xd15 d15_pwl 0 0 vdd_bench vdd_bench d15 sky130_fd_sc_hd__buf_2

* mux tree
xmux16 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ ck156 ckb156 d8_0 d8_1 d8_2 d8_3 d8_4 d8_5 d8_6 d8_7 vdd_tree 0 mux16to8
xmux8 d8_0 d8_1 d8_2 d8_3 d8_4 d8_5 d8_6 d8_7 ck312 ckb312 d4_0 d4_1 d4_2 d4_3 vdd_tree 0 mux8to4
xmux4 d4_0 d4_1 d4_2 d4_3 ck625 ckb625 e o vdd_tree 0 mux4to2

* the taps load E and O
xtaps e o ck1250 ckb1250 pre_t pre_c main_t main_c post_t post_c vdd_bench 0 ffe_taps

.save v(vdd_tree) i(vtree) v(ck156_src) v(ck156_in) v(ck156) v(ckb156) v(ck312_src) v(ck312_in) v(ck312) v(ckb312) v(ck625_src) v(ck625_in) v(ck625) v(ckb625) v(ck1250_src) v(ck1250_in) v(ck1250) v(ckb1250) v(d0) v(d8_0) v(d4_0) v(e) v(o)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
option noinit
tran 2p 150n 0 10p
wrdata muxtree.dat v(vdd_tree) i(vtree) v(ck156_src) v(ck156_in) v(ck156) v(ckb156) v(ck312_src) v(ck312_in) v(ck312) v(ckb312) v(ck625_src) v(ck625_in) v(ck625) v(ckb625) v(ck1250_src) v(ck1250_in) v(ck1250) v(ckb1250) v(d0) v(d8_0) v(d4_0) v(e) v(o)
.endc
.end
