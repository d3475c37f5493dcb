# seicycle logic constraints

# Clock
create_clock -name clk -period 500 [get_ports clk]

# Ports' drivers and loads
set inputs  [get_ports {rst_n cmp_hi cmp_lo}]
set outputs [get_ports {sel_in valid code[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Derate cells and wires by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Count port budgets from the mean clock arrival at the registers. Before
# the tree is built this is the clock port itself.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# Port budgets. The digits change a few ns after phi1e falls, which leads CLK
# falling, so they arrive about 255 ns after the rising edge that launched the cycle.
set_input_delay  {*}$outside -max 100 [get_ports rst_n]
set_input_delay  {*}$outside -max 260 [get_ports {cmp_hi cmp_lo}]
set_input_delay  {*}$outside -min 0   $inputs
set_output_delay {*}$outside -max 100 $outputs
set_output_delay {*}$outside -min 0   $outputs
