clkgen_tr: clock generator transient - gaps, early-phase leads, pc timing, start and stop with en, supply current, time points a period
.param T = 15.625u
.param tclk0 = 10u
* en rises 10 ns after a rising clk edge (the gate latch closed for the whole high half: the latest start)
.param t0 = {tclk0 + 2*T + 10n}
* en falls 1 us into a low half (p2 running), rises 1 us into a later low half, falls 1 us into a high half
.param toff1 = {tclk0 + 10*T + T/2 + 1u}
.param ton2 = {tclk0 + 13*T + T/2 + 1u}
.param toff2 = {tclk0 + 17*T + 1u}
.param tend = {tclk0 + 20*T}
* steady-state window: from 1 us after the rising edge at tclk0 + 6T
.param tw = {tclk0 + 6*T + 1u}
.csparam m_T = {T} m_t0 = {t0} m_toff1 = {toff1} m_ton2 = {ton2} m_toff2 = {toff2} m_tw = {tw} m_vdd = {vdd}
.csparam m_tend = {tend} m_tclk0 = {tclk0}
* KLU, as the whole-circuit bench uses: with the default solver the operating point at ss_cold failed
.option klu
Vdd vdd 0 {vdd}
Vio vio 0 {vdd}
* clk, en and y through kit buffers on their own supply; y changes 50 ns after clk falls, as the comparator's would
Vclkp clkp 0 PULSE(0 {vdd} {tclk0} 1n 1n {T/2 - 1n} {T})
.include benches/clock_guard.inc
Xbclk clk clkp vio 0 sg13g2_buf_1
Vens ens 0 PWL(0 0 {t0} 0 {t0 + 1n} {vdd} {toff1} {vdd} {toff1 + 1n} 0 {ton2} 0 {ton2 + 1n} {vdd} {toff2} {vdd} {toff2 + 1n} 0)
Xben en ens vio 0 sg13g2_buf_1
Vys ys 0 PULSE(0 {vdd} {tclk0 + T/2 + 50n} 1n 1n {T - 1n} {2*T})
Xby y ys vio 0 sg13g2_buf_1
XDUT vdd 0 clk en y p1 p1b p1e p1eb p2 p2b p2e p2eb pc dpb dn clkgen
* a handful of switch gates on each output, besides the cell's wire loads
Cl1 p1 0 30f
Cl2 p1b 0 30f
Cl3 p1e 0 30f
Cl4 p1eb 0 30f
Cl5 p2 0 30f
Cl6 p2b 0 30f
Cl7 p2e 0 30f
Cl8 p2eb 0 30f
Cl9 pc 0 30f
Cl10 dpb 0 30f
Cl11 dn 0 30f
.control
* every node that drives a gate, for the edge rates; slowest_edge_node_index counts from 1 along this list
set edge_nodes = ( xdut.clkb xdut.abar xdut.a xdut.bbar xdut.b xdut.g1b xdut.g2b xdut.n1 xdut.n2 )
set edge_nodes = ( $edge_nodes xdut.q1 xdut.q2 xdut.pcn xdut.pcb xdut.p1d )
set edge_nodes = ( $edge_nodes p1eb p1e p2eb p2e p1 p1b p2 p2b pc dpb dn )
set edge_nodes = ( $edge_nodes xdut.l1_1 xdut.d1 xdut.l2_1 xdut.d2 xdut.enb )
set edge_nodes = ( $edge_nodes xdut.g1_1 xdut.g1_2 xdut.g1_3 xdut.g1_4 xdut.g1_5 xdut.g1_6 xdut.g1_b xdut.fb1 xdut.g2_1 xdut.fb2 )
save i(Vdd) v(clk) v(en) v(y) $edge_nodes
tran 1n $&m_tend 0 20n
* figures only from a run that reached its end
let tran_end = 0
if length(time) gt 1
  let nlast = length(time) - 1
  let tran_end = time[$&nlast]
end
let tran_end_us = tran_end*1e6
echo "run_end_us = $&tran_end_us"
if tran_end gt ($&m_tend - 1n)
let vh = $&m_vdd/2
let tw = $&m_tw
* time points a period (the figure of merit for the whole circuit's run time): accepted points in four whole
* periods of steady running, from 1 us before the rising edge at tclk0 + 5T; and those 0-10 ns and 10-100 ns
* after either clock edge (the clkgen's own sequence), by the time since the last edge at the source. The 20 ns
* step limit alone sets about 780 a period in the quiet halves; compare designs on the same bench and corner.
let tp0 = $&m_tclk0 + 5*$&m_T - 1u
let tp1 = tp0 + 4*$&m_T
let pwin = (time ge tp0) * (time lt tp1)
let tph = (time - $&m_tclk0) - ($&m_T/2)*floor((time - $&m_tclk0)/($&m_T/2))
let pe1 = pwin * (tph lt 10n)
let pe2 = pwin * (tph ge 10n) * (tph lt 100n)
let npts_period = mean(pwin)*length(pwin)/4
let npts_edges_0_10ns_period = mean(pe1)*length(pe1)/4
let npts_edges_10_100ns_period = mean(pe2)*length(pe2)/4
echo "timepoints_per_period = $&npts_period"
echo "timepoints_0_10ns_after_edges_per_period = $&npts_edges_0_10ns_period"
echo "timepoints_10_100ns_after_edges_per_period = $&npts_edges_10_100ns_period"
* steady state, one period from tw (p1 high at tw): p1e, p1 fall, pc rises; p2e, p2 rise; then p2e, pc, p2 fall; p1e, p1
* rise. The first p2 rise after tw (a_p2_r) places the DAC select checks below; the intervals are TRIG/TARG.
meas tran a_p2_r when v(p2)=vh rise=1 from=$&tw
* the intervals by TRIG/TARG, at full precision (WHEN results keep seven digits, 0.1 ns here)
meas tran d_gap12 trig v(p1) val=vh fall=1 from=$&tw targ v(p2e) val=vh rise=1 from=$&tw
meas tran d_gap12b trig v(p1b) val=vh rise=1 from=$&tw targ v(p2b) val=vh fall=1 from=$&tw
meas tran d_gap21 trig v(p2) val=vh fall=1 from=$&tw targ v(p1e) val=vh rise=1 from=$&tw
meas tran d_gap21b trig v(p2b) val=vh rise=1 from=$&tw targ v(p1b) val=vh fall=1 from=$&tw
meas tran d_lead1 trig v(p1e) val=vh fall=1 from=$&tw targ v(p1) val=vh fall=1 from=$&tw
meas tran d_lead2 trig v(p2e) val=vh fall=1 from=$&tw targ v(p2) val=vh fall=1 from=$&tw
meas tran d_rise1 trig v(p1e) val=vh rise=1 from=$&tw targ v(p1) val=vh rise=1 from=$&tw
meas tran d_rise2 trig v(p2e) val=vh rise=1 from=$&tw targ v(p2) val=vh rise=1 from=$&tw
meas tran d_pca trig v(p1) val=vh fall=1 from=$&tw targ v(pc) val=vh rise=1 from=$&tw
meas tran d_pcb trig v(pc) val=vh rise=1 from=$&tw targ v(p2e) val=vh rise=1 from=$&tw
meas tran d_pcf trig v(pc) val=vh fall=1 from=$&tw targ v(p1e) val=vh rise=1 from=$&tw
let gap12 = d_gap12*1e9
let gap12b = d_gap12b*1e9
let gap21 = d_gap21*1e9
let gap21b = d_gap21b*1e9
let lead1 = d_lead1*1e9
let lead2 = d_lead2*1e9
let rise1 = d_rise1*1e9
let rise2 = d_rise2*1e9
let pc_after_p1f = d_pca*1e9
let pc_before_p2e = d_pcb*1e9
let pc_fall_before_p1 = d_pcf*1e9
echo "gap_p1_p2_ns = $&gap12"
echo "gap_p1b_p2b_ns = $&gap12b"
echo "gap_p2_p1_ns = $&gap21"
echo "gap_p2b_p1b_ns = $&gap21b"
echo "lead_p1e_ns = $&lead1"
echo "lead_p2e_ns = $&lead2"
echo "rise_p1_after_p1e_ns = $&rise1"
echo "rise_p2_after_p2e_ns = $&rise2"
echo "pc_rise_after_p1_fall_ns = $&pc_after_p1f"
echo "pc_rise_before_p2e_rise_ns = $&pc_before_p2e"
echo "pc_fall_before_p1e_rise_ns = $&pc_fall_before_p1"
* edge rates: 0.6 vdd over the 20-80 % time of every edge of every listed node, from 1 us before the clock starts
* to the end (en off and on twice).
* The k-th edge runs from the k-th crossing of 20 % to the k-th of 80 % (TRIG/TARG, full precision). On a node that
* crosses one level more often (a runt or a dent, counted in runt_nodes) an edge ends at a crossing of the far level
* and starts at the last crossing of the near level before it, read by WHEN (stored to seven digits, 0.1 ns here,
* so `to` is 1 ns late); a far crossing with no near one since the previous edge is a dent, not an edge. A failed
* TRIG/TARG leaves a span of 1 s, which shows as the slowest edge.
let lo = 0.2*$&m_vdd
let hi = 0.8*$&m_vdd
let tsl = $&m_tclk0 - 1u
let tel = $&m_tend
let npt = length(time)
let nm1 = npt - 1
let nm2 = npt - 2
let tmask = (time[1,$&nm1] gt tsl) * (time[1,$&nm1] lt tel)
let smin = 1e3
let sidx = 0
let stime = 0
let nedge = 0
let nrunt = 0
let idx = 0
foreach nd $edge_nodes
  let idx = idx + 1
  let wl = v($nd) gt lo
  let wh = v($nd) gt hi
  let dl = (wl[1,$&nm1] - wl[0,$&nm2]) * tmask
  let dh = (wh[1,$&nm1] - wh[0,$&nm2]) * tmask
  * counts rounded: mean times length came out as 2 - 2e-16, and the loop below then skipped an edge
  let nrl = floor(mean(dl gt 0.5)*length(dl) + 0.5)
  let nrh = floor(mean(dh gt 0.5)*length(dh) + 0.5)
  let nfl = floor(mean(dl lt -0.5)*length(dl) + 0.5)
  let nfh = floor(mean(dh lt -0.5)*length(dh) + 0.5)
  let dent = (nrl ne nrh) or (nfl ne nfh)
  let nrunt = nrunt + dent
  let k = 1
  let tprev = tsl
  while k le nrh
    let span = 1
    if dent
      let te = 1
      let ts = 0
      meas tran te when v($nd)=$&hi rise=$&k from=$&tsl to=$&tel
      let tto = te + 1n
      meas tran ts when v($nd)=$&lo rise=last from=$&tsl to=$&tto
      let span = te - ts
      if ts lt tprev
        let span = 0
      end
      let tprev = te
    else
      meas tran span trig v($nd) val=$&lo rise=$&k from=$&tsl to=$&tel targ v($nd) val=$&hi rise=$&k from=$&tsl to=$&tel
    end
    let nedge = nedge + (span gt 0)
    let sl = 0.6*$&m_vdd/(span + 1e-15)/1e9
    if (sl lt smin) and (span gt 0)
      meas tran ts when v($nd)=$&lo rise=$&k from=$&tsl to=$&tel
      let smin = sl
      let sidx = idx
      let stime = ts
    end
    let k = k + 1
  end
  let k = 1
  let tprev = tsl
  while k le nfl
    let span = 1
    if dent
      let te = 1
      let ts = 0
      meas tran te when v($nd)=$&lo fall=$&k from=$&tsl to=$&tel
      let tto = te + 1n
      meas tran ts when v($nd)=$&hi fall=last from=$&tsl to=$&tto
      let span = te - ts
      if ts lt tprev
        let span = 0
      end
      let tprev = te
    else
      meas tran span trig v($nd) val=$&hi fall=$&k from=$&tsl to=$&tel targ v($nd) val=$&lo fall=$&k from=$&tsl to=$&tel
    end
    let nedge = nedge + (span gt 0)
    let sl = 0.6*$&m_vdd/(span + 1e-15)/1e9
    if (sl lt smin) and (span gt 0)
      meas tran ts when v($nd)=$&hi fall=$&k from=$&tsl to=$&tel
      let smin = sl
      let sidx = idx
      let stime = ts
    end
    let k = k + 1
  end
end
let stime_us = stime*1e6
echo "slowest_edge_v_per_ns = $&smin"
echo "slowest_edge_node_index = $&sidx"
echo "slowest_edge_at_us = $&stime_us"
echo "edges_measured = $&nedge"
echo "runt_nodes = $&nrunt"
* DAC selects in two successive p2 (y differs): dpb = NOT(y AND p2), dn = (NOT y) AND p2
let tq1 = a_p2_r + 3u
let tq2 = tq1 + $&m_T
meas tran y_q1 find v(y) at=$&tq1
meas tran dpb_q1 find v(dpb) at=$&tq1
meas tran dn_q1 find v(dn) at=$&tq1
meas tran y_q2 find v(y) at=$&tq2
meas tran dpb_q2 find v(dpb) at=$&tq2
meas tran dn_q2 find v(dn) at=$&tq2
* each wrong select counts 1: in p2, dpb = NOT y and dn = NOT y
let yq1 = y_q1 gt vh
let yq2 = y_q2 gt vh
let dac_bad = ((dpb_q1 gt vh) eq yq1) + ((dn_q1 gt vh) eq yq1) + ((dpb_q2 gt vh) eq yq2) + ((dn_q2 gt vh) eq yq2) + (yq1 eq yq2)
echo "dac_select_errors = $&dac_bad"
* start: first p1 rise after en rises (en rose 10 ns after a rising clk edge)
let t0 = $&m_t0
meas tran s_p1 when v(p1)=vh rise=1 from=$&t0
meas tran s_p2 when v(p2)=vh rise=1 from=$&t0
meas tran s_pc when v(pc)=vh rise=1 from=$&t0
let start_p1 = (s_p1 - t0)*1e6
let start_p2 = (s_p2 - t0)*1e6
let start_pc = (s_pc - t0)*1e6
echo "start_p1_after_en_us = $&start_p1"
echo "start_p2_after_en_us = $&start_p2"
echo "start_pc_after_en_us = $&start_pc"
* second start, en rising 1 us into a low half: the first p1 follows at the next rising edge
let t2 = $&m_ton2
meas tran s2_p1 when v(p1)=vh rise=1 from=$&t2
meas tran s2_p2 when v(p2)=vh rise=1 from=$&t2
let start2_p1 = (s2_p1 - t2)*1e6
let start2_p2 = (s2_p2 - t2)*1e6
echo "start2_p1_after_en_us = $&start2_p1"
echo "start2_p2_after_en_us = $&start2_p2"
* stops: the last phases after en falls, and their widths (a cut phase shows as a short width)
let tf1 = $&m_toff1
meas tran x1_p2_f when v(p2)=vh fall=1 from=$&tf1
let tf1c = tf1 + 1u
meas tran x1_p1_max max v(p1) from=$&tf1c to=$&m_ton2
meas tran x1_p2_max max v(p2) from=$&tf1c to=$&m_ton2
echo "stop1_p1_max_after_v = $&x1_p1_max"
echo "stop1_p2_max_after_v = $&x1_p2_max"
let tf1b = tf1 - 5u
meas tran x1_p2_r when v(p2)=vh rise=1 from=$&tf1b
let stop1_p2_width = (x1_p2_f - x1_p2_r)*1e6
let stop1_p2_end = (x1_p2_f - tf1)*1e9
echo "stop1_last_p2_width_us = $&stop1_p2_width"
echo "stop1_p2_end_after_en_ns = $&stop1_p2_end"
let tf2 = $&m_toff2
let tf2b = tf2 - 5u
meas tran x2_p1_r when v(p1)=vh rise=1 from=$&tf2b
meas tran x2_p1_f when v(p1)=vh fall=1 from=$&tf2
let stop2_p1_width = (x2_p1_f - x2_p1_r)*1e6
echo "stop2_last_p1_width_us = $&stop2_p1_width"
* levels with en low at the end (clock still running): phases low, b outputs high, pc low, dpb high, dn low
let te = $&m_tend - 100n
let tf2 = $&m_toff2 + 1u
meas tran e_p1 max v(p1) from=$&tf2 to=$&m_tend
meas tran e_p2 max v(p2) from=$&tf2 to=$&m_tend
meas tran e_pc max v(pc) from=$&tf2 to=$&m_tend
meas tran e_dn max v(dn) from=$&tf2 to=$&m_tend
meas tran e_p1e max v(p1e) from=$&tf2 to=$&m_tend
meas tran e_p2e max v(p2e) from=$&tf2 to=$&m_tend
meas tran e_p1b find v(p1b) at=$&te
meas tran e_p2eb find v(p2eb) at=$&te
meas tran e_dpb find v(dpb) at=$&te
echo "off_p1_max_v = $&e_p1"
echo "off_p2_max_v = $&e_p2"
echo "off_p1e_max_v = $&e_p1e"
echo "off_p2e_max_v = $&e_p2e"
echo "off_pc_max_v = $&e_pc"
echo "off_dn_max_v = $&e_dn"
echo "off_p1b_v = $&e_p1b"
echo "off_p2eb_v = $&e_p2eb"
echo "off_dpb_v = $&e_dpb"
* supply current: 4 periods of steady running; with en low and the clock running
let ta0 = $&m_tclk0 + 5*$&m_T
let ta1 = ta0 + 4*$&m_T
meas tran iact avg i(Vdd) from=$&ta0 to=$&ta1
let i_active_ua = abs(iact)*1e6
echo "i_active_ua = $&i_active_ua"
let tb0 = $&m_tclk0 + 18*$&m_T
meas tran ioffclk avg i(Vdd) from=$&tb0 to=$&m_tend
let i_off_clk_na = abs(ioffclk)*1e9
echo "i_off_clock_running_na = $&i_off_clk_na"
end
* power-down with the clock held low and en low: a second transient, clock and y sources at 0
alter @Vclkp[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter @Vys[pulse] = [ 0 0 0 1n 1n 1u 2u ]
tran 1n 20u 0 100n
let tran_end = 0
if length(time) gt 1
  let nlast = length(time) - 1
  let tran_end = time[$&nlast]
end
let tran_end_us = tran_end*1e6
echo "pd_run_end_us = $&tran_end_us"
if tran_end gt 19.999u
meas tran ipd avg i(Vdd) from=10u to=20u
let i_pd_na = abs(ipd)*1e9
echo "i_pd_na = $&i_pd_na"
meas tran pd_p2 find v(p2) at=19u
meas tran pd_pc find v(pc) at=19u
echo "pd_p2_v = $&pd_p2"
echo "pd_pc_v = $&pd_pc"
end
.endc
.end
