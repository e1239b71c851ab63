# clk_logic, the reference divided by two
create_clock -name clk_logic -period 10 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk_logic]
set_clock_uncertainty -hold 0.05 [get_clocks clk_logic]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers
# tspc_div2 drives clk through an inverter about the size of a clkinv_2
set_driving_cell -lib_cell sky130_fd_sc_hd__clkinv_2 -pin Y [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q [get_ports {early late long}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n reg_addr[*] reg_wdata[*] reg_write}]

# loads
# band and hold reach switch gates along the line and in the loop filter
set_load 0.03 [get_ports {band[*] hold}]
set_load 0.005 [get_ports {en[*]}]
set_load 0.01 [get_ports {reg_rdata[*] locked cal_fail}]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_logic]

# register port and status
# the host writes and reads these from its own flops on clk_logic, so they count from the
# mean arrival at our registers and keep their hold checks
set host_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write}]
set_input_delay {*}$outside -max 3.0 $host_inputs
set_input_delay {*}$outside -min 0.1 $host_inputs
set status_outputs [get_ports {reg_rdata[*] locked cal_fail}]
set_output_delay {*}$outside -max 3.0 $status_outputs
set_output_delay {*}$outside -min 0.0 $status_outputs

# reset
# rst_n clears the reset synchroniser at once and is released through its two flops, so this
# budget only bounds recovery and removal at them
set_input_delay {*}$outside -max 3.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.1 [get_ports rst_n]

# phase sampler decisions
# early, late and long come from kit flops clocked by the line's taps, asynchronous to
# clk_logic, and each enters a two-flop synchroniser: bound the route to the first flop at
# 2 ns so the three stay short and alike, and drop the hold check
set sampler_inputs [get_ports {early late long}]
set_input_delay -clock clk_logic 0.0 $sampler_inputs
set_max_delay 2.0 -ignore_clock_latency -from $sampler_inputs
set_false_path -hold -from $sampler_inputs

# analog outputs
# these count from the clk port, tree included, since their consumers run on the reference
# and its taps, not on this tree
# enable_retime latches en on t6 and needs it within 2 ns of the clk_logic edge
set_output_delay -clock clk_logic -max 8.0 [get_ports {en[*]}]
set_output_delay -clock clk_logic -min 0.0 [get_ports {en[*]}]
# the pfd retimes hold on the reference, whose next edge comes half a clk_logic period later
set_output_delay -clock clk_logic -max 6.0 [get_ports hold]
set_output_delay -clock clk_logic -min 0.0 [get_ports hold]
# band switches the line's plates and the search counts only after SETTLE_CYCLES; half a
# period leaves the line a whole reference cycle to settle
set_output_delay -clock clk_logic -max 5.0 [get_ports {band[*]}]
set_output_delay -clock clk_logic -min 0.0 [get_ports {band[*]}]
