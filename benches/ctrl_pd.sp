ctrl_pd: the synthesized sequencer (kit cells, transistors): power-down leakage, clock held low, en low
* en low from the start (every flop in reset), clk and y held low through kit buffers; no node shunts.
* Then en high with the clock still held (bias_en follows at once, rst stays high: no clock edge), en low again.
Vdd vdd 0 {vdd}
Vio vio 0 {vdd}
Vclks clks 0 0
Xbclk clk clks vio 0 sg13g2_buf_4
Vys ys 0 0
Xby y ys vio 0 sg13g2_buf_1
Vens ens 0 PWL(0 0 50u 0 50.001u {vdd} 60u {vdd} 60.001u 0)
Xben en ens vio 0 sg13g2_buf_1
Xdut vdd 0 clk en y bias_en rst rsh valid bs ashmod_ctrl
Xl1 l1 bias_en vio 0 sg13g2_buf_1
Xl2 l2 rst vio 0 sg13g2_buf_1
Xl3 l3 rsh vio 0 sg13g2_buf_1
Xl4 l4 valid vio 0 sg13g2_buf_1
Xl5 l5 bs vio 0 sg13g2_buf_1
.control
save i(Vdd) v(en) v(bias_en) v(rst) v(rsh) v(valid) v(bs)
tran 1n 80u 0 100n
meas tran ipd avg i(Vdd) from=20u to=50u
meas tran ipd2 avg i(Vdd) from=70u to=80u
let ipd_na = abs(ipd)*1e9
let ipd2_na = abs(ipd2)*1e9
echo "i_pd_na = $&ipd_na"
echo "i_pd_after_en_na = $&ipd2_na"
meas tran ben find v(bias_en) at=55u
meas tran rst_held find v(rst) at=55u
meas tran rsh_held find v(rsh) at=55u
meas tran val_held find v(valid) at=55u
echo "noclk_bias_en_v = $&ben"
echo "noclk_rst_v = $&rst_held"
echo "noclk_rsh_v = $&rsh_held"
echo "noclk_valid_v = $&val_held"
.endc
.end
