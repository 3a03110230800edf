int1_sine: int1 in a first-order loop on a -6 dBFS sine, a row a period for the comparison with the loop model
* Printed a period: vin at the instant p1e falls (when Cs1's charge is fixed), the decision y and its level vdac in p2,
* and x1 late in p2, 80 ns before p2e falls (as model_int1). scripts/int1_records.py compares the steps of x1 with
* the model's int1 equation.
* The sine is 625 Hz, 5 whole cycles in the last 512 periods (8 ms), so its 2nd and 3rd harmonics fall on bins 10
* and 15 of those steps. It is above the band because S1's error depends on the level of vin, not on its rate
* (S1's time constant is ns against a 7.4 us phase): a faster sine fits more cycles in a short run and hides nothing.
.param T=15.625u periods=520 cycles=5 span=512 edge=1n amplitude=0.2005
.param p1_start=0.2u p1_width=7.4125u p1e_width=7.3825u p2_start=8.0125u p2_width=7.4u p2e_width=7.37u
.csparam period={T}
.csparam periods={periods}
.csparam t_sample={p1_start + edge + p1e_width + edge/2}

* SUPPLY, LEVELS, BIAS
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vcm0 cm0 0 0.5
Rcm cm0 vcm 1k
Vrp0 rp0 0 0.9
Rrp rp0 vrefp 1k
Vrn0 rn0 0 0.1
Rrn rn0 vrefn 1k
Ib ib 0 0.25u

* INPUT
Vsine in0 0 SIN(0.5 {amplitude} {cycles/(span*T)})
Rin in0 vin 1k

* PHASES (ideal 1 ns edges, as ota1_int)
Vp1 p1 0 PULSE(0 {vdd} {p1_start} {edge} {edge} {p1_width} {T})
Vp1b p1b 0 PULSE({vdd} 0 {p1_start} {edge} {edge} {p1_width} {T})
Vp1e p1e 0 PULSE(0 {vdd} {p1_start} {edge} {edge} {p1e_width} {T})
Vp1eb p1eb 0 PULSE({vdd} 0 {p1_start} {edge} {edge} {p1e_width} {T})
Vp2 p2 0 PULSE(0 {vdd} {p2_start} {edge} {edge} {p2_width} {T})
Vp2b p2b 0 PULSE({vdd} 0 {p2_start} {edge} {edge} {p2_width} {T})
Vp2e p2e 0 PULSE(0 {vdd} {p2_start} {edge} {edge} {p2e_width} {T})
Vp2eb p2eb 0 PULSE({vdd} 0 {p2_start} {edge} {edge} {p2e_width} {T})
* reset through period 0, released in the gap after its p2
Vrst rst 0 PWL(0 {vdd} 15.5u {vdd} 15.501u 0)
Vrsh rsh 0 PWL(0 0 15.5u 0 15.501u {vdd})

* IDEAL COMPARATOR AND DAC SELECT
* x1 against vcm, tracked for 100 ns in the gap after p1 and held: a live comparison flips y inside p2 when x1
* crosses vcm there. The threshold is fixed, so no tone of its own reaches the steps.
Vtrack track 0 PULSE(0 1 7.65u {edge} {edge} 100n {T})
Bhold 0 hold I = (v(vo) - 0.5 - v(hold))*v(track)*1m
Chold hold 0 1p
Rhold hold 0 1e12
By y 0 V = v(hold) > 0 ? 1 : 0
Bdpb dpb 0 V = {vdd} - v(p2)*v(y)
Bdn dn 0 V = v(p2)*(1 - v(y))

* DEVICE UNDER TEST, vo tied to vof
xdut vdd 0 vin vcm vrefp vrefn p1 p1b p1e p1eb p2 p2b p2e p2eb dpb dn rst rsh ib en vo vo int1
* int2's sampling input: Cs2 0.25 pF through a short NMOS on p1
XSn vo p1 cs2 0 sg13_lv_nmos w=0.5u l=0.13u
XCs2 cs2 vcm cap_cmim w=12.91u l=12.91u

.nodeset v(vo)=0.5 v(xdut.vg1)=0.5 v(hold)=0 v(ib)=0.83
+ v(xdut.xota.n1)=0.26 v(xdut.xota.n4)=0.23 v(xdut.xota.ntail)=0.82 v(xdut.xota.nf)=0.3 v(xdut.xota.nb)=0.2
+ v(xdut.xota_n1)=0.26 v(xdut.xota_n4)=0.23 v(xdut.xota_ntail)=0.82 v(xdut.xota_nf)=0.3 v(xdut.xota_nb)=0.2

.control
save v(vo) v(y) v(in0) v(rp0) v(rn0)
let tstop = (periods + 1)*period
tran 50n $&tstop 0 50n

* LEVELS
let level_vrefp = v(rp0)[0]
let level_vrefn = v(rn0)[0]

* A ROW A PERIOD, printed from a plot of its own (a vector printed in the transient's plot takes its time scale)
set tran_plot = $curplot
let n = periods + 1
let vin_n = vector(n)
let y_n = vector(n)
let vdac_n = vector(n)
let x1_n = vector(n)
let k = 0
while k < n
  let t_x1 = k*period + 15.3u
  let t_vin = k*period + t_sample
  let t_y = k*period + 10u
  meas tran x1_k find v(vo) at=$&t_x1
  meas tran vin_k find v(in0) at=$&t_vin
  meas tran y_k find v(y) at=$&t_y
  let vin_n[k] = vin_k
  let y_n[k] = y_k
  let vdac_n[k] = level_vrefn + (level_vrefp - level_vrefn)*y_k
  let x1_n[k] = x1_k
  let k = k + 1
end
setplot new
let vin = {$tran_plot}.vin_n
let y = {$tran_plot}.y_n
let vdac = {$tran_plot}.vdac_n
let x1 = {$tran_plot}.x1_n
set numdgt=12
set width=200
set height=100000
echo "int1_sine table"
print vin y vdac x1
echo "int1_sine done"
.endc
.end
