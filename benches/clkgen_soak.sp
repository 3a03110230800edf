clkgen_soak: clock generator alone for 5 ms - does the transient reach its end
.param T = 15.625u
.param tclk0 = 10u
.param tend = 5m
* the step limit; --at tmax=100n changes it
.param tmax = 30n
* en rises 10 ns after a rising clk edge (at the source), the latest start; --at shift=3n moves it
.param shift = 0
.param en_shift = {shift}
.param t0 = {tclk0 + 2*T + 10n + en_shift}
.csparam m_T = {T} m_t0 = {t0} m_tend = {tend} m_tmax = {tmax} m_vdd = {vdd}
.option klu
Vdd vdd 0 {vdd}
Vio vio 0 {vdd}

* CLOCK
* 1 ns edges through 1 kOhm and 1 pF into a kit buffer, as the sequencer's benches drive their clock
Vclkp clkp 0 PULSE(0 {vdd} {tclk0} 1n 1n {T/2 - 1n} {T})
.include benches/clock_guard.inc
Rclk clkp clkr 1k
Cclk clkr 0 1p
Xbclk clk clkr vio 0 sg13g2_buf_4

* ENABLE
Vens ens 0 PWL(0 0 {t0} 0 {t0 + 1n} {vdd})
Xben en ens vio 0 sg13g2_buf_1

* COMPARATOR OUTPUT
* 50 ns after each falling clk edge, y takes the next bit of 1101 0010 0111 0001, repeated every 16 periods
Vys ys 0 PWL(
+ {0*T} {vdd} {0*T + 1n} {vdd}
+ {1*T} {vdd} {1*T + 1n} {vdd}
+ {2*T} {vdd} {2*T + 1n} 0
+ {3*T} 0 {3*T + 1n} {vdd}
+ {4*T} {vdd} {4*T + 1n} 0
+ {5*T} 0 {5*T + 1n} 0
+ {6*T} 0 {6*T + 1n} {vdd}
+ {7*T} {vdd} {7*T + 1n} 0
+ {8*T} 0 {8*T + 1n} 0
+ {9*T} 0 {9*T + 1n} {vdd}
+ {10*T} {vdd} {10*T + 1n} {vdd}
+ {11*T} {vdd} {11*T + 1n} {vdd}
+ {12*T} {vdd} {12*T + 1n} 0
+ {13*T} 0 {13*T + 1n} 0
+ {14*T} 0 {14*T + 1n} 0
+ {15*T} 0 {15*T + 1n} {vdd}
+ {16*T} {vdd}) r=0 td={tclk0 + T/2 + 50n}
Ry ys yr 1k
Cy yr 0 1p
Xby y yr vio 0 sg13g2_buf_1

XDUT vdd 0 clk en y p1 p1b p1e p1eb p2 p2b p2e p2eb pc dpb dn clkgen
* a handful of switch gates on each output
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
save v(p1) v(p2)
tran 10n $&m_tend 0 $&m_tmax
let tran_end = 0
if length(time) gt 1
  let nlast = length(time) - 1
  let tran_end = time[$&nlast]
end
let t_end_us = tran_end*1e6
let finished = tran_end gt ($&m_tend - 1n)
echo "sim_end_us = $&t_end_us"
echo "finished = $&finished"

* phases seen: rising edges of p1 and p2 after en, one of each a period (5 ms: 317 or 318 periods)
if length(time) gt 1
  let vh = $&m_vdd/2
  let w1 = v(p1) gt vh
  let w2 = v(p2) gt vh
  let nm1 = nlast - 1
  let d1 = w1[1,$&nlast] - w1[0,$&nm1]
  let d2 = w2[1,$&nlast] - w2[0,$&nm1]
  let n1 = floor(mean(d1 gt 0.5)*length(d1) + 0.5)
  let n2 = floor(mean(d2 gt 0.5)*length(d2) + 0.5)
  echo "p1_pulses = $&n1"
  echo "p2_pulses = $&n2"
end
.endc
.end
