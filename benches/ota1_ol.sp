ota1 open-loop AC: gain, GBW, phase margin as a follower, supply current
* Open loop at a closed-loop operating point: inm follows out through 1 GH at DC, is held at AC ground by 1 F.
* Vsh shifts the DC feedback: the output sits at vcm + Vsh (0, then -150 mV and +150 mV for the swing check).
* Load 1.4 pF: Ci1 (10 pF) in series with Cs1 plus the input capacitance, as in the integrating phase.
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vcm cm 0 0.5
Vin inp cm dc 0 ac 1
Ib ib 0 0.25u
Vsh out fb dc 0
Lfb fb inm 1e9
Cfb inm 0 1
CL out 0 1.4p
xdut vdd 0 inp inm out ib en ota1
.control
op
let idd = -i(Vdd)
let iota = (idd) * 1e6
echo "i_ota1_ua = $&iota"
let vo = v(out)
echo "vout_op_v = $&vo"
print v(xdut.n1) v(xdut.n4) v(xdut.ntail) v(xdut.nf) v(ib) v(xdut.nb) @n.xdut.xm1b.nsg13_lv_pmos[ids] @n.xdut.xm2.nsg13_lv_nmos[ids] @n.xdut.xmf.nsg13_lv_nmos[ids] @n.xdut.xmnd.nsg13_lv_nmos[ids] @n.xdut.xmt.nsg13_lv_pmos[ids] @n.xdut.xmpd.nsg13_lv_pmos[ids] @n.xdut.xm5.nsg13_lv_pmos[ids]
ac dec 40 1 100meg
let a = db(v(out))
let ph = 180/pi*cph(v(out))
meas ac a0_db find a at=1
meas ac a10 find a at=10
meas ac a100 find a at=100
meas ac a1k find a at=1000
meas ac gbw_hz when a=0
meas ac phu find ph when a=0
let pm = 180 + phu
echo "a0_db = $&a0_db"
let gbw_mhz = gbw_hz/1e6
echo "gbw_mhz = $&gbw_mhz"
echo "pm_follower_deg = $&pm"
* swing: DC gain with the output held at vcm - 150 mV and vcm + 150 mV
alter @Vsh[dc] = -0.15
ac dec 10 1 10
let alo = db(v(out))
meas ac a0_lo_db find alo at=1
set alos = "$&a0_lo_db"
alter @Vsh[dc] = 0.15
ac dec 10 1 10
let ahi = db(v(out))
meas ac a0_hi_db find ahi at=1
echo "a0_out_minus150mv_db = $alos"
echo "a0_out_plus150mv_db = $&a0_hi_db"
.endc
.end
