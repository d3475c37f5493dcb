current_design seicycle_logic
create_clock -name clk -period 500.0000 [get_ports {clk}]
set_propagated_clock [get_clocks {clk}]
