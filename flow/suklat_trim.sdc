# Suklat trim logic constraints

set period 2.0
create_clock -name clk -period $period [get_ports clk]

# drives and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# derate 5% early and late
foreach kind {-cell_delay -net_delay} {
    set_timing_derate -early $kind 0.95
    set_timing_derate -late $kind 1.05
}

# The port budgets count from the mean clock arrival at the registers once the tree is built,
# so read this file again after clock tree synthesis.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The comparator beside the logic runs on the same clk. A fifth of the period each way covers
# the setup of its DAC and switch inputs and the user's cal and slow pins.
set synchronous [get_ports {cal slow}]
set_input_delay {*}$outside -max [expr {0.2 * $period}] $synchronous
set_input_delay {*}$outside -min 0.0 $synchronous
set_output_delay {*}$outside -max [expr {0.2 * $period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# decision comes from the comparator, which the clk pin itself starts, so its delays count from
# the edge at the port and not from the registers' later gated clock. It moves at the earliest
# 78 ps after the edge (fast_hot, a large input) and at the latest at the 0.7 ns delay limit, and
# is registered once, so its path is one period of the fast range's calibration clock.
set_input_delay -clock clk -max 0.7 [get_ports decision]
set_input_delay -clock clk -min 0.078 [get_ports decision]

# rst_n is asynchronous and released through the two-stage synchroniser, so bound its
# net to one period and drop the removal check.
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_max_delay $period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
