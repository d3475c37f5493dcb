current_design seicycle_logic
create_clock -name clk -period 500.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
set_load -pin_load 0.0100 [get_ports {valid}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
