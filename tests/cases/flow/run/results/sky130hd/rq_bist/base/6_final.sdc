current_design rq_bist
create_clock -name clk -period 8.0000 -waveform {0.0000 5.0000} [get_ports {clk}]
set_load -pin_load 0.0200 [get_ports {cen}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
