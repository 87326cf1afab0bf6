# DABIM controller constraints

# Port delays count from the clock tree's mean arrival at the registers once
# the tree is built, and from the clock itself before
source /opt/signoff/sdc.tcl

set clk_period 1000.0

# Clock
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set outside [at_mean_arrival CLK]

# Inputs from the chip
# CODE, RANGE and WSEL come from registers of the chip on the same clock.
# Allow them a fifth of the period, and at least a clock-to-output delay.
set chip_inputs [get_ports {CODE[*] RANGE WSEL[*]}]
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] $chip_inputs
set_input_delay {*}$outside -min 0.1 $chip_inputs

# Comparator
# The latch fires on the falling edge, and CMP settles within about half a
# period (22 ns to 31 ns in the comparator bench). Take 400 ns after the fall,
# which leaves 100 ns for the search decision and the mid-scale map that the
# next rising edge stores.
set_input_delay {*}$outside -clock_fall -max 400.0 [get_ports CMP]
set_input_delay {*}$outside -clock_fall -min 0.0 [get_ports CMP]

# Reset
# RST_N is asynchronous and clears only the reset and range synchronisers.
# Bound its path to them, and drop the hold check against a clock it does not follow.
set_max_delay 100.0 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# Outputs to the analog side
# The switch words, range, bypass and calibration enable must settle within
# 50 ns of the rising edge, so that the sources and the calibration node have
# the rest of the half period before the latch fires.
set analog_outputs [get_ports {DP[*] DN[*] RANGE_Q FAST CALEN}]
set_output_delay {*}$outside -max [expr {$clk_period - 50.0}] $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs

# Outputs to the chip
set chip_outputs [get_ports {READY WEIGHT[*]}]
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] $chip_outputs
set_output_delay {*}$outside -min 0.0 $chip_outputs
