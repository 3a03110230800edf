/* A small gate netlist in the form Yosys writes: a flop, an inverter, a buffer, a tie cell, an assign alias. */
module ashmod_ctrl(clk, y, en, bias_en, rst, rsh, valid, bs);
  input clk;
  wire clk;
  input y;
  wire y;
  input en;
  wire en;
  output bias_en;
  output rst;
  output rsh;
  output valid;
  output bs;
  wire _1_;
  wire _v_;
  wire [1:0] q;
  sg13g2_dfrbpq_1 _10_ (
    .CLK(clk),
    .D(_1_),
    .Q(q[1]),
    .RESET_B(en)
  );
  sg13g2_inv_1 _11_ (
    .A(q[1]),
    .Y(rst)
  );
  sg13g2_buf_1 _12_ (
    .A(en),
    .X(bias_en)
  );
  sg13g2_tiehi _13_ (
    .L_HI(_1_)
  );
  sg13g2_dfrbpq_1 _14_ (
    .CLK(clk),
    .D(y),
    .Q(bs),
    .RESET_B(en)
  );
  sg13g2_inv_1 _15_ (
    .A(rst),
    .Y(rsh)
  );
  sg13g2_buf_1 _16_ (
    .A(rsh),
    .X(_v_)
  );
  assign valid = _v_;
endmodule
