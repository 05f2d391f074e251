# =============================================================================
# constraint.sdc   timing constraints of the pon-trim logic
# =============================================================================
set period        62.5
set output_budget 4.0

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------
set_input_transition 0.2 [all_inputs]

# The comparator evaluates on the rising edge of compare and decides within
# 5 ns, so 12 ns after the rising clock edge covers the compare path (at most
# 4 ns), the SR latch and the wire. The decision is taken on the falling edge.
set_input_delay -max 12.0 -clock clk [get_ports decision]
set_input_delay -min  0.0 -clock clk [get_ports decision]

# The reset synchroniser retimes the release of rst_n, so the pin itself is
# not timed.
set_false_path -from [get_ports rst_n]

# -----------------------------------------------------------------------------
# Outputs to the analog blocks and the pins
# -----------------------------------------------------------------------------
set analog_outputs [get_ports {top sample boost enable compare drive_p[*] drive_n[*]}]
set pin_outputs    [get_ports {data[*] valid}]
set control        [concat $analog_outputs $pin_outputs]

# The logic registers on both edges, so every output is budgeted against both.
# An output must settle within 4 ns of the edge that launches it. The array
# then keeps 27 ns of its 31 ns half cycle, nine time constants of 3 ns, to
# settle before the next comparison (0.15 mV left of a 1.2 V step), and the top
# switch, the gates and the drivers keep the half-cycle order of the schedule.
set_output_delay [expr {$period / 2 - $output_budget}] -clock clk $control
set_output_delay [expr {$period / 2 - $output_budget}] -clock clk -clock_fall -add_delay $control
set_output_delay -min 0.0 -clock clk $control
set_output_delay -min 0.0 -clock clk -clock_fall -add_delay $control

# compare is the clock itself, gated by evaluate, so its path from the clk pin
# is timed as data against the same budget. The latch then starts at most 4 ns
# after the rising edge and has the rest of the half cycle for its 5 ns.

# kit buffers, both switches and the routing to them
set_load 0.05 $control

# -----------------------------------------------------------------------------
# Trim decoder
# -----------------------------------------------------------------------------
# The trim pins are written once at test and then held, so no clock captures
# the decoder. A bound of one cycle from pin to line keeps its paths timed and
# sized, and a virtual clock would add nothing to it.
set_max_delay $period -from [get_ports {trim[*]}] -to [get_ports {line[*]}]
set_min_delay 0.0     -from [get_ports {trim[*]}] -to [get_ports {line[*]}]
set_load 0.02 [get_ports {line[*]}]
