# Ardenz control logic constraints

current_design ardenz_control

set clk_period 5000
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

# Constrain inputs
set_input_delay $io_delay -clock clk [get_ports {rst_n start dout}]

# Constrain registered outputs
# clka is left out because it is the gated clock itself, not data.
set_output_delay $io_delay -clock clk \
  [get_ports {en rst1 rst2 code[*] guard fine dbit dtag busy k_lo[*] fine_sum[*]}]
set_load 0.02 [all_outputs]

# Derate every path by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
