/* A small layout netlist in the form OpenROAD writes: escaped names, a fill cell, a clock tree's dummy load. */
module ashmod_ctrl (bias_en,
    bs,
    clk,
    en,
    rsh,
    rst,
    valid,
    y);
 output bias_en;
 output bs;
 input clk;
 input en;
 output rsh;
 output rst;
 output valid;
 input y;

 wire net;
 wire \cnt[0] ;
 wire clknet_0_clk;

 sg13g2_buf_1 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_inv_1 clkload0 (.A(clknet_0_clk));
 sg13g2_dfrbpq_1 \cnt[0]$_DFFE_PN0P_  (.RESET_B(en),
    .D(net),
    .Q(\cnt[0] ),
    .CLK(clknet_0_clk));
 sg13g2_tiehi \cnt[0]$_DFFE_PN0P__1  (.L_HI(net));
 sg13g2_dfrbpq_1 \bs$_DFF_PN0_  (.RESET_B(en),
    .D(y),
    .Q(bs),
    .CLK(clknet_0_clk));
 sg13g2_buf_1 output4 (.A(en),
    .X(bias_en));
 sg13g2_inv_1 _28_ (.Y(rst),
    .A(\cnt[0] ));
 sg13g2_inv_1 _29_ (.Y(rsh),
    .A(rst));
 sg13g2_buf_1 output8 (.A(rsh),
    .X(valid));
 sg13g2_antennanp ANTENNA_1 (.A(\cnt[0] ));
 sg13g2_fill_1 FILLER_0_0 ();
endmodule
