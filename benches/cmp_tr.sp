cmp transient (scratch bench): +-1 mV decisions, decision time, static current, hold, kickback
* ck from a kit buffer (sg13g2_buf_1) fed by a 1 ns edge; period 1 us (0.5 us evaluate, 0.5 us precharge).
* inp about vcm in cycles 0-5: -1, +1, +1, -1, -1, +1 mV (changed while ck is low): toggles and repeats, so a
* decision that follows the last one instead of the input shows as an error. Both inputs through 1 kOhm, inp also
* loaded by 0.2 pF (an OTA output with its feedback capacitors).
* Figures: t_in_ns (worst ck 50% -> |outp - outn| first above a tenth of vdd, after which regeneration outruns a
* mV input change), t_dec_ns (worst ck 50% -> latch decision 50% at the SR latch input), t_q_ns (worst ck -> q/qb
* toggle), errors (cycles whose q differs from sign(inp - inm)), hold_ok (q kept through each precharge),
* i_cklow_na / i_ckhigh_na (comparator supply, ck low / ck high after the decision), kick_inm_mv.
.param tc=1u
Vddc vddc 0 {vdd}
Vddb vddb 0 {vdd}
Vck ck0 0 pulse(0 {vdd} 0.5u 1n 1n 0.499u 1u)
Xbuf ck ck0 vddb 0 sg13g2_buf_1
Vcm vcm0 0 0.5
Rcm vcm0 inm 1k
Vin inp0 0 pwl(0 0.499 1.1u 0.499 1.101u 0.501 3.1u 0.501 3.101u 0.499 5.1u 0.499 5.101u 0.501)
Rin inp0 inp 1k
Cin inp 0 0.2p
XDUT vddc 0 inp inm ck q qb cmp
Cq q 0 5f
Cqb qb 0 5f
.control
save v(ck) v(q) v(qb) v(inp) v(inm) v(xdut.s) v(xdut.r) v(xdut.outp) v(xdut.outn) i(vddc) v(vddc)
tran 0.1n 6.6u
let vh = 0.5*v(vddc)[0]
let sr = v(xdut.s) + v(xdut.r)
let vsplit = 0.1*v(vddc)[0]
let split = abs(v(xdut.outp) - v(xdut.outn))
* decision: ck rise k+1 (cycle k) -> s or r rises
let tdec = 0
let tin = 0
let inmiss = 0
let errs = 0
let hold = 1
let k = 0
let expq = vector(6)
let expq[0] = 0
let expq[1] = 1
let expq[2] = 1
let expq[3] = 0
let expq[4] = 0
let expq[5] = 1
while k < 6
 let kk = k + 1
 let t0 = k*1u + 0.45u
 meas tran dk trig v(ck) val=$&vh rise=$&kk targ sr val=$&vh rise=1 td=$&t0
 if dk gt tdec
  let tdec = dk
 end
* input time: a failed meas keeps its old value, so each cycle starts from -1; a split after ck falls belongs to a
* later cycle
 let ik = -1
 meas tran ik trig v(ck) val=$&vh rise=$&kk targ split val=$&vsplit rise=1 td=$&t0
 if ik lt 0 or ik gt 0.45u
  let inmiss = inmiss + 1
 else
  if ik gt tin
   let tin = ik
  end
 end
 let tq = k*1u + 0.99u
 meas tran qk find v(q) at=$&tq
 let got = qk gt vh
 if got ne expq[k]
  let errs = errs + 1
 end
 let th = k*1u + 1.49u
 meas tran qh find v(q) at=$&th
 let goth = qh gt vh
 if k lt 5
  if goth ne got
   let hold = 0
  end
 end
 let k = k + 1
end
if inmiss eq 0
 let t_in_ns = tin*1e9
 echo "t_in_ns = $&t_in_ns"
else
 echo "t_in_ns: outputs did not split in $&inmiss cycles"
end
let t_dec_ns = tdec*1e9
echo "t_dec_ns = $&t_dec_ns"
echo "errors = $&errs"
echo "hold_ok = $&hold"
* q toggles: cycles 1 (rise), 3 (fall), 5 (rise)
meas tran q1 trig v(ck) val=$&vh rise=2 targ v(q) val=$&vh rise=1 td=1.45u
meas tran q3 trig v(ck) val=$&vh rise=4 targ v(q) val=$&vh fall=1 td=3.45u
meas tran q5 trig v(ck) val=$&vh rise=6 targ v(q) val=$&vh rise=1 td=5.45u
let tq = q1
if q3 gt tq
 let tq = q3
end
if q5 gt tq
 let tq = q5
end
let t_q_ns = tq*1e9
echo "t_q_ns = $&t_q_ns"
* static current of the comparator alone: ck low (precharged) and ck high after the decision
meas tran il avg i(vddc) from=5.2u to=5.45u
meas tran ih avg i(vddc) from=4.8u to=4.95u
let i_cklow_na = abs(il)*1e9
let i_ckhigh_na = abs(ih)*1e9
echo "i_cklow_na = $&i_cklow_na"
echo "i_ckhigh_na = $&i_ckhigh_na"
* kickback on the vcm-side input: peak during evaluation, and what is left 50 ns after ck rises
meas tran kmax max v(inm) from=3.45u to=4u
meas tran kmin min v(inm) from=3.45u to=4u
let kick_mv = 1000*max(abs(kmax-0.5), abs(kmin-0.5))
echo "kick_inm_mv = $&kick_mv"
meas tran k50 find v(inm) at=3.55u
let kick50_uv = 1e6*abs(k50-0.5)
echo "kick_inm_50ns_uv = $&kick50_uv"
.endc
.end
