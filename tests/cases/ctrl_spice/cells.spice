* Pin orders of three kit cells, typed in from the kit's standard-cell SPICE (.subckt lines only).
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
.subckt sg13g2_antennanp A VDD VSS
.ends
.subckt sg13g2_fill_1 VDD VSS
.ends
