* cosim_smoke: lane_source in d_cosim driving 16 kit buffers, 4 PRBS7 words

* Device models and the kit cell library are not included here. The runner
* inserts its corner header and the sky130_fd_sc_hd.spice include right after
* the title line, and runs ngspice from the project root, where the build/rtl
* paths below resolve.

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* clocks and reset through 50 ohm
* clk_half rises at 1.025 ns + k 6.4 ns and clk_word with every second edge.
* Reset releases at 8.025 ns, so word 0 is loaded at the 13.825 ns edge.
Vck_half ck_half_src 0 PULSE(0 {vdd} 1n 50p 50p 3.15n 6.4n)
Vck_word ck_word_src 0 PULSE(0 {vdd} 1n 50p 50p 6.35n 12.8n)
Vrst rst_src 0 PWL(0 0 8n 0 8.05n {vdd})
Rck_half ck_half_src ck_half 50
Rck_word ck_word_src ck_word 50
Rrst rst_src rst_n 50

* into the digital domain
* Both thresholds sit at mid-rail so that a clock never passes through the
* unknown state, which Verilog would count as an extra edge.
Ain [rst_n ck_word ck_half] [dig_rst_n dig_ck_word dig_ck_half] bridge_in
.model bridge_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* RTL source, in = {rst_n, clk_word, clk_half}
* d_cosim takes a vector's most significant bit first, so out[15] leads.
Alane [dig_rst_n dig_ck_word dig_ck_half]
+ [dig_d16_15 dig_d16_14 dig_d16_13 dig_d16_12 dig_d16_11 dig_d16_10 dig_d16_9 dig_d16_8
+  dig_d16_7 dig_d16_6 dig_d16_5 dig_d16_4 dig_d16_3 dig_d16_2 dig_d16_1 dig_d16_0] lane_source
.model lane_source d_cosim(simulation="ivlng" sim_args=["build/rtl/lane_source.vvp"] delay=10p)

* back to analog
* dac_bridge has no delay parameter in ngspice 45, so the 10 ps output delay
* comes from the d_cosim model above.
Aout [dig_d16_0 dig_d16_1 dig_d16_2 dig_d16_3 dig_d16_4 dig_d16_5 dig_d16_6 dig_d16_7
+ dig_d16_8 dig_d16_9 dig_d16_10 dig_d16_11 dig_d16_12 dig_d16_13 dig_d16_14 dig_d16_15]
+ [src_d16_0 src_d16_1 src_d16_2 src_d16_3 src_d16_4 src_d16_5 src_d16_6 src_d16_7
+ src_d16_8 src_d16_9 src_d16_10 src_d16_11 src_d16_12 src_d16_13 src_d16_14 src_d16_15] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0 t_rise=50p t_fall=50p)

* kit buffers and their loads
Xbuf_0 src_d16_0 vss vss vdd vdd d16_0 sky130_fd_sc_hd__buf_2
Xbuf_1 src_d16_1 vss vss vdd vdd d16_1 sky130_fd_sc_hd__buf_2
Xbuf_2 src_d16_2 vss vss vdd vdd d16_2 sky130_fd_sc_hd__buf_2
Xbuf_3 src_d16_3 vss vss vdd vdd d16_3 sky130_fd_sc_hd__buf_2
Xbuf_4 src_d16_4 vss vss vdd vdd d16_4 sky130_fd_sc_hd__buf_2
Xbuf_5 src_d16_5 vss vss vdd vdd d16_5 sky130_fd_sc_hd__buf_2
Xbuf_6 src_d16_6 vss vss vdd vdd d16_6 sky130_fd_sc_hd__buf_2
Xbuf_7 src_d16_7 vss vss vdd vdd d16_7 sky130_fd_sc_hd__buf_2
Xbuf_8 src_d16_8 vss vss vdd vdd d16_8 sky130_fd_sc_hd__buf_2
Xbuf_9 src_d16_9 vss vss vdd vdd d16_9 sky130_fd_sc_hd__buf_2
Xbuf_10 src_d16_10 vss vss vdd vdd d16_10 sky130_fd_sc_hd__buf_2
Xbuf_11 src_d16_11 vss vss vdd vdd d16_11 sky130_fd_sc_hd__buf_2
Xbuf_12 src_d16_12 vss vss vdd vdd d16_12 sky130_fd_sc_hd__buf_2
Xbuf_13 src_d16_13 vss vss vdd vdd d16_13 sky130_fd_sc_hd__buf_2
Xbuf_14 src_d16_14 vss vss vdd vdd d16_14 sky130_fd_sc_hd__buf_2
Xbuf_15 src_d16_15 vss vss vdd vdd d16_15 sky130_fd_sc_hd__buf_2

* one ser2 data input and its route, taken as 5 fF until mux16to8 exists
cw_d16_0 d16_0 0 5f
cw_d16_1 d16_1 0 5f
cw_d16_2 d16_2 0 5f
cw_d16_3 d16_3 0 5f
cw_d16_4 d16_4 0 5f
cw_d16_5 d16_5 0 5f
cw_d16_6 d16_6 0 5f
cw_d16_7 d16_7 0 5f
cw_d16_8 d16_8 0 5f
cw_d16_9 d16_9 0 5f
cw_d16_10 d16_10 0 5f
cw_d16_11 d16_11 0 5f
cw_d16_12 d16_12 0 5f
cw_d16_13 d16_13 0 5f
cw_d16_14 d16_14 0 5f
cw_d16_15 d16_15 0 5f

.control
set num_threads=1
tran 2p 70n 0 10p
set wr_singlescale
set wr_vecnames
wrdata build/rtl/cosim_smoke.dat v(ck_half) v(ck_word) v(rst_n)
+ v(d16_0) v(d16_1) v(d16_2) v(d16_3) v(d16_4) v(d16_5) v(d16_6) v(d16_7)
+ v(d16_8) v(d16_9) v(d16_10) v(d16_11) v(d16_12) v(d16_13) v(d16_14) v(d16_15)
rusage cputime
.endc

.end
