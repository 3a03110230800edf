current_design ashmod_ctrl
create_clock -name clk -period 15624.9990 [get_ports {clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
