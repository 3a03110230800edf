ctrl_seq: the synthesized sequencer (kit cells, transistors): edge counts of rst and valid, en low at once, leakage
* clk 64 kHz and en from 1 ns edges through kit buffers (own supply); y toggles mid-low every second period.
* clk through a kit sg13g2_buf_4: with sg13g2_buf_1 driving the nine flops' clock pins the runs stopped with
* 'timestep too small' at clock edges (node shunts did not cure it; once a run went on with a wrong counter state).
.param T = 15.625u
.param tclk0 = 20u
* run 1: en rises 10 ns after a rising edge (the edge at tclk0 + 2T); edge 1 is the next one
.param t0 = {tclk0 + 2*T + 10n}
* en falls in the middle of a high half with the clock running, 40 periods later
.param toff = {tclk0 + 42*T + 0.25*T}
* run 2 (en rising 200 ns before an edge) is benches/ctrl_seq2.sp
.param tend = {tclk0 + 44*T}
.csparam m_T = {T} m_tclk0 = {tclk0} m_t0 = {t0} m_toff = {toff}
.csparam m_tend = {tend} m_vdd = {vdd}
Vdd vdd 0 {vdd}
Vio vio 0 {vdd}
Vclkp clkp 0 PULSE(0 {vdd} {tclk0} 1n 1n {T/2 - 1n} {T})
Xbclk clk clkp vio 0 sg13g2_buf_4
Vens ens 0 PWL(0 0 {t0} 0 {t0 + 1n} {vdd} {toff} {vdd} {toff + 1n} 0)
Xben en ens vio 0 sg13g2_buf_1
Vys ys 0 PULSE(0 {vdd} {tclk0 + 0.75*T} 1n 1n {T - 1n} {2*T})
Xby y ys vio 0 sg13g2_buf_1
Xdut vdd 0 clk en y bias_en rst rsh valid bs ashmod_ctrl
* next stages: kit buffers
Xl1 l1 bias_en vio 0 sg13g2_buf_1
Xl2 l2 rst vio 0 sg13g2_buf_1
Xl3 l3 rsh vio 0 sg13g2_buf_1
Xl4 l4 valid vio 0 sg13g2_buf_1
Xl5 l5 bs vio 0 sg13g2_buf_1
.control
save i(Vdd) v(clk) v(en) v(y) v(bias_en) v(rst) v(rsh) v(valid) v(bs)
tran 1n $&m_tend 0 50n
let vh = $&m_vdd/2
* run 1: times of the events, then edge numbers: edge 1 of run 1 is at tclk0 + 3T
meas tran t_rst1 when v(rst)=vh fall=1
meas tran t_rsh1 when v(rsh)=vh rise=1
meas tran t_val1 when v(valid)=vh rise=1
let e0 = $&m_tclk0 + 2*$&m_T
let n_rst1 = floor((t_rst1 - e0)/$&m_T + 1e-3)
let n_rsh1 = floor((t_rsh1 - e0)/$&m_T + 1e-3)
let n_val1 = floor((t_val1 - e0)/$&m_T + 1e-3)
let d_rst1 = (t_rst1 - e0 - n_rst1*$&m_T)*1e9
echo "run1_rst_fall_edge = $&n_rst1"
echo "run1_rsh_rise_edge = $&n_rsh1"
echo "run1_valid_rise_edge = $&n_val1"
echo "run1_clk_to_rst_ns = $&d_rst1"
* en low with the clock running: delays of bias_en, rst, rsh, valid after en falls
let tf = $&m_toff
meas tran t_ben_off when v(bias_en)=vh fall=1 from=$&tf
meas tran t_rst_on when v(rst)=vh rise=1 from=$&tf
meas tran t_rsh_off when v(rsh)=vh fall=1 from=$&tf
meas tran t_val_off when v(valid)=vh fall=1 from=$&tf
meas tran t_en_off when v(en)=vh fall=1 from=$&tf
let d1 = (t_ben_off - t_en_off)*1e9
let d2 = (t_rst_on - t_en_off)*1e9
let d3 = (t_rsh_off - t_en_off)*1e9
let d4 = (t_val_off - t_en_off)*1e9
echo "off_bias_en_ns = $&d1"
echo "off_rst_ns = $&d2"
echo "off_rsh_ns = $&d3"
echo "off_valid_ns = $&d4"
* active current over 8 periods after valid (y toggling, bs toggling)
let ta0 = $&m_tclk0 + 36*$&m_T
let ta1 = ta0 + 4*$&m_T
meas tran iact avg i(Vdd) from=$&ta0 to=$&ta1
let iact_ua = abs(iact)*1e6
echo "i_active_ua = $&iact_ua"
* bs = y taken at each rising edge: check 6 edges after valid, before en falls (y at the edge, bs 1 us later)
let nbad = 0
let k = 0
while k < 6
  let te = $&m_tclk0 + (36 + k)*$&m_T
  let ty = te - 10n
  let tb = te + 1u
  meas tran yk find v(y) at=$&ty
  meas tran bk find v(bs) at=$&tb
  if (yk > vh) ne (bk > vh)
    let nbad = nbad + 1
  end
  let k = k + 1
end
echo "bs_mismatches = $&nbad"
.endc
.end
