mod: the whole Ashmod circuit on transistors converting vcm + 100 mV - enable, reset, data valid, 128 bits
.include ip/ashmod.spice
* the sequencer as its RTL in d_cosim, outputs through kit buffers (pd keeps the kit cells)
.include benches/ctrl_cosim.inc
* KLU: with the default sparse solver the whole circuit stopped at phase edges (timestep too small)
.option klu
* STEP CONTROL
* With any XSPICE A device in the circuit ngspice cuts trtol to 1 unless the variable xtrtol is set, which nearly
* doubled the time points of every active window (1362 a period against 770 with the kit-cell sequencer). An
* .option line is also a variable, and xtrtol replaces trtol while A devices are present, so both are set here.
* trtol 20 and reltol 3e-4 (in place of 7 and the sign-off's 1e-4) with a 300 ns step limit, under the
* phase-window guard (benches/step_guard.inc), about twice as fast as trtol 7, reltol 1e-4 and 100 ns (Attempts,
* mod's run time, 9). Without the guard, trtol 20 and reltol 3e-4 stopped mod at ff_hot at 1257.19 us, just after
* a falling clock edge (attempt 5).
.option trtol=20 xtrtol=20 reltol=3e-4

.param T = 15.625u
.param tclk0 = 15u
* en 10 ns after a rising clk edge: the phase gate latch stays closed for the whole high half (the worst phase);
* shift moves it by a few ns for the soak
.param shift = 0
.param en_shift = {shift}
.param t0 = {tclk0 + T + 10n + en_shift}
* reset (16), the wait for valid (16), 128 bits and one period to spare
.param tend = {t0 + 161*T}
* step limit, chosen from the soak record: 300 ns in the quiet halves, the guard holds 2 ns near the edges
.param tmax = 300n
.param step_limit = {tmax}
.csparam m_vdd = {vdd} m_T = {T} m_t0 = {t0} m_tend = {tend} m_tclk0 = {tclk0} m_tmax = {step_limit}

* SUPPLIES AND LEVELS
* References, common mode and input ramp with vdd: a level held while vdd is 0 forward-biases the DAC switch
* junctions into the unpowered supply. Each reaches its pin through 1 kOhm with 1 pF of pad and wire.
Vdd vdd 0 PWL(0 0 10u {vdd})
* Step guard for the supply ramp: breakpoints 1 to 9 ns apart from 2 to 7 us (vdd 0.2 to 0.8 V; a pulse train of
* 250 on a node of its own), so no step exceeds 9 ns while the latches inside pick their power-up states. With the
* 100 ns step limit alone the ss_cold run stopped at 4.24 us of the ramp; with the guard a copy of that run cut at
* 40 us passed it (Design failures, whole circuit).
Vguard guard 0 PULSE(0 1m 2u 9n 9n 1n 20n 250)
Rguard guard 0 1k
Vio vio 0 PWL(0 0 10u {vdd})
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

* CLOCK AND ENABLE
* Every ideal edge reaches a kit cell through 1 kOhm and 1 pF. The clock buffer is buf_4: with buf_1 the
* sequencer's clock edges stopped ngspice.
Vclkp clkr 0 PULSE(0 {vdd} {tclk0} 1n 1n {T/2 - 1n} {T})
.include benches/clock_guard.inc
.include benches/step_guard.inc
Rclk clkr clkp 1k
Cclk clkp 0 1p
Xbclk clk clkp vio 0 sg13g2_buf_4
Vens ensr 0 PWL(0 0 {t0} 0 {t0 + 1n} {vdd})
Rens ensr ens 1k
Cens ens 0 1p
Xben en ens vio 0 sg13g2_buf_1

* REFERENCE CURRENT
* 1 uA from the bench supply, switched with en, clamped to that supply (compliance); Vib reads the pin current
Iref vio irefn PWL(0 0 {t0} 0 {t0 + 1n} 1u)
Dcl irefn vio dclamp
Cref irefn 0 1p
.model dclamp D(is=1e-15)
Vib irefn ibias 0

Xdut vdd 0 vin vcm vrefp vrefn ibias clk en bs valid ashmod_cosim
Xlbs bsl bs vio 0 sg13g2_buf_1
Xlva val valid vio 0 sg13g2_buf_1

.control
set wr_singlescale
save v(bs) v(valid) v(vcm) v(xdut.xcore.x1) v(xdut.rst)
* the stop time reaches tran through $& with six digits: run 1 us past the last bit
let tsim = m_tend + 1u
tran 10n $&tsim 0 $&m_tmax
let vbs = v(bs)
let vvalid = v(valid)
let vcmp = v(vcm)
let vx1 = v(xdut.xcore.x1)
let vrst = v(xdut.rst)
.endc
.include benches/mod_measure.inc
.end
