ctrl_seq2: the synthesized sequencer (kit cells, transistors): en rising 200 ns before a rising clk edge
* That edge (tclk0 + 2T) is edge 1; rst must fall on edge 16 and valid rise on edge 32. clk through a kit
* sg13g2_buf_4 (see ctrl_seq).
.param T = 15.625u
.param tclk0 = 20u
.param t1 = {tclk0 + 2*T - 200n}
.param tend = {tclk0 + 36*T}
.csparam m_T = {T} m_tclk0 = {tclk0} m_t1 = {t1} m_tend = {tend} m_vdd = {vdd}
Vdd vdd 0 {vdd}
Vio vio 0 {vdd}
Vclkp clkp 0 PULSE(0 {vdd} {tclk0} 1n 1n {T/2 - 1n} {T})
Xbclk clk clkp vio 0 sg13g2_buf_4
Vens ens 0 PWL(0 0 {t1} 0 {t1 + 1n} {vdd})
Xben en ens vio 0 sg13g2_buf_1
Vys ys 0 PULSE(0 {vdd} {tclk0 + 0.75*T} 1n 1n {T - 1n} {2*T})
Xby y ys vio 0 sg13g2_buf_1
Xdut vdd 0 clk en y bias_en rst rsh valid bs ashmod_ctrl
Xl1 l1 bias_en vio 0 sg13g2_buf_1
Xl2 l2 rst vio 0 sg13g2_buf_1
Xl3 l3 rsh vio 0 sg13g2_buf_1
Xl4 l4 valid vio 0 sg13g2_buf_1
Xl5 l5 bs vio 0 sg13g2_buf_1
.control
save v(clk) v(en) v(rst) v(rsh) v(valid) v(bias_en)
tran 1n $&m_tend 0 50n
let vh = $&m_vdd/2
meas tran t_rst when v(rst)=vh fall=1
meas tran t_val when v(valid)=vh rise=1
meas tran t_ben when v(bias_en)=vh rise=1
meas tran t_en when v(en)=vh rise=1
let e0 = $&m_tclk0 + 1*$&m_T
let n_rst = floor((t_rst - e0)/$&m_T + 1e-3)
let n_val = floor((t_val - e0)/$&m_T + 1e-3)
let d_ben = (t_ben - t_en)*1e9
echo "run2_rst_fall_edge = $&n_rst"
echo "run2_valid_rise_edge = $&n_val"
echo "on_bias_en_ns = $&d_ben"
.endc
.end
