model_cmp: comparator threshold after a 0 and after a 1, each by a successive-approximation search
* Cycles alternate: a forcing cycle (inp - vcm = -1.5 mV in the first search, +1.5 mV in the second) sets the last
* decision, and a test cycle decides at inp - vcm = acc. After each test, acc moves towards the threshold by a step
* that halves every test (0.5 mV first). Printed a test: inp - vcm at the clock's rising edge and q after it.
* Bench as cmp_tr: ck from a kit buffer fed by a 1 ns edge, both inputs through 1 kOhm, inp also loaded by 0.2 pF.
* reltol 1e-5 here: at the sign-off's 1e-4, decisions on a 10 uV ramp dithered over 200 uV about the threshold.
.option reltol=1e-5
.param tc=0.5u tests=12 first_step=0.5m window=100n edge=1n
.csparam tc={tc}
.csparam tests={tests}
.csparam vdd={vdd}

* SUPPLY AND CLOCK
Vddc vddc 0 {vdd}
Vddb vddb 0 {vdd}
Vck ck0 0 PULSE(0 {vdd} {tc/2} {edge} {edge} {tc/2 - edge} {tc})
Xbuf ck ck0 vddb 0 sg13g2_buf_1

* SEARCH
* force: the forcing cycles' input; select is 1 in forcing cycles and changes in the precharge half
Vforce force 0 dc -1.5m
Vselect select 0 PULSE(1 0 {tc} {edge} {edge} {tc - edge} {2*tc})
* update window in the precharge half of each forcing cycle, while q still holds the last test's decision: acc
* moves by the step, and the step halves (exponential decay over the window's area)
Vwindow win 0 PULSE(0 1 {2*tc + 50n} {edge} {edge} {window} {2*tc})
.param area={window + edge}
Bstep 0 step I = -1p*v(step)*ln(2)/{area}*v(win)
Cstep step 0 1p
Rstep step step0 1e15
Vstep0 step0 0 {first_step}
Bacc 0 acc I = 1p*(v(q) > {vdd/2} ? -1 : 1)*2*v(step)*ln(2)/{area}*v(win)
Cacc acc 0 1p
Racc acc 0 1e15

* INPUTS
Vcm vcm0 0 0.5
Rcm vcm0 inm 1k
Bin inp0 0 V = v(vcm0) + v(force)*v(select) + v(acc)*(1 - v(select))
Rin inp0 inp 1k
Cin inp 0 0.2p

* DEVICE UNDER TEST
XDUT vddc 0 inp inm ck q qb cmp
Cq q 0 5f
Cqb qb 0 5f

.control
save v(q) v(acc)
let tstop = 2*tests*tc
set numdgt=12
set width=200
set height=100000
* SEARCH AFTER A 0
tran 1n $&tstop 0 20n
set tran_plot = $curplot
let dv_n = vector(tests)
let q_n = vector(tests)
let j = 0
while j < tests
  let t_edge = (2*j + 1.5)*tc
  let t_q = (2*j + 2)*tc - 10n
  meas tran dv_j find v(acc) at=$&t_edge
  meas tran q_j find v(q) at=$&t_q
  let dv_n[j] = dv_j
  let q_n[j] = q_j gt vdd/2
  let j = j + 1
end
setplot new
let dv = {$tran_plot}.dv_n
let q = {$tran_plot}.q_n
echo "model_cmp table after 0"
print dv q

* SEARCH AFTER A 1
alter Vforce dc = 1.5m
tran 1n $&tstop 0 20n
set tran_plot = $curplot
let dv_n = vector(tests)
let q_n = vector(tests)
let j = 0
while j < tests
  let t_edge = (2*j + 1.5)*tc
  let t_q = (2*j + 2)*tc - 10n
  meas tran dv_j find v(acc) at=$&t_edge
  meas tran q_j find v(q) at=$&t_q
  let dv_n[j] = dv_j
  let q_n[j] = q_j gt vdd/2
  let j = j + 1
end
setplot new
let dv = {$tran_plot}.dv_n
let q = {$tran_plot}.q_n
echo "model_cmp table after 1"
print dv q
echo "model_cmp done"
.endc
.end
