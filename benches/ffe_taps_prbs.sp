* ffe_taps retiming on PRBS7 half-rate streams at 1.25 GHz

* supplies, the taps apart from the clock buffer and data drivers
vtaps vdd 0 {vdd}
vaux vaux 0 {vdd}

* 1.25 GHz clock, 50 ohm source into the clock buffer
vck ckin_src 0 PULSE(0 {vdd} 1.60n 0.05n 0.05n 0.35n 0.8n)
rck ckin_src ckin 50
xclk ckin ck ckb vaux 0 clkbuf

* half-rate streams E[k] = s[2k] and O[k] = s[2k+1] of PRBS7 (voltlaunch.prbs, all-ones seed),
* through kit buffers so that they change about 200 ps after each CK rising edge
ve e_src 0 PWL(
+ 0 0 1.920n 0 1.970n {vdd} 5.120n {vdd} 5.170n 0 9.920n 0 9.970n {vdd}
+ 10.720n {vdd} 10.770n 0 14.720n 0 14.770n {vdd} 16.320n {vdd} 16.370n 0
+ 19.520n 0 19.570n {vdd} 20.320n {vdd} 20.370n 0 21.120n 0 21.170n {vdd}
+ 21.920n {vdd} 21.970n 0 24.320n 0 24.370n {vdd} 27.520n {vdd} 27.570n 0
+ 29.120n 0 29.170n {vdd} 29.920n {vdd} 29.970n 0 32.320n 0 32.370n {vdd}
+ 33.120n {vdd} 33.170n 0 33.920n 0 33.970n {vdd} 35.520n {vdd} 35.570n 0
+ 37.120n 0 37.170n {vdd} 39.520n {vdd} 39.570n 0 40.320n 0 40.370n {vdd}
+ 41.120n {vdd} 41.170n 0 41.920n 0 41.970n {vdd} 42.720n {vdd} 42.770n 0
+ 44.320n 0 44.370n {vdd} 48.320n {vdd} 48.370n 0 49.120n 0 49.170n {vdd}
+ 49.920n {vdd} 49.970n 0 53.120n 0 53.170n {vdd} 55.520n {vdd} 55.570n 0
+ 57.920n 0 57.970n {vdd} 58.720n {vdd} 58.770n 0)
vo o_src 0 PWL(
+ 0 0 1.920n 0 1.970n {vdd} 4.320n {vdd} 4.370n 0 6.720n 0 6.770n {vdd} 7.520n {vdd} 7.570n 0
+ 9.120n 0 9.170n {vdd} 9.920n {vdd} 9.970n 0 11.520n 0 11.570n {vdd} 13.120n {vdd} 13.170n 0
+ 13.920n 0 13.970n {vdd} 15.520n {vdd} 15.570n 0 16.320n 0 16.370n {vdd}
+ 17.120n {vdd} 17.170n 0 17.920n 0 17.970n {vdd} 19.520n {vdd} 19.570n 0
+ 20.320n 0 20.370n {vdd} 23.520n {vdd} 23.570n 0 24.320n 0 24.370n {vdd}
+ 25.920n {vdd} 25.970n 0 28.320n 0 28.370n {vdd} 29.920n {vdd} 29.970n 0
+ 30.720n 0 30.770n {vdd} 31.520n {vdd} 31.570n 0 33.120n 0 33.170n {vdd}
+ 33.920n {vdd} 33.970n 0 34.720n 0 34.770n {vdd} 37.120n {vdd} 37.170n 0
+ 37.920n 0 37.970n {vdd} 40.320n {vdd} 40.370n 0 41.920n 0 41.970n {vdd}
+ 43.520n {vdd} 43.570n 0 45.120n 0 45.170n {vdd} 45.920n {vdd} 45.970n 0
+ 46.720n 0 46.770n {vdd} 47.520n {vdd} 47.570n 0 48.320n 0 48.370n {vdd}
+ 49.120n {vdd} 49.170n 0 49.920n 0 49.970n {vdd} 55.520n {vdd} 55.570n 0)
xbe e_src 0 0 vaux vaux e sky130_fd_sc_hd__buf_2
xbo o_src 0 0 vaux vaux o sky130_fd_sc_hd__buf_2

xdut e o ck ckb pre_t pre_c main_t main_c post_t post_c vdd 0 ffe_taps

* tap line loads, 24 selectors that pass the line and 24 that hold it on an off input
* Each group passes one line and holds its complement, so every line sees both at once.
* The seg_out gates on the predriver outputs are a capacitor estimate (45 fF on PG and
* 35 fF on NG a segment, from the predrv sizing).
* ngspice honours m on these instances only because the deck calls the kit devices with m
* elsewhere (tap_mux fingers), so the control block checks the multiplier it applied.
vload vload 0 {vdd}
xsel_pre_t pre_t pre_c 0 0 0 0 vload 0 0 0 0 0 0 vload vload vload vload vload y_pre_t vload 0 seg_sel m=24
xpre_pre_t y_pre_t pg_pre_t ng_pre_t vload 0 predrv m=24
c_est_pg_pre_t pg_pre_t 0 1080f
c_est_ng_pre_t ng_pre_t 0 840f
xsel_pre_c pre_t pre_c 0 0 0 0 0 vload 0 0 0 0 vload 0 vload vload vload vload y_pre_c vload 0 seg_sel m=24
xpre_pre_c y_pre_c pg_pre_c ng_pre_c vload 0 predrv m=24
c_est_pg_pre_c pg_pre_c 0 1080f
c_est_ng_pre_c ng_pre_c 0 840f
xsel_main_t 0 0 main_t main_c 0 0 0 0 vload 0 0 0 vload vload 0 vload vload vload y_main_t vload 0 seg_sel m=24
xpre_main_t y_main_t pg_main_t ng_main_t vload 0 predrv m=24
c_est_pg_main_t pg_main_t 0 1080f
c_est_ng_main_t ng_main_t 0 840f
xsel_main_c 0 0 main_t main_c 0 0 0 0 0 vload 0 0 vload vload vload 0 vload vload y_main_c vload 0 seg_sel m=24
xpre_main_c y_main_c pg_main_c ng_main_c vload 0 predrv m=24
c_est_pg_main_c pg_main_c 0 1080f
c_est_ng_main_c ng_main_c 0 840f
xsel_post_t 0 0 0 0 post_t post_c 0 0 0 0 vload 0 vload vload vload vload 0 vload y_post_t vload 0 seg_sel m=24
xpre_post_t y_post_t pg_post_t ng_post_t vload 0 predrv m=24
c_est_pg_post_t pg_post_t 0 1080f
c_est_ng_post_t ng_post_t 0 840f
xsel_post_c 0 0 0 0 post_t post_c 0 0 0 0 0 vload vload vload vload vload vload 0 y_post_c vload 0 seg_sel m=24
xpre_post_c y_post_c pg_post_c ng_post_c vload 0 predrv m=24
c_est_pg_post_c pg_post_c 0 1080f
c_est_ng_post_c ng_post_c 0 840f

* tap line wiring along both legs, 360 um at 0.15 fF/um as estimated in drv_out
cw_line_pre_t pre_t 0 54f
cw_line_pre_c pre_c 0 54f
cw_line_main_t main_t 0 54f
cw_line_main_c main_c 0 54f
cw_line_post_t post_t 0 54f
cw_line_post_c post_c 0 54f

.control
set num_threads=1
save vdd ck e o pre_t pre_c main_t main_c post_t post_c vtaps#branch vaux#branch
tran 2p 59.6n
let copies_n = @m.xsel_main_t.xtmain_tn.msky130_fd_pr__nfet_01v8[m]
let copies_p = @m.xpre_main_c.xap.msky130_fd_pr__pfet_01v8[m]
print copies_n copies_p
if copies_n ne 24 or copies_p ne 24
  echo "error: the tap line load has the wrong number of segments"
end
let t0 = 4.0e-9
let t1 = 58.4e-9
meas tran q_taps integ i(vtaps) from=$&t0 to=$&t1
meas tran q_clk integ i(vaux) from=$&t0 to=$&t1
let bits = (t1 - t0) / 400e-12
let taps_energy_pj_per_bit = -q_taps * v(vdd)[0] / bits * 1e12
let aux_energy_pj_per_bit = -q_clk * v(vdd)[0] / bits * 1e12
print taps_energy_pj_per_bit aux_energy_pj_per_bit
linearize vdd ck e o pre_t pre_c main_t main_c post_t post_c
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata ffe_taps_prbs.dat vdd ck e o pre_t pre_c main_t main_c post_t post_c
.endc
.end
