pd_blocks: power-down current of each block at the pin levels the macro holds with en low and the clock held
* As pd's window 1: every supply and level ramps from 0 over 10 us with en low, and the currents are averaged from
* 20 to 40 us. Every block has its own supply. Control pins come from ideal sources at the levels that the
* sequencer and clkgen hold in power-down (phases low, complements high, dpb high, dn low, rst high, rsh low,
* bias_en low), so the current a block draws through such a pin is printed apart (i_pd_pins_high_na). x1 and x2
* float as in the macro, ib1 and ib2 join bias to the OTAs, and the comparator's q is y, held low as after a reset.
* An operating point alone failed at ss_cold (the kit flops with the floating integrator nodes).
.option klu
.param tramp = 10u

* SUPPLIES
Vctrl vdd_ctrl 0 PWL(0 0 {tramp} {vdd})
Vbias vdd_bias 0 PWL(0 0 {tramp} {vdd})
Vclk vdd_clk 0 PWL(0 0 {tramp} {vdd})
Vint1 vdd_int1 0 PWL(0 0 {tramp} {vdd})
Vint2 vdd_int2 0 PWL(0 0 {tramp} {vdd})
Vcmp vdd_cmp 0 PWL(0 0 {tramp} {vdd})

* REFERENCES
Vvin vin 0 PWL(0 0 {tramp} 0.6)
Vcm vcm 0 PWL(0 0 {tramp} 0.5)
Vrp vrefp 0 PWL(0 0 {tramp} 0.9)
Vrn vrefn 0 PWL(0 0 {tramp} 0.1)

* CONTROL LEVELS
Vclkin clk 0 0
Ven en 0 0
Vy y 0 0
Vbias_en bias_en 0 0
Vrsh rsh 0 0
Vp1 p1 0 0
Vp1e p1e 0 0
Vp2 p2 0 0
Vp2e p2e 0 0
Vpc pc 0 0
Vdn dn 0 0
Vrst rst 0 PWL(0 0 {tramp} {vdd})
Vp1b p1b 0 PWL(0 0 {tramp} {vdd})
Vp1eb p1eb 0 PWL(0 0 {tramp} {vdd})
Vp2b p2b 0 PWL(0 0 {tramp} {vdd})
Vp2eb p2eb 0 PWL(0 0 {tramp} {vdd})
Vdpb dpb 0 PWL(0 0 {tramp} {vdd})

* BLOCKS
Xctrl vdd_ctrl 0 clk en y ctrl_bias_en ctrl_rst ctrl_rsh valid bs ashmod_ctrl
Xbias vdd_bias 0 ibias bias_en ib1 ib2 bias
Xclk vdd_clk 0 clk bias_en y cp1 cp1b cp1e cp1eb cp2 cp2b cp2e cp2eb cpc cdpb cdn clkgen
Xint1 vdd_int1 0 vin vcm vrefp vrefn p1 p1b p1e p1eb p2 p2b p2e p2eb dpb dn rst rsh ib1 bias_en x1 x1 int1
Xint2 vdd_int2 0 x1 vcm vrefp vrefn p1 p1b p1e p1eb p2 p2b p2e p2eb dpb dn rst rsh ib2 bias_en x2 x2 int2
Xcmp vdd_cmp 0 x2 vcm pc y yb cmp

.control
tran 10n 41u 0 100n
let tl = time[length(time) - 1]
if tl lt 40u
  echo "pd_blocks: the transient ended at $&tl s"
  quit 1
end
meas tran ictrl avg i(Vctrl) from=20u to=40u
meas tran ibias avg i(Vbias) from=20u to=40u
meas tran iclk avg i(Vclk) from=20u to=40u
meas tran iint1 avg i(Vint1) from=20u to=40u
meas tran iint2 avg i(Vint2) from=20u to=40u
meas tran icmp avg i(Vcmp) from=20u to=40u
let ihigh = i(Vrst) + i(Vp1b) + i(Vp1eb) + i(Vp2b) + i(Vp2eb) + i(Vdpb)
meas tran ipins avg ihigh from=20u to=40u
meas tran ivin avg i(Vvin) from=20u to=40u
meas tran ivcm avg i(Vcm) from=20u to=40u
meas tran ivrp avg i(Vrp) from=20u to=40u
meas tran ivrn avg i(Vrn) from=20u to=40u
meas tran vx1 find v(x1) at=40u
meas tran vx2 find v(x2) at=40u
meas tran vy find v(y) at=40u
let i_pd_ctrl_na = -1e9 * ictrl
let i_pd_bias_na = -1e9 * ibias
let i_pd_clkgen_na = -1e9 * iclk
let i_pd_int1_na = -1e9 * iint1
let i_pd_int2_na = -1e9 * iint2
let i_pd_cmp_na = -1e9 * icmp
let i_pd_pins_high_na = -1e9 * ipins
let i_pd_sum_na = i_pd_ctrl_na + i_pd_bias_na + i_pd_clkgen_na + i_pd_int1_na + i_pd_int2_na + i_pd_cmp_na + i_pd_pins_high_na
* reference pins: positive into the macro
let i_pd_vin_na = -1e9 * ivin
let i_pd_vcm_na = -1e9 * ivcm
let i_pd_vrefp_na = -1e9 * ivrp
let i_pd_vrefn_na = -1e9 * ivrn
let x1_mv = 1e3 * vx1
let x2_mv = 1e3 * vx2
echo "i_pd_ctrl_na = $&i_pd_ctrl_na"
echo "i_pd_bias_na = $&i_pd_bias_na"
echo "i_pd_clkgen_na = $&i_pd_clkgen_na"
echo "i_pd_int1_na = $&i_pd_int1_na"
echo "i_pd_int2_na = $&i_pd_int2_na"
echo "i_pd_cmp_na = $&i_pd_cmp_na"
echo "i_pd_pins_high_na = $&i_pd_pins_high_na"
echo "i_pd_sum_na = $&i_pd_sum_na"
echo "i_pd_vin_na = $&i_pd_vin_na"
echo "i_pd_vcm_na = $&i_pd_vcm_na"
echo "i_pd_vrefp_na = $&i_pd_vrefp_na"
echo "i_pd_vrefn_na = $&i_pd_vrefn_na"
echo "x1_mv = $&x1_mv"
echo "x2_mv = $&x2_mv"
echo "y_v = $&vy"
.endc
.end
