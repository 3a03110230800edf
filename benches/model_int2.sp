model_int2: int2 steps in an ideal first-order loop around x2, for the loop model's a2, b2, leak2, inj2_v
* Printed a period: x1 as sampled in p1, the decision y and its level vdac in p2, and x2 late in p2, 80 ns before
* p2e falls (the value that the comparator reads in the next gap after p1).
* x1 steps through levels within vcm +- 60 mV. The comparator is ideal and decides on x2 against a threshold that
* wanders by 50 mV about vcm.
.param T=15.625u periods=80 edge=1n
.param p1_start=0.2u p1_width=7.4125u p1e_width=7.3825u p2_start=8.0125u p2_width=7.4u p2e_width=7.37u
.csparam period={T}
.csparam periods={periods}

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

* x1
* a new uniform level in vcm +- 60 mV each period from the run's seed, 0.5 us into p2, while int2's input switch is
* open; the 1 ns RC behind a buffer keeps the change from being a step
Vsel sel0 0 dc 0 TRRANDOM(1 {T} 8.5u 0.06 0.5)
Rsel sel0 sel1 1k
Csel sel1 0 1p
Ex1 x10 0 sel1 0 1
Rx1 x10 x1 1k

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
* x2 less the threshold is tracked for 100 ns in the gap after p1 and held (the threshold moves all the time; a
* comparison with it live flipped y inside p2); y changes only there, while p2 is low
Vthr thr 0 SIN(0.5 0.05 {1/(40*T)})
Vtrack track 0 PULSE(0 1 7.65u {edge} {edge} 100n {T})
Bhold 0 hold I = (v(vo) - v(thr) - v(hold))*v(track)*1m
Chold hold 0 1p
Rhold hold 0 1e12
By y 0 V = v(hold) > 0 ? 1 : 0
Bdpb dpb 0 V = {vdd} - v(p2)*v(y)
Bdn dn 0 V = v(p2)*(1 - v(y))

* DEVICE UNDER TEST, vo tied to vof
xdut vdd 0 x1 vcm vrefp vrefn p1 p1b p1e p1eb p2 p2b p2e p2eb dpb dn rst rsh ib en vo vo int2
* the comparator's input and its line
Cload vo 0 10f

.nodeset v(vo)=0.5 v(xdut.vg2)=0.5 v(hold)=0

.control
save v(vo) v(y) v(x10) v(rp0) v(rn0)
let tstop = (periods + 1)*period
tran 50n $&tstop 0 50n

* LEVELS
let level_vrefp = v(rp0)[0]
let level_vrefn = v(rn0)[0]

* A ROW A PERIOD, printed from a plot of its own (a vector printed in the transient's plot takes its time scale)
set tran_plot = $curplot
let n = periods + 1
let x1_n = vector(n)
let y_n = vector(n)
let vdac_n = vector(n)
let x2_n = vector(n)
let k = 0
while k < n
  let t_x2 = k*period + 15.3u
  let t_x1 = k*period + 3u
  let t_y = k*period + 10u
  meas tran x2_k find v(vo) at=$&t_x2
  meas tran x1_k find v(x10) at=$&t_x1
  meas tran y_k find v(y) at=$&t_y
  let x1_n[k] = x1_k
  let y_n[k] = y_k
  let vdac_n[k] = level_vrefn + (level_vrefp - level_vrefn)*y_k
  let x2_n[k] = x2_k
  let k = k + 1
end
setplot new
let x1 = {$tran_plot}.x1_n
let y = {$tran_plot}.y_n
let vdac = {$tran_plot}.vdac_n
let x2 = {$tran_plot}.x2_n
set numdgt=12
set width=200
set height=100000
echo "model_int2 table"
print x1 y vdac x2
echo "model_int2 done"
.endc
.end
