model_int1: int1 charge-transfer steps in an ideal first-order loop, for the loop model's a1, k2_1, k3_1, leak1, inj1_v
* Printed a period: vin as sampled in p1, the decision y and its level vdac in p2, and x1 late in p2, 80 ns before
* p2e falls (the value that int2 samples in the next p1: just after p2 falls, vo still carries a kick of a few mV).
* The comparator is ideal and decides on x1 against a threshold that wanders by 90 mV about vcm, so x1 covers
* vcm +- 150 mV while the steps keep the signs and sizes that the modulator gives them.
.param T=15.625u periods=120 edge=1n
.param p1_start=0.2u p1_width=7.4125u p1e_width=7.3825u p2_start=8.0125u p2_width=7.4u p2e_width=7.37u
.csparam vdd={vdd}
.csparam period={T}
.csparam periods={periods}
.csparam t_p1={p1e_width + edge}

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
* a new uniform level in 0.3-0.7 V each period from the run's seed, 50 ns into the gap before p1; the 1 ns RC
* behind a buffer keeps the change from being a step
Vsel sel0 0 dc 0 TRRANDOM(1 {T} 50n 0.2 0.5)
Rsel sel0 sel1 1k
Csel sel1 0 1p
Ein in0 0 sel1 0 1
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
* x1 less the threshold is tracked for 100 ns in the gap after p1 and held (the threshold moves all the time; a
* comparison with it live flipped y inside p2); y changes only there, while p2 is low, so dpb and dn
* carry the edges of p2 alone
Vthr thr 0 SIN(0.5 0.09 {1/(40*T)})
Vtrack track 0 PULSE(0 1 7.65u {edge} {edge} 100n {T})
Bhold 0 hold I = (v(vo) - v(thr) - v(hold))*v(track)*1m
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
save v(vo) v(y) v(in0) v(cm0) v(rp0) v(rn0)
let tstop = (periods + 1)*period
tran 50n $&tstop 0 50n

* LEVELS AND TIMING
let level_vcm = v(cm0)[0]
let level_vrefp = v(rp0)[0]
let level_vrefn = v(rn0)[0]
echo "model_int1 levels vcm $&level_vcm vrefp $&level_vrefp vrefn $&level_vrefn"
echo "model_int1 timing period_s $&period t_p1_s $&t_p1"

* x1 IN RESET, AT THE END OF PERIOD 0'S p2
meas tran xreset find v(vo) at=15.35u
echo "model_int1 reset x1 $&xreset"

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
  let t_vin = k*period + 3u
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
echo "model_int1 table"
print vin y vdac x1
echo "model_int1 done"
.endc
.end
