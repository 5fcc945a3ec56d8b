drv_out transient, FFE off, eight ones and eight zeros
* The runner adds the corner header, the cells and the kit standard cells after the title line.

* supplies and terminations
* The supply net is not called vdd: ngspice turns a node named like a parameter into that
* parameter on instance lines of more than about 100 nodes, which the drv_out line is.
Vsup vpwr 0 {vdd}
Vmid mid 0 {vdd/2}

* tap lines, each from a PWL through clkbuf_16
* Pre leads main by one UI and post lags it. Rising PWL edges come 32 ps early because the
* buffer's rising output is 32 ps slower than its falling one on this load, and the true and
* complement lines should cross together as the final muxes are built to do.
Vpre_t pre_t_in 0 pwl(0 0 2.768n 0 2.808n {vdd} 6.00n {vdd} 6.04n 0 9.168n 0 9.208n {vdd})
Xbuf_pre_t pre_t_in 0 0 vpwr vpwr pre_t sky130_fd_sc_hd__clkbuf_16
Vpre_c pre_c_in 0 pwl(0 {vdd} 2.80n {vdd} 2.84n 0 5.968n 0 6.008n {vdd} 9.20n {vdd} 9.24n 0)
Xbuf_pre_c pre_c_in 0 0 vpwr vpwr pre_c sky130_fd_sc_hd__clkbuf_16
Vmain_t main_t_in 0 pwl(0 0 3.168n 0 3.208n {vdd} 6.40n {vdd} 6.44n 0 9.568n 0 9.608n {vdd})
Xbuf_main_t main_t_in 0 0 vpwr vpwr main_t sky130_fd_sc_hd__clkbuf_16
Vmain_c main_c_in 0 pwl(0 {vdd} 3.20n {vdd} 3.24n 0 6.368n 0 6.408n {vdd} 9.60n {vdd} 9.64n 0)
Xbuf_main_c main_c_in 0 0 vpwr vpwr main_c sky130_fd_sc_hd__clkbuf_16
Vpost_t post_t_in 0 pwl(0 0 3.568n 0 3.608n {vdd} 6.80n {vdd} 6.84n 0 9.968n 0 10.008n {vdd})
Xbuf_post_t post_t_in 0 0 vpwr vpwr post_t sky130_fd_sc_hd__clkbuf_16
Vpost_c post_c_in 0 pwl(0 {vdd} 3.60n {vdd} 3.64n 0 6.768n 0 6.808n {vdd} 10.00n {vdd} 10.04n 0)
Xbuf_post_c post_c_in 0 0 vpwr vpwr post_c sky130_fd_sc_hd__clkbuf_16

* FFE off: segments 0 to 16 are +main, 17 to 23 are -main, each select with its complement
* The runner puts the corner's trim levels, PUB0 to PUB8 then PD0 to PD8, in place of @TRIM@
* and refuses to run without codes, so the deck never runs at another corner's trim.
Xdrv pre_t pre_c main_t main_c post_t post_c padp padn 0 0 vpwr 0 0 0 vpwr vpwr 0 vpwr vpwr vpwr 0 0
+ vpwr 0 0 0 vpwr vpwr 0 vpwr vpwr vpwr 0 0 vpwr 0 0 0 vpwr vpwr 0 vpwr vpwr vpwr 0 0 vpwr 0 0 0
+ vpwr vpwr 0 vpwr vpwr vpwr 0 0 vpwr 0 0 0 vpwr vpwr 0 vpwr vpwr vpwr 0 0 vpwr 0 0 0 vpwr vpwr 0
+ vpwr vpwr vpwr 0 0 vpwr 0 0 0 vpwr vpwr 0 vpwr vpwr vpwr 0 0 vpwr 0 0 0 vpwr vpwr 0 vpwr vpwr vpwr
+ 0 0 vpwr 0 0 0 vpwr vpwr 0 vpwr vpwr vpwr 0 0 vpwr 0 0 0 vpwr vpwr 0 vpwr vpwr vpwr 0 0 vpwr 0 0 0
+ vpwr vpwr 0 vpwr vpwr vpwr 0 0 vpwr 0 0 0 vpwr vpwr 0 vpwr vpwr vpwr 0 0 vpwr 0 0 0 vpwr vpwr 0
+ vpwr vpwr vpwr 0 0 vpwr 0 0 0 vpwr vpwr 0 vpwr vpwr vpwr 0 0 vpwr 0 0 0 vpwr vpwr 0 vpwr vpwr vpwr
+ 0 0 vpwr 0 0 0 vpwr vpwr 0 vpwr vpwr vpwr 0 0 vpwr 0 0 0 vpwr vpwr 0 vpwr vpwr vpwr 0 0 0 vpwr 0 0
+ vpwr vpwr vpwr 0 vpwr vpwr 0 0 0 vpwr 0 0 vpwr vpwr vpwr 0 vpwr vpwr 0 0 0 vpwr 0 0 vpwr vpwr vpwr
+ 0 vpwr vpwr 0 0 0 vpwr 0 0 vpwr vpwr vpwr 0 vpwr vpwr 0 0 0 vpwr 0 0 vpwr vpwr vpwr 0 vpwr vpwr 0
+ 0 0 vpwr 0 0 vpwr vpwr vpwr 0 vpwr vpwr 0 0 0 vpwr 0 0 vpwr vpwr vpwr 0 vpwr vpwr
+ @TRIM@
+ vpwr 0 drv_out

* pads, 200 fF of pad and ESD and 50 ohm to VDD/2 each
Cpadp padp 0 200f
Rtermp padp mid 50
Cpadn padn 0 200f
Rtermn padn mid 50

.control
set num_threads=1
save v(padp) v(padn) v(main_t) v(main_c) v(vpwr) i(vsup)
tran 5p 12.8n

* settled levels at the end of the ones and of the zeros
let diff = v(padp) - v(padn)
meas tran diff_high avg diff from=5.8n to=6.3n
meas tran diff_low avg diff from=9.0n to=9.5n
meas tran p_high avg v(padp) from=5.8n to=6.3n
meas tran p_low avg v(padp) from=9.0n to=9.5n
meas tran n_high avg v(padn) from=9.0n to=9.5n
meas tran n_low avg v(padn) from=5.8n to=6.3n
let swing = diff_high - diff_low
let p20 = p_low + 0.2*(p_high - p_low)
let p50 = p_low + 0.5*(p_high - p_low)
let p80 = p_low + 0.8*(p_high - p_low)
let n20 = n_low + 0.2*(n_high - n_low)
let n50 = n_low + 0.5*(n_high - n_low)
let n80 = n_low + 0.8*(n_high - n_low)
let half = 0.5*v(vpwr)[0]

* pad edges, falling after 6.4 ns and rising after 9.6 ns
meas tran p_fall80 when v(padp)=$&p80 fall=1 td=6.4n
meas tran p_fall20 when v(padp)=$&p20 fall=1 td=6.4n
meas tran p_fall50 when v(padp)=$&p50 fall=1 td=6.4n
meas tran n_rise20 when v(padn)=$&n20 rise=1 td=6.4n
meas tran n_rise80 when v(padn)=$&n80 rise=1 td=6.4n
meas tran n_rise50 when v(padn)=$&n50 rise=1 td=6.4n
meas tran p_rise20 when v(padp)=$&p20 rise=1 td=9.6n
meas tran p_rise80 when v(padp)=$&p80 rise=1 td=9.6n
meas tran p_rise50 when v(padp)=$&p50 rise=1 td=9.6n
meas tran n_fall80 when v(padn)=$&n80 fall=1 td=9.6n
meas tran n_fall20 when v(padn)=$&n20 fall=1 td=9.6n
meas tran n_fall50 when v(padn)=$&n50 fall=1 td=9.6n
meas tran tap_t_rise when v(main_t)=$&half rise=1 td=9.6n
meas tran tap_c_fall when v(main_c)=$&half fall=1 td=9.6n
meas tran supply_current avg i(vsup) from=3.2n to=9.6n

let p_rise = p_rise80 - p_rise20
let p_fall = p_fall20 - p_fall80
let n_rise = n_rise80 - n_rise20
let n_fall = n_fall20 - n_fall80
let skew_rise = p_rise50 - n_fall50
let skew_fall = p_fall50 - n_rise50
let skew_tap = tap_t_rise - tap_c_fall
let supply_power = -supply_current*v(vpwr)[0]
echo result swing_v $&swing
echo result p_rise_s $&p_rise
echo result p_fall_s $&p_fall
echo result n_rise_s $&n_rise
echo result n_fall_s $&n_fall
echo result skew_rise_s $&skew_rise
echo result skew_fall_s $&skew_fall
echo result skew_tap_s $&skew_tap
echo result supply_power_w $&supply_power
quit
.endc

.end
