pd: power and start-up of the whole Ashmod macro on transistors
.include ip/ashmod.spice
* KLU: with the default sparse solver the whole circuit stopped at phase edges (timestep too small)
.option klu

* TIMING
.param T = 15.625u
* first clock edge; the clock is held low before it (power-down window 1)
.param tclk0 = 50u
* en rises 10 ns after a rising clk edge, where the phase gate latch stays closed for the whole high half (the latest
* start of the phases); shift moves it by a few ns for the soak. signoff's --at sets a parameter only where it
* stands alone in braces, hence en_shift.
.param shift = 0
.param en_shift = {shift}
.param t0 = {tclk0 + 2*T + 10n + en_shift}
* en falls after period 24 (reset release on edge 16, then 8 periods of active current)
.param toff = {t0 + 24*T}
* clock held low from inside a low half, about two periods after en falls
.param tstop = {tclk0 + 28*T + 0.75*T}
.param tend = {tstop + 40u}
* largest time step
.param tmax = 30n
.csparam m_vdd = {vdd} m_T = {T} m_t0 = {t0} m_toff = {toff} m_tstop = {tstop} m_tend = {tend}
.csparam m_tmax = {tmax}

* SUPPLIES
* the macro's vdd (measured) and the bench's own supply for its buffers and the reference
Vdd vdd 0 PWL(0 0 10u {vdd})
Vio vio 0 PWL(0 0 10u {vdd})

* LEVELS
* The levels ramp with vdd and reach the pins through 1 kOhm, with 1 pF of pad and wire at each pin. Held from
* t = 0, vrefp drove 54 uA through the DAC switch's drain junction into the unpowered vdd.
Vvin vins 0 PWL(0 0 10u 0.6)
Rvin vins vin 1k
Cvin vin 0 1p
Vcm vcms 0 PWL(0 0 10u 0.5)
Rcm vcms vcm 1k
Ccm vcm 0 1p
Vrp vrps 0 PWL(0 0 10u 0.9)
Rrp vrps vrefp 1k
Crp vrefp 0 1p
Vrn vrns 0 PWL(0 0 10u 0.1)
Rrn vrns vrefn 1k
Crn vrefn 0 1p

* CLOCK
* The kit AND gate stops the clock without a glitch (run falls inside a low half), and buf_4 drives the pin (with
* buf_1 the sequencer's clock edges stopped ngspice). Every ideal edge reaches a gate through 1 kOhm and 1 pF.
Vclkp clkr 0 PULSE(0 {vdd} {tclk0} 1n 1n {T/2 - 1n} {T})
.include benches/clock_guard.inc
* phase-window guard: with it, the copy with en moved 3 ns at ss_cold ran whole; without, it stopped at 401.571 us,
* 8.8 ns after a falling clock edge, with 0.6 ns steps while g1_1 ramped through p1d's inverter (Design failures,
* clkgen)
.include benches/step_guard.inc
Rclk clkr clkp 1k
Cclk clkp 0 1p
Vrun runr 0 PWL(0 {vdd} {tstop} {vdd} {tstop + 1n} 0)
Rrun runr run 1k
Crun run 0 1p
Xgclk clks clkp run vio 0 sg13g2_and2_1
Xbclk clk clks vio 0 sg13g2_buf_4

* ENABLE AND REFERENCE
Vens ensr 0 PWL(0 0 {t0} 0 {t0 + 1n} {vdd} {toff} {vdd} {toff + 1n} 0)
Rens ensr ens 1k
Cens ens 0 1p
Xben en ens vio 0 sg13g2_buf_1
* 1 uA switched with en and clamped to the bench supply (compliance); it draws from vio, so i(Vdd) holds none of
* it. Vib reads the pin current.
Iref vio irefn PWL(0 0 {t0} 0 {t0 + 1n} 1u {toff} 1u {toff + 1n} 0)
Dcl irefn vio dclamp
Cref irefn 0 1p
.model dclamp D(is=1e-15)
Vib irefn ibias 0

Xdut vdd 0 vin vcm vrefp vrefn ibias clk en bs valid ashmod
* next stage of the outputs
Xlbs bsl bs vio 0 sg13g2_buf_1
Xlva val valid vio 0 sg13g2_buf_1

.control
save i(Vdd) i(Vib) v(vcm) v(xdut.xcore.x1) v(xdut.xcore.x2) v(xdut.xcore.p1e) v(xdut.xcore.p2e) v(xdut.rst)
save @n.xdut.xcore.xbias.xmo1.nsg13_lv_nmos[ids] @n.xdut.xcore.xbias.xmo2.nsg13_lv_nmos[ids]
* $& hands the stop time on with six digits, so the run goes 1 us past the last window
let tsim = m_tend + 1u
tran 10n $&tsim 0 $&m_tmax

* vectors for the measurement
let idd = i(Vdd)
let iib = i(Vib)
let ib1 = @n.xdut.xcore.xbias.xmo1.nsg13_lv_nmos[ids]
let ib2 = @n.xdut.xcore.xbias.xmo2.nsg13_lv_nmos[ids]
let vcmp = v(vcm)
let vx1 = v(xdut.xcore.x1)
let vx2 = v(xdut.xcore.x2)
let vp1 = v(xdut.xcore.p1e)
let vp2 = v(xdut.xcore.p2e)
let vrst = v(xdut.rst)
.endc
.include benches/pd_measure.inc
.end
