model_s1: S1 on-resistance over vin 0.1-0.9 V and the off conductance of the switches at vg1, on replicas
* The extracted int1 renumbers its devices, so each switch is a replica with its sizes from the int1 schematic
* (scripts/model_params.py checks them against the netlist simulated).
.csparam vdd={vdd}

* S1 REPLICA, ON (p1 at vdd, p1b at 0), both terminals at vin
Vvin vin 0 dc 0.5
Vp1 p1 0 {vdd}
Vp1b p1b 0 0
Vdd vdd 0 {vdd}
XS1n vin p1 vin 0 sg13_lv_nmos w=2u l=0.5u ng=1
XS1p vin p1b vin vdd sg13_lv_pmos w=4u l=0.5u ng=1

* SWITCHES AT vg1, OFF (gates at 0): the p2e switch and the reset pair's inner device
* One terminal on an ideal vcm, the other a few mV from it; the current is read on the vcm side, so the junction
* leakage of the driven terminal stays out of it.
Vcm cm 0 0.5
Vacross side cm dc 0
Vcm_s2e cm s2e dc 0
Vcm_r1 cm r1 dc 0
XS2e side 0 s2e 0 sg13_lv_nmos w=0.39u l=0.13u ng=1
XR1 side 0 r1 0 sg13_lv_nmos w=0.45u l=0.15u ng=1

.control
* S1
save all @n.xs1n.nsg13_lv_nmos[gds] @n.xs1p.nsg13_lv_pmos[gds]
dc Vvin 0.1 0.9 0.1
let ron = 1/(@n.xs1n.nsg13_lv_nmos[gds] + @n.xs1p.nsg13_lv_pmos[gds])
let vin_level = v(vin)
setplot new
let vin = dc1.vin_level
let ron_s1 = dc1.ron
set numdgt=12
set width=200
set height=100000
echo "model_s1 ron table"
print vin ron_s1

* OFF CONDUCTANCE: the side terminal 2 mV below and above vcm
dc Vacross -2m 2m 4m
let di_s2e = i(Vcm_s2e)[1] - i(Vcm_s2e)[0]
let di_r1 = i(Vcm_r1)[1] - i(Vcm_r1)[0]
let dv = v(side)[1] - v(side)[0]
* i() flows from + to - through the source: current into the vcm side reads negative
let g_s2e = -di_s2e/dv
let g_r1 = -di_r1/dv
print g_s2e g_r1
echo "model_s1 done"
.endc
.end
