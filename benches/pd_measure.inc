.control
* idd iib ib1 ib2 vcmp vx1 vx2 vp1 vp2 vrst and the m_ values come from the deck that includes this file. A window
* the transient did not reach, or an edge not found, leaves the figures that need it unprinted.
let vh = m_vdd / 2
let tlast = time[length(time) - 1]
let sim_end_us = tlast * 1e6
echo "sim_end_us = $&sim_end_us"
let per = m_T
let tzero = m_t0
let tdone = m_toff

* POWER-DOWN, WINDOW 1
* after the supply ramp: en low, clock held, reference off
if tlast gt 40u - 1n
  meas tran ipd1 avg idd from=20u to=40u
  meas tran iib1 avg iib from=20u to=40u
  let i_pd1 = 1e9 * abs(ipd1)
  let i_ib1 = 1e9 * abs(iib1)
  echo "i_pd1_na = $&i_pd1"
  echo "i_ibias_pin_pd1_na = $&i_ib1"
end

* POWER-DOWN, WINDOW 2
* 20 to 40 us after the clock stopped; en fell while it still ran
let tq0 = m_tstop + 20u
let tq1 = m_tstop + 40u
if tlast gt tq1 - 1n
  meas tran ipd2 avg idd from=$&tq0 to=$&tq1
  meas tran iib2 avg iib from=$&tq0 to=$&tq1
  let i_pd2 = 1e9 * abs(ipd2)
  let i_ib2 = 1e9 * abs(iib2)
  let i_pd = i_pd1
  if i_pd2 gt i_pd1
    let i_pd = i_pd2
  end
  echo "i_pd2_na = $&i_pd2"
  echo "i_ibias_pin_pd2_na = $&i_ib2"
  echo "i_pd_na = $&i_pd"
end

* BIAS SETTLING
* the clock period that ends 30 us after enable, against the last period before en falls
let tck = tzero + 30u
let tck0 = tck - per
let tf0 = tdone - per
if tlast gt tdone - 1n
  meas tran ia1 avg ib1 from=$&tck0 to=$&tck
  meas tran ia2 avg ib2 from=$&tck0 to=$&tck
  meas tran if1 avg ib1 from=$&tf0 to=$&tdone
  meas tran if2 avg ib2 from=$&tf0 to=$&tdone
  let e1 = 100 * abs(ia1 - if1) / abs(if1)
  let e2 = 100 * abs(ia2 - if2) / abs(if2)
  let ibias_err = e1
  if e2 gt e1
    let ibias_err = e2
  end
  let ib1_na = 1e9 * abs(if1)
  let ib2_na = 1e9 * abs(if2)
  echo "ib1_final_na = $&ib1_na"
  echo "ib2_final_na = $&ib2_na"
  echo "ibias_err_pct = $&ibias_err"
end

* INTEGRATORS AT THE DEADLINE
* x1 and x2 2 ns before the last p1 end and the last p2 end before t0 + 30 us, against vcm then. vp1 and vp2 are
* the early phases (p1e, p2e), whose fall is where the next stage samples: with int1 extracted, p1e's edge kicks x1
* by about 8 mV through Ci1's bottom plate over the phase lines, 2.6 ns before p1 falls at tt, and a read 2 ns before
* p1 fell inside that kick. With en late in a clock period the phases may have run one p1 alone by then: a phase
* that has not ended is not read (its search finds nothing), and with neither there is no figure.
let tp1 = -1
let tp2 = -1
let nread = 0
let vint_err = 0
if tlast gt tck
  meas tran tp1 when vp1=$&vh fall=last from=$&tzero to=$&tck
  meas tran tp2 when vp2=$&vh fall=last from=$&tzero to=$&tck
end
if tp1 gt 0
  let ta = tp1 - 2n
  meas tran x1a find vx1 at=$&ta
  meas tran x2a find vx2 at=$&ta
  meas tran cma find vcmp at=$&ta
  let vint_err = 1000 * abs(x1a - cma)
  let d = 1000 * abs(x2a - cma)
  if d gt vint_err
    let vint_err = d
  end
  let nread = nread + 1
end
if tp2 gt 0
  let tb = tp2 - 2n
  meas tran x1b find vx1 at=$&tb
  meas tran x2b find vx2 at=$&tb
  meas tran cmb find vcmp at=$&tb
  let d = 1000 * abs(x1b - cmb)
  if d gt vint_err
    let vint_err = d
  end
  let d = 1000 * abs(x2b - cmb)
  if d gt vint_err
    let vint_err = d
  end
  let nread = nread + 1
end
if nread gt 0
  echo "vint_err_phase_ends = $&nread"
  echo "vint_err_mv = $&vint_err"
end

* RESET RELEASE
let trst = -1
meas tran trst when vrst=$&vh fall=1 from=$&tzero
if trst gt 0
  let rst_after_us = (trst - tzero) * 1e6
  echo "rst_after_us = $&rst_after_us"
end

* ACTIVE CURRENT
* the 8 periods after reset release. A release so late that the window reaches half a period past en falling would
* average power-down current in, and gives no figure.
let tact = trst + 8 * per
if trst gt 0 and tact lt tdone + per / 2 and tlast gt tact - 1n
  meas tran iact avg idd from=$&trst to=$&tact
  let i_act = 1e6 * abs(iact)
  echo "i_active_ua = $&i_act"
end
.endc
