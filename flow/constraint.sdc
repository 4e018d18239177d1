current_design kobra_ctrl

# CLOCK
create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# PORT ELECTRICAL
set inputs [get_ports {rst_n test_en cmp}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat [get_ports clk] $inputs]
set_load 0.01 $outputs

# PORT BUDGETS
# signoff keeps its SDC helpers beside its command
set signoff [exec readlink -f [lindex [auto_execok signoff] 0]]
source [file join [file dirname [file dirname $signoff]] sdc.tcl]
set outside [at_mean_arrival clk]

set_input_delay {*}$outside -max 1.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]

# cmp comes from the latch that strobe fires, so it spends the first half of the cycle outside
set_input_delay {*}$outside -max 2.5 [get_ports cmp]
set_input_delay {*}$outside -min 0.0 [get_ports cmp]

set_output_delay {*}$outside -max 1.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# ASYNCHRONOUS INPUT
# test_en reaches only the synchroniser's first flop, which needs a bounded wire and no hold check.
# The input delay is there so that the port counts as constrained; the bound replaces its setup check.
set_input_delay -clock clk 0.0 [get_ports test_en]
set_max_delay 1.0 -ignore_clock_latency -from [get_ports test_en]
set_false_path -hold -from [get_ports test_en]
