current_design cal_sar

# CALCLK
# The flow reads ABC's target period from a variable of exactly this name.
set clk_period 100.0
set io_budget [expr {0.2 * $clk_period}]
create_clock -name clk -period $clk_period [get_ports clk]

# DERATES
# The 5% derate sits here, so the flow repairs against it and every report includes it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# The comparator is strobed by cmp_clk while clk is low, so cmp is launched by the falling edge.
# It resets as clk rises, which the zero minimum delay from the rising edge covers.
set_input_delay -clock clk -clock_fall -max $io_budget [get_ports cmp]
set_input_delay -clock clk -min 0.0 -add_delay [get_ports cmp]
set_input_delay -clock clk -max $io_budget [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# OUTPUTS
set_output_delay -clock clk -max $io_budget [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]

# OUTPUT LOADS
# Pin capacitance of rx_analog plus the estimated route, in pF, as the wire loads of spice/leemix.spice.
# done leaves the IP for the chip's own logic, so it keeps a small gate and wire load.
set_load 0.022 [get_ports {dac_i[*]}]
set_load 0.074 [get_ports {dac_q[*]}]
set_load 0.103 [get_ports sel_q]
set_load 0.092 [get_ports cmp_clk]
set_load 0.149 [get_ports lo_hold]
set_load 0.144 [get_ports lna_en]
set_load 0.01 [get_ports done]

# The same 0.1 ns edge at the slow corner that chose the buffers of leemix.spice. output_buffers.tcl
# sizes the port buffers to it, since repair_design leaves them alone.
set_max_transition 0.1 [all_outputs]
