current_design sdm3_logic

set period 31.25
set io_pct 0.2

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# Forwarded comparator clock, from the gate so that its latency is traced through the AND
create_generated_clock -name cal_clk -combinational -source [get_ports clk] [get_ports cal_clk]

set data_inputs [get_ports {rst_n cal comp bitstream}]
set data_outputs [get_ports {trim[*] charge reset done ovl}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
# gates of the trim and overload reset switches and their wires, behind buffers as in the calibration
set_load 0.05 [all_outputs]

# comp settles within a fifth of the period after the comparator's clock, which follows clk
set_input_delay -max [expr {$period * $io_pct}] -clock clk [get_ports {rst_n cal comp}]
set_input_delay -min 1.0 -clock clk [get_ports {rst_n cal comp}]
# bitstream is the modulator's output bit, the DAC's retimed q: it changes on the falling edge of
# clk plus the DAC's clock to output (0.26 to 0.40 ns over the corners, 0.5 ns by its
# specification), so it arrives by T/2 + 1 ns with wire and buffer. The earliest change, 0.5 ns,
# also covers a bit taken from the quantizer's SR latch, whose fastest decision is 0.79 ns after
# the rising edge (100 mV at ff_hot).
set_input_delay -max [expr {$period / 2 + 1.0}] -clock clk [get_ports bitstream]
set_input_delay -min 0.5 -clock clk [get_ports bitstream]
set_output_delay -max [expr {$period * $io_pct}] -clock clk $data_outputs
set_output_delay -min 0.0 -clock clk $data_outputs

set_max_transition 1.5 [current_design]
