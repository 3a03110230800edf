stab1: first-integrator loop gain by Tian's probe at the vo/vof pins, integrating (p2) and sampling (p1) phases
* AC analysis with the phases at DC levels. The loop vo -> vof -> Ci1 -> vg1 -> ota1 -> vo is broken between
* int1's vo (driving side, node vo) and vof (load side): Vprobe vo vof (0 V), Iprobe injects into vo.
* Loop gain and margin from Tian's two runs in benches/tian_pm.inc (T > 0 at low frequency for negative feedback;
* pm = 180 + phase(T) at |T| = 1).
* Operating point (R1): rsh = 0, rst 2 mV below the level where the series reset pair reaches 1 GOhm, found in
* each phase by a DC sweep of rst from vdd down (continuation: a plain op does not converge reliably above ~5 GOhm;
* its transient fallback runs 100 ms). The sweep stops 25 mV below the level where a second replica of the pair,
* both ends on the ideal 0.5 V source, reaches 1 GOhm (swept first, on its own gate source): deeper, vo runs to a
* rail as the leakage into vg1 (about 8 pA at ss_cold) meets several GOhm, and a point can fail Newton and its
* transient fallback (at ss_cold with ota1 without its follower, 38 mV below). The crossing moves from the
* estimate by less than the 20 mV offset allowed below (7.6 mV at ss_cold). The pair's resistance (1/gds of each device of its replica, in series)
* and |vo - vcm| at the op are printed; the op is checked against the sweep. An offset above 20 mV, a pair below 1 GOhm or an op that disagrees with the
* sweep leaves the phase margin unprinted and ends in a failed measure.
* Load: int2's sampling input, Cs2 = 0.25 pF (cap_cmim) through a short NMOS on p1, other plate at vcm.
* Sources for vcm, vrefp, vrefn, vin through 1 kOhm; ib from a 0.25 uA sink; en = vdd.
.csparam vddc = {vdd}
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vcm0 cm0 0 0.5
Rcm cm0 vcm 1k
Vrp0 rp0 0 0.9
Rrp rp0 vrefp 1k
Vrn0 rn0 0 0.1
Rrn rn0 vrefn 1k
Vin0 in0 0 0.6
Rin in0 vin 1k
Ib ib 0 0.25u
* phases at DC, set per phase in the control block (integrating phase first: p2, p2e, dn on)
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
* rst starts on (the pair conducting, ota1 in unity feedback): the op every sweep starts from
Vrst rst 0 dc {vdd}
Vrsh rsh 0 dc 0
xdut vdd 0 vin vcm vrefp vrefn p1 p1b p1e p1eb p2 p2b p2e p2eb dpb dn rst rsh ib en vo vof int1
* Tian's probe
Vprobe vo vof dc 0 ac 0
Iprobe 0 vo dc 0 ac 0
* next stage: Cs2 through its p1 switch
XSn vof p1 cs2 0 sg13_lv_nmos w=0.5u l=0.13u
XCs2 cs2 vcm cap_cmim w=12.91u l=12.91u
* reset pair replica: the same devices with their terminals at vg1 and vof through ideal followers, outside the
* loop. The pair's gds is read here because the extracted int1 renumbers its devices.
Erep1 rv1 0 xdut.vg1 0 1
Erep2 rv2 0 vof 0 1
XRr1 rv1 rst rvm 0 sg13_lv_nmos w=0.45u l=0.15u ng=1
XRr2 rvm rst rv2 0 sg13_lv_nmos w=0.45u l=0.15u ng=1
* estimate replica: both ends on cm0 (0.5 V, ideal), gate on its own source rstx; it sets where the sweeps stop
Vrstx rstx 0 dc {vdd}
XRx1 cm0 rstx rxm 0 sg13_lv_nmos w=0.45u l=0.15u ng=1
XRx2 rxm rstx cm0 0 sg13_lv_nmos w=0.45u l=0.15u ng=1
* starting guesses for the high-impedance loop nodes, by their schematic names and by the flat names of the
* extracted netlist (a nodeset on a node that does not exist is ignored with a warning)
.nodeset v(vo)=0.5 v(vof)=0.5 v(xdut.vg1)=0.5 v(xdut.nb)=0.5 v(xdut.nm)=0.5 v(ib)=0.83
+ v(xdut.xota.n1)=0.26 v(xdut.xota.n4)=0.23 v(xdut.xota.ntail)=0.82 v(xdut.xota.nf)=0.3 v(xdut.xota.nb)=0.2
+ v(xdut.xota_n1)=0.26 v(xdut.xota_n4)=0.23 v(xdut.xota_ntail)=0.82 v(xdut.xota_nf)=0.3 v(xdut.xota_nb)=0.2
.control
* an op that Newton, gmin and source stepping cannot find falls to a transient op: make it 100 ms long (ten
* times Ci1 x 1 GOhm), so it settles; the check against the continuation sweep guards the result
optran 1 1 1 50u 100m 0
* scalars are kept in variables: every analysis makes a new plot; AC plots are ac1..ac4 in this order.
set vd = "$&vddc"
* ---- where the sweeps stop: the estimate replica's 1 GOhm level less 25 mV
save all @n.xrx1.nsg13_lv_nmos[gds] @n.xrx2.nsg13_lv_nmos[gds]
dc Vrstx $vd 0.3 -0.005
let rpx = 1/@n.xrx1.nsg13_lv_nmos[gds] + 1/@n.xrx2.nsg13_lv_nmos[gds]
meas dc rxcross when rpx=1e9
let rstop = rxcross - 0.025
set rs = "$&rstop"
echo "rst_sweep_stop_v = $rs"
* ---- integrating phase (p2, p2e, dn on; p1, p1e off)
* rst level: DC sweep from vdd down; the pair (its replica) reaches 1 GOhm at rcross; hold rst 2 mV below it
save all @n.xrr1.nsg13_lv_nmos[gds] @n.xrr2.nsg13_lv_nmos[gds]
dc Vrst $vd $rs -0.005
let rps = 1/@n.xrr1.nsg13_lv_nmos[gds] + 1/@n.xrr2.nsg13_lv_nmos[gds]
meas dc rcross when rps=1e9
let rlev = rcross - 0.002
meas dc vosweep find v(vo) at=rlev
set rl = "$&rlev"
set vs = "$&vosweep"
alter @Vrst[dc] = $rl
op
let rp = (1/@n.xrr1.nsg13_lv_nmos[gds] + 1/@n.xrr2.nsg13_lv_nmos[gds])/1e9
let off = abs(v(vo) - v(vcm))*1000
let opsw = abs(v(vo) - $vs)*1000
echo "rst_level1_v = $rl"
echo "rreset_gohm = $&rp"
echo "vo_offset_mv = $&off"
echo "op_vs_sweep1_mv = $&opsw"
set off1 = "$&off"
set rg1 = "$&rp"
set sw1 = "$&opsw"
* Tian's probe: loop gain and margin (sets tian_pm, tian_fc_khz, tian_t0_db)
.include benches/tian_pm.inc
echo "t_dc1_db = $tian_t0_db"
echo "fu_int_khz = $tian_fc_khz"
if $off1 <= 20 and $rg1 >= 1 and $sw1 <= 2
  echo "pm_deg = $tian_pm"
else
  echo "error: integrating phase (p2, p2e, dn on; p1, p1e off): vo offset $off1 mV (max 20), reset pair $rg1 GOhm (min 1), op against sweep $sw1 mV (max 2)"
end
* ---- switch to the sampling phase (p1, p1e on; p2, p2e, dn off)
alter @Vp1[dc] = $vd
alter @Vp1b[dc] = 0
alter @Vp1e[dc] = $vd
alter @Vp1eb[dc] = 0
alter @Vp2[dc] = 0
alter @Vp2b[dc] = $vd
alter @Vp2e[dc] = 0
alter @Vp2eb[dc] = $vd
alter @Vdn[dc] = 0
alter vprobe ac = 0
alter iprobe ac = 0
* ---- sampling phase
* rst level: DC sweep from vdd down; the pair (its replica) reaches 1 GOhm at rcross; hold rst 2 mV below it
save all @n.xrr1.nsg13_lv_nmos[gds] @n.xrr2.nsg13_lv_nmos[gds]
dc Vrst $vd $rs -0.005
let rps = 1/@n.xrr1.nsg13_lv_nmos[gds] + 1/@n.xrr2.nsg13_lv_nmos[gds]
meas dc rcross when rps=1e9
let rlev = rcross - 0.002
meas dc vosweep find v(vo) at=rlev
set rl = "$&rlev"
set vs = "$&vosweep"
alter @Vrst[dc] = $rl
op
let rp = (1/@n.xrr1.nsg13_lv_nmos[gds] + 1/@n.xrr2.nsg13_lv_nmos[gds])/1e9
let off = abs(v(vo) - v(vcm))*1000
let opsw = abs(v(vo) - $vs)*1000
echo "rst_level2_v = $rl"
echo "rreset_hold_gohm = $&rp"
echo "vo_offset_hold_mv = $&off"
echo "op_vs_sweep2_mv = $&opsw"
set off2 = "$&off"
set rg2 = "$&rp"
set sw2 = "$&opsw"
* Tian's probe: loop gain and margin (sets tian_pm, tian_fc_khz, tian_t0_db)
.include benches/tian_pm.inc
echo "t_dc2_db = $tian_t0_db"
echo "fu_hold_khz = $tian_fc_khz"
if $off2 <= 20 and $rg2 >= 1 and $sw2 <= 2
  echo "pm_hold_deg = $tian_pm"
else
  echo "error: sampling phase: vo offset $off2 mV (max 20), reset pair $rg2 GOhm (min 1), op against sweep $sw2 mV (max 2)"
end
* ---- a failed condition in either phase voids the run through a measure that cannot succeed
if $off1 > 20 or $off2 > 20 or $rg1 < 1 or $rg2 < 1 or $sw1 > 2 or $sw2 > 2
  meas ac condition_gate find tian_mag at=1e12
  let stop = condition_gate + 1
end
.endc
.end
