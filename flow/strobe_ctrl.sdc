# ----------------------------------------------------------------------------
# strobe_ctrl.sdc    clk_upd constraints of strobe_ctrl
# ----------------------------------------------------------------------------

current_design strobe_ctrl

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

# clk_upd is CK / 8 at the fastest CK, 533 MHz
set upd_period 15.0
set ck_period  [expr {$upd_period / 8}]

create_clock -name clk_upd -period $upd_period [get_ports clk_upd]
set_clock_uncertainty -setup 0.2  [get_clocks clk_upd]
set_clock_uncertainty -hold  0.05 [get_clocks clk_upd]

# 5 % on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------

set code_ports   [get_ports {sel_a* sel_b* sel_s* fine_a* fine_b* fine_s* trim_m* trim_s*}]
set status_ports [get_ports {lock lol trim_fail clamp* reg_rdata*}]
set hold_ports   [get_ports rd_hold*]
set reg_inputs   [get_ports {reg_addr* reg_wdata* reg_we}]

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports clk_upd]
set_driving_cell -lib_cell sg13g2_dfrbp_1 -from_pin CLK -pin Q [get_ports pd_late]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports rst_n]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $hold_ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $reg_inputs
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# pd_late leaves bbpd's retiming flop on CK#, half a CK period from the
# clk_upd edges, and every CK cycle near lock can move it. It is taken by one
# flop on the falling edge of clk_upd, so it is timed to that edge. The last
# move before the edge is taken as half a CK period early, less 0.1 ns for
# the difference between the two flops' clock branches.
set_input_delay -clock clk_upd -clock_fall -max [expr {$upd_period - $ck_period / 2 + 0.1}] [get_ports pd_late]
set_input_delay -clock clk_upd -clock_fall -min [expr {$ck_period / 2 - 0.1}] [get_ports pd_late]

# Register port from controller flops on clk_upd
set_input_delay -clock clk_upd -max 6.0 $reg_inputs
set_input_delay -clock clk_upd -min 0.0 $reg_inputs

# Each lane's rd_hold has no phase to clk_upd and is taken by one flop of its
# lane on the falling edge, so it keeps a short bound to that flop and no
# hold check.
set_max_delay 1.5 -ignore_clock_latency -from $hold_ports
set_false_path -hold -from $hold_ports

# rst_n is asynchronous, and the two-flop synchroniser retimes its release
set_false_path -from [get_ports rst_n]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

# A code change must settle in the copies within the CK cycle it lands in
set_output_delay -clock clk_upd -max [expr {$upd_period - $ck_period}] $code_ports
set_output_delay -clock clk_upd -min 0.0 $code_ports

# Status, clamp flags and read data go to controller flops on clk_upd
set_output_delay -clock clk_upd -max 6.0 $status_ports
set_output_delay -clock clk_upd -min 0.0 $status_ports
