current_design rq_ff_array

# clock
create_clock -name clk -period 20.0 [get_ports clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# pins
set array_inputs [get_ports {cen wen a[*] d[*]}]
set array_outputs [get_ports {q[*]}]

# the chip drives the inputs as it would drive the macro, 3.0 ns ahead of the rise and held 0.3 ns after it
set_input_delay -clock clk -max 17.0 $array_inputs
set_input_delay -clock clk -min 0.3 $array_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $array_inputs

# the chip expects read data by the macro's 6 ns access time, into 20 fF
set_output_delay -clock clk -max 14.0 $array_outputs
set_output_delay -clock clk -min 0.0 $array_outputs
set_load 0.020 $array_outputs
