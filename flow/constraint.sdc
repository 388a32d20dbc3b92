current_design rq_bist

# clock
create_clock -name clk -period 8.0 -waveform {0 5.0} [get_ports clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# macro pins
set macro_outputs [get_ports {cen wen a[*] d[*]}]
set macro_inputs [get_ports {q[*]}]

# the macro samples its pins at the next rise: 3.0 ns setup, 0.3 ns hold
set_output_delay -clock clk -max 3.0 $macro_outputs
set_output_delay -clock clk -min -0.3 $macro_outputs
set_load 0.020 $macro_outputs

# read data 1.5 ns at best and 4.0 ns at worst after the rise
set_input_delay -clock clk -max 4.0 $macro_inputs
set_input_delay -clock clk -min 1.5 $macro_inputs

# chip logic
set chip_inputs [get_ports {rst_n start}]
set chip_outputs [get_ports {busy done pass fail_addr[*] fail_bits[*]}]

# the reset's release is timed too, by recovery and removal
set_input_delay -clock clk -max 2.0 $chip_inputs
set_input_delay -clock clk -min 0.0 $chip_inputs
set_output_delay -clock clk -max 2.0 $chip_outputs
set_output_delay -clock clk -min 0.0 $chip_outputs
set_load 0.010 $chip_outputs

# drivers
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $macro_inputs $chip_inputs]
