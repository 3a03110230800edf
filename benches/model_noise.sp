model_noise: wideband noise at vg1 in int1's integrating phase, the estimate of the noise sampled at the end of p2
* This is an estimate from .noise of a clocked circuit: int1 with the phases held at their p2 levels (p2, p2e, dn on),
* the reset pair held near 1 GOhm as stab1 holds it (rsh = 0, rst 2 mV below the level where a replica of the pair
* reaches 1 GOhm). vg1 carries ota1's input noise within the loop's band, and its sampled variance folds the whole
* band: onoise_total is taken from 1 kHz (above the flicker region, which the flicker figure holds) to 10 MHz, about 15
* times the loop's crossover. Above that the density at vg1 comes mostly from the p2e switch's channel, the bench's
* vcm resistor and the input pair's induced gate noise, which Cs1's charge sees only through the p2e switch (its
* kT/C is the model's own term). Default solver (KLU breaks .noise, noise1).
.csparam vddc={vdd}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vcm0 cm0 0 dc 0.5 ac 0
Rcm cm0 vcm 1k
Vrp0 rp0 0 0.9
Rrp rp0 vrefp 1k
Vrn0 rn0 0 0.1
Rrn rn0 vrefn 1k
Vin0 in0 0 0.6
Rin in0 vin 1k
Ib ib 0 0.25u

* PHASES AT THEIR p2 LEVELS
Vp1 p1 0 dc 0
Vp1b p1b 0 dc {vdd}
Vp1e p1e 0 dc 0
Vp1eb p1eb 0 dc {vdd}
Vp2 p2 0 dc {vdd}
Vp2b p2b 0 dc 0
Vp2e p2e 0 dc {vdd}
Vp2eb p2eb 0 dc 0
Vdpb dpb 0 dc {vdd}
Vdn dn 0 dc {vdd}
* rst starts on (the pair conducting, ota1 in unity feedback): the op the sweep starts from
Vrst rst 0 dc {vdd}
Vrsh rsh 0 dc 0

* DEVICE UNDER TEST, vo tied to vof
* int2's sampling input is left out: its switch is off in p2, and its floating plate sent the op to a 100 ms
* transient (optran) that took 24 s
xdut vdd 0 vin vcm vrefp vrefn p1 p1b p1e p1eb p2 p2b p2e p2eb dpb dn rst rsh ib en vo vo int1

* RESET PAIR REPLICAS (stab1)
* the pair's gds is read on a replica with its terminals at vg1 and vo through ideal followers, because the extracted
* int1 renumbers its devices; the estimate replica, both ends on cm0 and its gate on rstx, sets where the sweep stops
Erep1 rv1 0 xdut.vg1 0 1
Erep2 rv2 0 vo 0 1
XRr1 rv1 rst rvm 0 sg13_lv_nmos w=0.45u l=0.15u ng=1
XRr2 rvm rst rv2 0 sg13_lv_nmos w=0.45u l=0.15u ng=1
Vrstx rstx 0 dc {vdd}
XRx1 cm0 rstx rxm 0 sg13_lv_nmos w=0.45u l=0.15u ng=1
XRx2 rxm rstx cm0 0 sg13_lv_nmos w=0.45u l=0.15u ng=1

.nodeset v(vo)=0.5 v(xdut.vg1)=0.5 v(xdut.nb)=0.5 v(xdut.nm)=0.5 v(ib)=0.83
+ v(xdut.xota.n1)=0.26 v(xdut.xota.n4)=0.23 v(xdut.xota.ntail)=0.82 v(xdut.xota.nf)=0.3 v(xdut.xota.nb)=0.2
+ v(xdut.xota_n1)=0.26 v(xdut.xota_n4)=0.23 v(xdut.xota_ntail)=0.82 v(xdut.xota_nf)=0.3 v(xdut.xota_nb)=0.2

.control
optran 1 1 1 50u 100m 0
set vd = "$&vddc"

* WHERE THE SWEEP STOPS: the estimate replica's 1 GOhm level less 25 mV
save all @n.xrx1.nsg13_lv_nmos[gds] @n.xrx2.nsg13_lv_nmos[gds]
dc Vrstx $vd 0.3 -0.005
let rpx = 1/@n.xrx1.nsg13_lv_nmos[gds] + 1/@n.xrx2.nsg13_lv_nmos[gds]
meas dc rxcross when rpx=1e9
let rstop = rxcross - 0.025
set rs = "$&rstop"

* rst LEVEL: 2 mV below the level where the pair's replica reaches 1 GOhm
save all @n.xrr1.nsg13_lv_nmos[gds] @n.xrr2.nsg13_lv_nmos[gds]
dc Vrst $vd $rs -0.005
let rps = 1/@n.xrr1.nsg13_lv_nmos[gds] + 1/@n.xrr2.nsg13_lv_nmos[gds]
meas dc rcross when rps=1e9
let rlev = rcross - 0.002
set rl = "$&rlev"
alter @Vrst[dc] = $rl
op
let rpair = 1/@n.xrr1.nsg13_lv_nmos[gds] + 1/@n.xrr2.nsg13_lv_nmos[gds]
let offset = v(vo) - v(vcm)
echo "model_noise rst $rl"
print rpair offset

* NOISE AT vg1
noise v(xdut.vg1) Vcm0 dec 20 1k 10meg
set numdgt=12
set width=200
set height=100000
print onoise_total
setplot previous
echo "model_noise table"
print onoise_spectrum
echo "model_noise done"
.endc
.end
