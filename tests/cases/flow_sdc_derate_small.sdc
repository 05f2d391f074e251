create_clock -name clk -period 62.5000 [get_ports {clk}]
set_clock_uncertainty 0.2500 clk
set_timing_derate -early 0.9500
set_timing_derate -late 1.0300
