# Constraints of tx_ctrl for the OpenROAD flow
current_design tx_ctrl

set word_period 12.8
set half_period 6.4

# Clocks
# Both bench clocks rise together (voltlaunch/phases.py), so the two domains are timed as one.
create_clock -name clk_word -period $word_period [get_ports clk_word]
create_clock -name clk_half -period $half_period [get_ports clk_half]
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The comparator strobe leaves tx_cal's register and only moves on a tick, one word clock
# in eight, so it has at least eight word periods high and eight low. It is declared on the
# port, since a generated clock on the divider register's own output stops the tree builder.
create_generated_clock -name cmp_clk -source [get_ports clk_word] -divide_by 16 [get_ports cmp_clk]

# Ports
set word_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set async_inputs [get_ports {rst_n cmp_valid cmp_q}]
set half_outputs [get_ports {d16[*]}]
set word_outputs [get_ports {reg_rdata[*] sel[*] sel_b[*] drv_en pu_trim[*] pd_trim[*]
                             rep_pu_en rep_pd_en zq_en tap_sel cal_busy cal_done cal_fail
                             seq_state[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [concat $word_inputs $async_inputs]
set_load 0.01 [all_outputs]

# Port budgets
# They count from the mean clock arrival at the registers once the tree is built, as if the
# lane's clock tree balanced this block's insertion delay.
source /opt/signoff/sdc.tcl
set word_clock [at_mean_arrival clk_word]
set half_clock [at_mean_arrival clk_half]

set_input_delay -max [expr {0.2 * $word_period}] {*}$word_clock $word_inputs
set_input_delay -min 0 {*}$word_clock $word_inputs
set_output_delay -max [expr {0.2 * $word_period}] {*}$word_clock $word_outputs
set_output_delay -min 0 {*}$word_clock $word_outputs

# d16 launches on the falling edge of clk_half and must settle within a quarter period,
# ahead of the 16:8 stage's sampling edge
set_output_delay -max [expr {0.25 * $half_period}] {*}$half_clock $half_outputs
set_output_delay -min 0 {*}$half_clock $half_outputs

# Asynchronous inputs
# The reset is released through reset_sync and the comparator outputs are sampled by
# two-stage synchronisers, so each keeps a bound on its wire to the first stage and no hold check.
set_input_delay 0 {*}$word_clock $async_inputs
set_max_delay [expr {0.5 * $word_period}] -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Derate at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05
