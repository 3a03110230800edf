* ashmod_cosim: the macro with its sequencer as rtl/ashmod_ctrl.sv itself, run by Icarus in d_cosim, in place of
* the sequencer's kit cells; the analog core (ashmod_core, ip/ashmod.spice) is the same. A simulation view for
* the whole-circuit bench mod only: pd and every power row keep the kit cells.
* clk, en and y reach the logic through an adc_bridge (threshold vdd/2 +- 0.1 V at 1.2 V); each output leaves it
* through a dac_bridge with 1 ns edges into a kit sg13g2_buf_1 on the macro's vdd, so every analog input still
* sees a transistor edge. `make ctrl` builds the Icarus image build/ctrl/ashmod_ctrl.vvp from the RTL.
* Ports as ashmod: vdd vss vin vcm vrefp vrefn ibias clk en bs valid
.subckt ashmod_cosim vdd vss vin vcm vrefp vrefn ibias clk en bs valid
Aadc [clk en y] [clk_d en_d y_d] ctrl_in
.model ctrl_in adc_bridge(in_low = 0.5 in_high = 0.7)
Actrl [clk_d en_d y_d] [bias_en_d rst_d rsh_d valid_d bs_d] ctrl_rtl
.model ctrl_rtl d_cosim(simulation = "ivlng" sim_args = ["$ROOT/build/ctrl/ashmod_ctrl.vvp"])
Adac [bias_en_d rst_d rsh_d valid_d bs_d] [bias_en_a rst_a rsh_a valid_a bs_a] ctrl_out
.model ctrl_out dac_bridge(out_low = 0 out_high = {vdd} t_rise = 1n t_fall = 1n)
Xob1 bias_en bias_en_a vdd vss sg13g2_buf_1
Xob2 rst rst_a vdd vss sg13g2_buf_1
Xob3 rsh rsh_a vdd vss sg13g2_buf_1
Xob4 valid valid_a vdd vss sg13g2_buf_1
Xob5 bs bs_a vdd vss sg13g2_buf_1
xcore vdd vss vin vcm vrefp vrefn ibias clk y bias_en rst rsh ashmod_core
.ends ashmod_cosim
