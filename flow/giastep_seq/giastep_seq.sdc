# giastep_seq: 100 MHz from the bench; inputs and outputs budgeted at 20% of the period each
current_design giastep_seq

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {rst_n le pd code[*]}]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {b[*]}]

# inputs from a kit buffer; each output drives one driver chain's first inverter and its wire
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n le pd code[*]}]
set_load 0.010 [get_ports {b[*]}]

# 5% on-chip variation: late paths 5% slower, early paths 5% faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95
