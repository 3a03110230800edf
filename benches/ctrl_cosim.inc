* ashmod_cosim: ashmod with its sequencer as rtl/ashmod_ctrl.sv in d_cosim (Icarus), for mod; pd keeps the kit
* cells. `make ctrl` builds build/ctrl/ashmod_ctrl.vvp.
.subckt ashmod_cosim vdd vss vin vcm vrefp vrefn ibias clk en bs valid
* INPUTS
* One threshold at vdd/2: with a band between two, a time point inside it hands Icarus an x, and 0 -> x -> 1 is
* two posedges (rst fell on the 8th edge after en).
Aadc [clk en y] [clk_d en_d y_d] ctrl_in
.model ctrl_in adc_bridge(in_low = 0.6 in_high = 0.6)
* Icarus sees no negedge of an en that starts at 0, so the logic's en is x until vdd passes 0.6 V; that x -> 0
* resets the flops, as the supply ramp resets the kit cells (vdd_x is x below 0.6 V and 0 above)
Apg [vdd] [vdd_ok] ctrl_pg
.model ctrl_pg adc_bridge(in_low = -1 in_high = 0.6)
Apgn vdd_ok vdd_x ctrl_inv
.model ctrl_inv d_inverter
Aen [en_d vdd_x] en_i ctrl_or
.model ctrl_or d_or
* LOGIC
Actrl [clk_d en_i y_d] [bias_en_d rst_d rsh_d valid_d bs_d] ctrl_rtl
.model ctrl_rtl d_cosim(simulation = "ivlng" sim_args = ["$ROOT/build/ctrl/ashmod_ctrl.vvp"])
* OUTPUTS
* 1 ns bridge edges into kit buffers on the macro's vdd, so every analog input sees a transistor edge; x is 0 V
Adac [bias_en_d rst_d rsh_d valid_d bs_d] [bias_en_a rst_a rsh_a valid_a bs_a] ctrl_out
.model ctrl_out dac_bridge(out_low = 0 out_high = {vdd} out_undef = 0 t_rise = 1n t_fall = 1n)
Xob1 bias_en bias_en_a vdd vss sg13g2_buf_1
Xob2 rst rst_a vdd vss sg13g2_buf_1
Xob3 rsh rsh_a vdd vss sg13g2_buf_1
Xob4 valid valid_a vdd vss sg13g2_buf_1
Xob5 bs bs_a vdd vss sg13g2_buf_1
xcore vdd vss vin vcm vrefp vrefn ibias clk y bias_en rst rsh ashmod_core
.ends ashmod_cosim
