cmp_sa offset: 32 comparators on one input ramp, each with its own mismatch draw

* The runner puts the corner header and the cells after the title line. With MC_MM_SWITCH=1
* in the header every instance draws its own device mismatch, so one run holds 32 samples.

vsupply vdd 0 {vdd}

* strobe at 50 MHz through 50 ohm, 200 ps edges
vclk clk_src 0 PULSE(0 {vdd} 10n 0.2n 0.2n 9.8n 20n)
rclk clk_src clk 50

* inputs near TAP1, INP ramping from -10 to +10 mV over 80 strobes, both through 50 ohm
vinn inn_src 0 {0.524*vdd}
rinn inn_src inn 50
vinp inp_src 0 PWL(0 {0.524*vdd-0.010} 1610n {0.524*vdd+0.010})
rinp inp_src inp 50

* comparators, each Q loaded with a kit buffer's input and its route
x0 inp inn clk q0 valid0 vdd 0 cmp_sa
cw_q0 q0 0 5f
x1 inp inn clk q1 valid1 vdd 0 cmp_sa
cw_q1 q1 0 5f
x2 inp inn clk q2 valid2 vdd 0 cmp_sa
cw_q2 q2 0 5f
x3 inp inn clk q3 valid3 vdd 0 cmp_sa
cw_q3 q3 0 5f
x4 inp inn clk q4 valid4 vdd 0 cmp_sa
cw_q4 q4 0 5f
x5 inp inn clk q5 valid5 vdd 0 cmp_sa
cw_q5 q5 0 5f
x6 inp inn clk q6 valid6 vdd 0 cmp_sa
cw_q6 q6 0 5f
x7 inp inn clk q7 valid7 vdd 0 cmp_sa
cw_q7 q7 0 5f
x8 inp inn clk q8 valid8 vdd 0 cmp_sa
cw_q8 q8 0 5f
x9 inp inn clk q9 valid9 vdd 0 cmp_sa
cw_q9 q9 0 5f
x10 inp inn clk q10 valid10 vdd 0 cmp_sa
cw_q10 q10 0 5f
x11 inp inn clk q11 valid11 vdd 0 cmp_sa
cw_q11 q11 0 5f
x12 inp inn clk q12 valid12 vdd 0 cmp_sa
cw_q12 q12 0 5f
x13 inp inn clk q13 valid13 vdd 0 cmp_sa
cw_q13 q13 0 5f
x14 inp inn clk q14 valid14 vdd 0 cmp_sa
cw_q14 q14 0 5f
x15 inp inn clk q15 valid15 vdd 0 cmp_sa
cw_q15 q15 0 5f
x16 inp inn clk q16 valid16 vdd 0 cmp_sa
cw_q16 q16 0 5f
x17 inp inn clk q17 valid17 vdd 0 cmp_sa
cw_q17 q17 0 5f
x18 inp inn clk q18 valid18 vdd 0 cmp_sa
cw_q18 q18 0 5f
x19 inp inn clk q19 valid19 vdd 0 cmp_sa
cw_q19 q19 0 5f
x20 inp inn clk q20 valid20 vdd 0 cmp_sa
cw_q20 q20 0 5f
x21 inp inn clk q21 valid21 vdd 0 cmp_sa
cw_q21 q21 0 5f
x22 inp inn clk q22 valid22 vdd 0 cmp_sa
cw_q22 q22 0 5f
x23 inp inn clk q23 valid23 vdd 0 cmp_sa
cw_q23 q23 0 5f
x24 inp inn clk q24 valid24 vdd 0 cmp_sa
cw_q24 q24 0 5f
x25 inp inn clk q25 valid25 vdd 0 cmp_sa
cw_q25 q25 0 5f
x26 inp inn clk q26 valid26 vdd 0 cmp_sa
cw_q26 q26 0 5f
x27 inp inn clk q27 valid27 vdd 0 cmp_sa
cw_q27 q27 0 5f
x28 inp inn clk q28 valid28 vdd 0 cmp_sa
cw_q28 q28 0 5f
x29 inp inn clk q29 valid29 vdd 0 cmp_sa
cw_q29 q29 0 5f
x30 inp inn clk q30 valid30 vdd 0 cmp_sa
cw_q30 q30 0 5f
x31 inp inn clk q31 valid31 vdd 0 cmp_sa
cw_q31 q31 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=7
tran 0.05n 1620n 0 0.5n
wrdata offset.txt v(inp) v(inn) v(clk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31)
.endc
.end
