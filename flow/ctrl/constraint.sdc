current_design ashmod_ctrl

# CLOCK
set clk_period 15625.0
create_clock -name clk -period $clk_period [get_ports clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT LOADS
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# EN
# en clears every flop at once and is asynchronous to clk: its input delay only anchors the recovery bound below.
set_input_delay 0 -clock clk [get_ports en]
# recovery: en's release reaches every flop within 1 us, well inside the period before sync2 takes sync1's 1
set_max_delay 1000 -ignore_clock_latency -from [get_ports en]
# bias_en follows en through buffers alone, with no clock: the same bound
set_max_delay 1000 -ignore_clock_latency -from [get_ports en] -to [get_ports bias_en]
# removal: not timed, since only sync1 (and bs, unused until valid) can take a 1 at the release; sync2 waits a period
set_false_path -hold -from [get_ports en]

# Y
# y changes only after clk falls: the comparator decides in the gap after p1 (p1's lead, pc's delay and ck to q add up
# to 7 to 17 ns at ff_hot and ss_cold) and its latch holds y through the high half. Timed from the fall, within 100 ns.
set_input_delay -clock clk -clock_fall -min 0 [get_ports y]
set_input_delay -clock clk -clock_fall -max 100 [get_ports y]

# OUTPUTS
# rst, rsh, valid and bs change at clk's rising edge; half a period bounds their delay to the pins
set_output_delay -clock clk -max [expr {$clk_period / 2}] [get_ports {rst rsh valid bs}]
