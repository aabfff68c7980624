# Trim sequencer constraints

current_design trim_sequencer

# Clock, 100 MHz
set period 10.0
create_clock -name clk -period $period [get_ports clk]

# Ports, 20% of the period outside. cmp_clk leaves its gate as a clock and
# gets no output delay.
set inputs  [all_inputs -no_clocks]
set outputs [get_ports {uut[*] cal_en trim[*] clk_en cal_busy table_data table_valid table_done}]
set_input_delay  [expr {0.2 * $period}] -clock clk $inputs
set_output_delay [expr {0.2 * $period}] -clock clk $outputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 $inputs
set_load 0.01 [all_outputs]

# Derate cells and nets by 5%, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
