ota2 open-loop AC (scratch bench): DC loop closed by an ideal inductor, AC open; load as int2 in p2
* Figures: gain_db, gbw_mhz, pm_ol_deg (unity-gain, CL below), i_ua (vdd at the op point, ib sink included),
* gain at out = vcm -+ 150 mV (swing), i_pd_na (vdd with en low and no bias sink), and vos_mv.
* vos_mv: input offset, v(out) - v(inp) at the op point (the inductor closes unity feedback at DC); signed, so the
* mismatch samples give its spread.
Vdd vdd 0 {vdd}
Iib ib 0 0.25u
Ven en 0 {vdd}
Vinp inp 0 dc 0.5 ac 1
Lfb out inm 1e6
Cfb inm 0 1
CL out 0 0.25p
XDUT vdd 0 inp inm out ib en ota2
.control
op
let i_ua = -i(vdd)*1e6
echo "i_ua = $&i_ua"
let vos_mv = 1000*(v(out) - v(inp))
echo "vos_mv = $&vos_mv"
print v(out) v(xdut.n1) v(xdut.tail) v(xdut.d1) v(ib)
ac dec 20 1 100meg
let g = vdb(out)
let ph = 180/pi*cph(v(out))
meas ac gain_db find g at=10
meas ac fu when g=0 fall=1
meas ac phu find ph when g=0 fall=1
let gbw_mhz = fu/1e6
let pm = 180 + phu
echo "gain_db = $&gain_db"
echo "gbw_mhz = $&gbw_mhz"
echo "pm_ol_deg = $&pm"
alter vinp dc = 0.35
ac dec 5 1 100
meas ac glo find vdb(out) at=10
echo "gain_lo_db = $&glo"
alter vinp dc = 0.65
ac dec 5 1 100
meas ac ghi find vdb(out) at=10
echo "gain_hi_db = $&ghi"
* power-down: en low, bias sink off
alter ven dc = 0
alter iib dc = 0
op
let i_pd_na = -i(vdd)*1e9
echo "i_pd_na = $&i_pd_na"
.endc
.end
