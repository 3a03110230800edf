* ashmod_cosim: the macro with its sequencer as rtl/ashmod_ctrl.sv itself, run by Icarus in d_cosim, in place of
* the sequencer's kit cells; the analog core (ashmod_core, ip/ashmod.spice) is the same. A simulation view for
* the whole-circuit bench mod only: pd and every power row keep the kit cells.
* clk, en and y reach the logic through an adc_bridge with one threshold at vdd/2 (0.6 V at 1.2 V): a band
* between two thresholds hands Icarus an x on the way up, and 0 -> x and x -> 1 are each a posedge, so every clk
* rise clocked the RTL twice wherever a time point fell in the band (rst fell on the 8th edge after en, not the
* 16th). Power-up: the kit flops are reset while en is low as soon as their supply is up; Icarus sees no negedge
* of an input that starts at 0, so the logic's en is x until the macro's vdd reaches 0.6 V and en after it
* (x -> 0 is the negedge that resets it, as the kit cells do at about 5 us of mod's ramp); the outputs' x before
* then is 0 V (out_undef). Each output leaves through a dac_bridge with 1 ns edges into a kit sg13g2_buf_1 on the
* macro's vdd, so every analog input still sees a transistor edge. `make ctrl` builds the Icarus image
* build/ctrl/ashmod_ctrl.vvp from the RTL.
* Ports as ashmod: vdd vss vin vcm vrefp vrefn ibias clk en bs valid
.subckt ashmod_cosim vdd vss vin vcm vrefp vrefn ibias clk en bs valid
Aadc [clk en y] [clk_d en_d y_d] ctrl_in
.model ctrl_in adc_bridge(in_low = 0.6 in_high = 0.6)
* power-up: vdd_x is x below 0.6 V and 0 above, en_i = en_d | vdd_x
Apg [vdd] [vdd_ok] ctrl_pg
.model ctrl_pg adc_bridge(in_low = -1 in_high = 0.6)
Apgn vdd_ok vdd_x ctrl_inv
.model ctrl_inv d_inverter
Aen [en_d vdd_x] en_i ctrl_or
.model ctrl_or d_or
Actrl [clk_d en_i y_d] [bias_en_d rst_d rsh_d valid_d bs_d] ctrl_rtl
.model ctrl_rtl d_cosim(simulation = "ivlng" sim_args = ["$ROOT/build/ctrl/ashmod_ctrl.vvp"])
Adac [bias_en_d rst_d rsh_d valid_d bs_d] [bias_en_a rst_a rsh_a valid_a bs_a] ctrl_out
.model ctrl_out dac_bridge(out_low = 0 out_high = {vdd} out_undef = 0 t_rise = 1n t_fall = 1n)
Xob1 bias_en bias_en_a vdd vss sg13g2_buf_1
Xob2 rst rst_a vdd vss sg13g2_buf_1
Xob3 rsh rsh_a vdd vss sg13g2_buf_1
Xob4 valid valid_a vdd vss sg13g2_buf_1
Xob5 bs bs_a vdd vss sg13g2_buf_1
xcore vdd vss vin vcm vrefp vrefn ibias clk y bias_en rst rsh ashmod_core
.ends ashmod_cosim
