cmp near balance (scratch bench): decision time from 1 mV down to 0.1 uV, with the step limit of the soak
* ck from a kit buffer (sg13g2_buf_1) fed by a 1 ns edge through 1 kOhm and 1 pF (an ideal ramp straight on the
* buffer's gates stopped ngspice at its corners); period 2 us (1 us precharge, then 1 us evaluate).
* inp - inm in cycles 0-9: +1 mV, -1 mV, +100 uV, -100 uV, +10 uV, -10 uV, +1 uV, -1 uV, +0.1 uV, -0.1 uV,
* changed while ck is low. Both inputs through 1 kOhm and 0.5 pF, so their kickback is alike.
* Figures: finished (1 when the transient reached its end), undecided (cycles in which neither s nor r rose before
* ck fell), t_dec_<d>_ns (worst of +d and -d, ck 50% -> SR latch input 50%; a line without a number where one of
* them was undecided), errors_1m and errors_100u (wrong or missing decisions of the two at 1 mV and at 100 uV;
* below that the residual kickback offset decides the sign), sr_both_v (highest level that s and r reach at the
* same time: both SR latch inputs high means the latch outputs fell together).
.param T = 2u
.param tmax = 30n
.param tend = {10*T + 0.1u}
.csparam m_vdd = {vdd} m_T = {T} m_tend = {tend} m_tmax = {tmax}

Vddc vddc 0 {vdd}
Vddb vddb 0 {vdd}
Vck ckr 0 pulse(0 {vdd} {T/2} 1n 1n {T/2 - 1n} {T})
Rck ckr ck0 1k
Cck ck0 0 1p
Xbuf ck ck0 vddb 0 sg13g2_buf_1

Vcm vcm0 0 0.5
Rcm vcm0 inm 1k
Ccm inm 0 0.5p
Vin inp0 0 pwl(0 0.501 {1*T + 0.5u} 0.501 {1*T + 0.501u} 0.499 {2*T + 0.5u} 0.499 {2*T + 0.501u} 0.5001
+ {3*T + 0.5u} 0.5001 {3*T + 0.501u} 0.4999 {4*T + 0.5u} 0.4999 {4*T + 0.501u} 0.50001
+ {5*T + 0.5u} 0.50001 {5*T + 0.501u} 0.49999 {6*T + 0.5u} 0.49999 {6*T + 0.501u} 0.500001
+ {7*T + 0.5u} 0.500001 {7*T + 0.501u} 0.499999 {8*T + 0.5u} 0.499999 {8*T + 0.501u} 0.5000001
+ {9*T + 0.5u} 0.5000001 {9*T + 0.501u} 0.4999999)
Rin inp0 inp 1k
Cin inp 0 0.5p

XDUT vddc 0 inp inm ck q qb cmp
Cq q 0 5f
Cqb qb 0 5f

.control
save v(ck) v(q) v(xdut.s) v(xdut.r)
tran 10n $&m_tend 0 $&m_tmax
let vh = 0.5*m_vdd
let tlast = time[length(time) - 1]
let finished = 0
if tlast ge m_tend*(1 - 1e-9)
 let finished = 1
end
echo "finished = $&finished"
let t_end_us = tlast*1e6
echo "t_end_us = $&t_end_us"
if finished eq 0
 quit
end

* decision k: ck rise k+1 -> s or r rises; a cycle in which neither rises before ck falls is undecided
let sr = v(xdut.s) + v(xdut.r)
let srlow = (sr - abs(v(xdut.s) - v(xdut.r)))/2
let both = 0
let tdec = 0*vector(10)
let got = 0*vector(10)
let done = 0*vector(10)
let k = 0
while k < 10
 let tr = k*m_T + 0.5*m_T - 5n
 let tf = (k + 1)*m_T - 5n
 meas tran srmax max sr from=$&tr to=$&tf
 meas tran bothk max srlow from=$&tr to=$&tf
 if bothk gt both
  let both = bothk
 end
 if srmax gt vh
  let done[k] = 1
  meas tran dk trig v(ck) val=$&vh rise=1 td=$&tr targ sr val=$&vh rise=1 td=$&tr
  let tdec[k] = dk*1e9
  meas tran qk find v(q) at=$&tf
  let got[k] = qk gt vh
 end
 let k = k + 1
end
let undecided = 10 - mean(done)*10
echo "undecided = $&undecided"
echo "sr_both_v = $&both"
let names = 0
foreach m 1m 100u 10u 1u 100n
 let a = 2*names
 let b = a + 1
 if done[a] + done[b] eq 2
  let td = max(tdec[a], tdec[b])
  echo "t_dec_{$m}_ns = $&td"
 else
  echo "t_dec_{$m}_ns: undecided"
 end
 let names = names + 1
end
* errors at 1 mV and 100 uV: +d must give q = 1, -d q = 0; an undecided cycle counts as an error
let errors_1m = (1 - got[0]) + got[1] + 2 - done[0] - done[1]
let errors_100u = (1 - got[2]) + got[3] + 2 - done[2] - done[3]
echo "errors_1m = $&errors_1m"
echo "errors_100u = $&errors_100u"
.endc
.end
