cmp soak (scratch bench): clkgen clocks cmp for 5 ms on a slow triangle about vcm, so many decisions are near balance
* Figures: finished (1 when the transient reached 5 ms, else 0), sim_end_us (time reached), decisions (rises of the
* SR latch inputs s or r), cycles (rises of pc), gap_ns (p1 falling to p2 rising, the clock generator in the run).
* A run that stops prints finished = 0 with the time it reached, so a stop reads as a figure, not a lost run.
.option klu
.param T = 15.625u
.param tclk0 = 5u
.param t0 = {tclk0 + 10n}
.param tend = 5m
* step limit, and the triangle's phase at t = 0 (0 to 1: 0 starts at +0.5 mV, 0.5 at -0.5 mV)
.param tmax = 30n
.param phase = 0
.param ptri = 2m
.csparam m_vdd = {vdd} m_T = {T} m_tend = {tend} m_tmax = {tmax}

Vdd vdd 0 {vdd}
Vio vio 0 {vdd}

* CLOCK AND ENABLE
* ideal edges reach the kit buffers through 1 kOhm and 1 pF; clk through buf_4, as in mod
Vclkp clkr 0 PULSE(0 {vdd} {tclk0} 1n 1n {T/2 - 1n} {T})
.include benches/clock_guard.inc
Rclk clkr clkp 1k
Cclk clkp 0 1p
Xbclk clk clkp vio 0 sg13g2_buf_4
Vens ensr 0 PWL(0 0 {t0} 0 {t0 + 1n} {vdd})
Rens ensr ens 1k
Cens ens 0 1p
Xben en ens vio 0 sg13g2_buf_1

* INPUTS
* inp: triangle of +-0.5 mV about vcm with period ptri, from its phase at t = 0
Btri trir 0 V = 0.5 + 1m*(abs(2*((time/{ptri} + {phase}) - floor(time/{ptri} + {phase})) - 1) - 0.5)
Rin trir inp 1k
Cin inp 0 0.5p
Vcm vcmr 0 0.5
Rcm vcmr inm 1k

* CLOCK GENERATOR AND COMPARATOR
Xclk vdd 0 clk en q p1 p1b p1e p1eb p2 p2b p2e p2eb pc dpb dn clkgen
Xcmp vdd 0 inp inm pc q qb cmp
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
save v(clk) v(pc) v(p1) v(p1e) v(p2) v(q) v(qb) v(inp) v(inm)
save v(xcmp.outn) v(xcmp.outp) v(xcmp.di1) v(xcmp.di2) v(xcmp.tail) v(xcmp.s) v(xcmp.r)
tran 10n $&m_tend 0 $&m_tmax
let vh = 0.5*m_vdd
let tlast = time[length(time) - 1]
let t_end_us = tlast*1e6
let finished = 0
if tlast ge m_tend*(1 - 1e-9)
 let finished = 1
end
echo "finished = $&finished"
echo "sim_end_us = $&t_end_us"

* rises of s or r, and of pc, counted on the stored points
let n = length(time)
let sr = v(xcmp.s) + v(xcmp.r)
let hi = sr gt vh
let up = hi[1,n-1] - hi[0,n-2]
let decisions = floor(mean(up gt 0.5)*(n - 1) + 0.5)
let pchi = v(pc) gt vh
let pcup = pchi[1,n-1] - pchi[0,n-2]
let cycles = floor(mean(pcup gt 0.5)*(n - 1) + 0.5)
echo "decisions = $&decisions"
echo "cycles = $&cycles"

* non-overlap gap of the clock generator in this run, after the first two periods
let tg = 5*m_T
if tlast gt tg + 20u
 meas tran gap trig v(p1) val=$&vh fall=1 td=$&tg targ v(p2) val=$&vh rise=1 td=$&tg
 let gap_ns = gap*1e9
 echo "gap_ns = $&gap_ns"
end
.endc
.end
