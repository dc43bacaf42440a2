# lacus_ctrl timing constraints

# Clocks
# div_clk is the oscillator over 32. The top band reaches 4.41 GHz at ff (137.8 MHz), and 7.2 ns
# (138.9 MHz) covers it.
create_clock -name ref_clk -period 8.000 [get_ports ref_clk]
create_clock -name div_clk -period 7.200 [get_ports div_clk]
set_clock_uncertainty -setup 0.200 [all_clocks]
set_clock_uncertainty -hold 0.050 [all_clocks]
set_clock_transition 0.150 [all_clocks]

# Port groups
set ref_period 8.000
set register_inputs [get_ports {rst_n reg_sel reg_we reg_addr[*] reg_wdata[*]}]
set register_outputs [get_ports {reg_rdata[*]}]
set analog_controls [get_ports {bias_en preset_i pfd_en force_up force_dn gate div_rstb band[*] trim_p[*] trim_i[*] lock cal_fail}]
set asynchronous_inputs [get_ports {vi_low vi_high lk_up lk_dn q0 q1}]

# Drive and load
set_input_transition 0.200 [all_inputs]
set_load 0.010 $register_outputs
set_load 0.020 $analog_controls

# Count port budgets from the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival ref_clk]

# Register port, and rst_n released by the system's own reset synchroniser
set_input_delay {*}$outside -max [expr {0.40 * $ref_period}] $register_inputs
set_input_delay {*}$outside -min 0.200 $register_inputs
set_output_delay {*}$outside -max [expr {0.40 * $ref_period}] $register_outputs
set_output_delay {*}$outside -min 0.000 $register_outputs

# Analog controls
set_output_delay {*}$outside -max [expr {0.25 * $ref_period}] $analog_controls
set_output_delay {*}$outside -min 0.000 $analog_controls

# Asynchronous inputs
# Each one reaches the first flop of a two-flop synchroniser. Bound the wire to it at 2 ns and
# drop its hold check.
set_input_delay -clock ref_clk 0.000 $asynchronous_inputs
set_max_delay -ignore_clock_latency -from $asynchronous_inputs 2.000
set_false_path -hold -from $asynchronous_inputs

# Divided-clock count into ref_clk
# The count and div_clk's own level are read through synchronisers after the window has drained
# for two periods. Bound the crossing at one reference period and drop its hold check.
set_max_delay -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks ref_clk] $ref_period
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks ref_clk]

# div_rstb release into the div_clk counter
# The gate opens the TSPC clock about 3 ns after the edge that raises div_rstb, so the counter's
# reset must be released within 2 ns of that edge's arrival at the register.
set_max_delay -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks div_clk] 2.000
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks div_clk]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
