current_design cal_sar

set period 31.25
set io_pct 0.2

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# Forwarded comparator clock, from the gate so that its latency is traced through the AND
create_generated_clock -name cal_clk -combinational -source [get_ports clk] [get_ports cal_clk]

set data_inputs [get_ports {rst_n cal comp}]
set data_outputs [get_ports {trim[*] charge reset done}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
# gates of the trim switches in five banks and their wires
set_load 0.05 [all_outputs]

# comp settles within a fifth of the period after the comparator's clock, which follows clk
set_input_delay -max [expr {$period * $io_pct}] -clock clk $data_inputs
set_input_delay -min 1.0 -clock clk $data_inputs
set_output_delay -max [expr {$period * $io_pct}] -clock clk $data_outputs
set_output_delay -min 0.0 -clock clk $data_outputs

set_max_transition 1.5 [current_design]
