int1_fullscale: full-scale DAC steps of both signs on int1, the kick on vg1 and nb, and the charge they lose
* Period 0 is in reset and period 1 a small step after the release. In the full-scale periods vin is at one end of
* the range and the DAC at the other, and vin equals the level that the DAC left on na, so S1 puts no step on na
* in p1: vin 0.1 V against vrefp (periods 2, 5, 9; x1 -80 mV, vg1 kicked up) and 0.9 V against vrefn (3, 7, 11;
* +80 mV, vg1 kicked down from x1 = vcm - 70 mV). Between them are small steps (vin 0.2 V against vrefn, 0.8 V
* against vrefp; 4, 6, 8, 10), which keep vg1 far from the junctions: scripts/int1_records.py takes the step that
* charge conservation gives from them. Printed a period: vin, vdac, x1 late in p2, the extremes of vg1 and vo in p2
* and of nb over the period, and the charge that the off switches and the junctions on vg1 and nb carry.
* The extracted int1 renumbers its devices, so each switch on vg1 and nb is a replica with its sizes from the int1
* schematic, its terminals at copies of the labelled nets (vg1, nb, nm). The charges are integrals of the replicas'
* static currents (PSP's ids, ijd and ijs), which leave out the displacement currents of the kicks: those are
* hundreds of times larger and cancel over a period only to the integration's accuracy.
.param T=15.625u periods=11 edge=1n
.param p1_start=0.2u p1_width=7.4125u p1e_width=7.3825u p2_start=8.0125u p2_width=7.4u p2e_width=7.37u
.csparam period={T}
.csparam periods={periods}

* SUPPLY, LEVELS, BIAS
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vcm0 cm0 0 0.5
Rcm cm0 vcm 1k
Vrp0 rp0 0 0.9
Rrp rp0 vrefp 1k
Vrn0 rn0 0 0.1
Rrn rn0 vrefn 1k
Ib ib 0 0.25u

* INPUT, a level a period, changed 50 ns into the gap before p1
Vin0 in0 0 PWL(0 0.5 {T+50n} 0.5 {T+51n} 0.2 {2*T+50n} 0.2 {2*T+51n} 0.1
+ {3*T+50n} 0.1 {3*T+51n} 0.9 {4*T+50n} 0.9 {4*T+51n} 0.2 {5*T+50n} 0.2 {5*T+51n} 0.1
+ {6*T+50n} 0.1 {6*T+51n} 0.8 {7*T+50n} 0.8 {7*T+51n} 0.9 {8*T+50n} 0.9 {8*T+51n} 0.2
+ {9*T+50n} 0.2 {9*T+51n} 0.1 {10*T+50n} 0.1 {10*T+51n} 0.8 {11*T+50n} 0.8 {11*T+51n} 0.9)
Rin in0 vin 1k

* DAC SELECT, changed in the gap after p1 (y = 1: vrefp), gated by p2
* y by period: 0 1 0 0 1 1 0 0 1 1 0 (periods 1 to 11)
Vy y 0 PWL(0 0 {2*T+7.7u} 0 {2*T+7.701u} 1 {3*T+7.7u} 1 {3*T+7.701u} 0 {5*T+7.7u} 0 {5*T+7.701u} 1
+ {7*T+7.7u} 1 {7*T+7.701u} 0 {9*T+7.7u} 0 {9*T+7.701u} 1 {11*T+7.7u} 1 {11*T+7.701u} 0)
Bdpb dpb 0 V = {vdd} - v(p2)*v(y)
Bdn dn 0 V = v(p2)*(1 - v(y))

* PHASES (ideal 1 ns edges, as ota1_int)
Vp1 p1 0 PULSE(0 {vdd} {p1_start} {edge} {edge} {p1_width} {T})
Vp1b p1b 0 PULSE({vdd} 0 {p1_start} {edge} {edge} {p1_width} {T})
Vp1e p1e 0 PULSE(0 {vdd} {p1_start} {edge} {edge} {p1e_width} {T})
Vp1eb p1eb 0 PULSE({vdd} 0 {p1_start} {edge} {edge} {p1e_width} {T})
Vp2 p2 0 PULSE(0 {vdd} {p2_start} {edge} {edge} {p2_width} {T})
Vp2b p2b 0 PULSE({vdd} 0 {p2_start} {edge} {edge} {p2_width} {T})
Vp2e p2e 0 PULSE(0 {vdd} {p2_start} {edge} {edge} {p2e_width} {T})
Vp2eb p2eb 0 PULSE({vdd} 0 {p2_start} {edge} {edge} {p2e_width} {T})
* reset through period 0, released in the gap after its p2
Vrst rst 0 PWL(0 {vdd} 15.5u {vdd} 15.501u 0)
Vrsh rsh 0 PWL(0 0 15.5u 0 15.501u {vdd})

* DEVICE UNDER TEST, vo tied to vof
xdut vdd 0 vin vcm vrefp vrefn p1 p1b p1e p1eb p2 p2b p2e p2eb dpb dn rst rsh ib en vo vo int1
* int2's sampling input: Cs2 0.25 pF through a short NMOS on p1
XSn vo p1 cs2 0 sg13_lv_nmos w=0.5u l=0.13u
XCs2 cs2 vcm cap_cmim w=12.91u l=12.91u

* REPLICAS OF THE SWITCHES ON vg1 AND nb
Erg1 rg1 0 xdut.vg1 0 1
Ernb rnb 0 xdut.nb 0 1
Ernm rnm 0 xdut.nm 0 1
Ercm rcm 0 vcm 0 1
* terminal replicas: the p2e switch (vg1 to nb), the reset pair's inner device (vg1 to nm), the p1e switch (vcm to nb)
XS2e rg1 p2e rnb 0 sg13_lv_nmos w=0.39u l=0.13u ng=1
XR1 rg1 rst rnm 0 sg13_lv_nmos w=0.45u l=0.15u ng=1
XS1e rcm p1e rnb 0 sg13_lv_nmos w=0.45u l=0.15u ng=1
* junction replicas of the diffusions that the reset device and the p1e switch put on vg1 and nb (the p2e
* switch has both of its own on them)
XJr1 rg1 rst rg1 0 sg13_lv_nmos w=0.45u l=0.15u ng=1
XJs1e rnb p1e rnb 0 sg13_lv_nmos w=0.45u l=0.15u ng=1

.nodeset v(vo)=0.5 v(xdut.vg1)=0.5 v(xdut.nb)=0.5 v(xdut.nm)=0.5 v(ib)=0.83
+ v(xdut.xota.n1)=0.26 v(xdut.xota.n4)=0.23 v(xdut.xota.ntail)=0.82 v(xdut.xota.nf)=0.3 v(xdut.xota.nb)=0.2
+ v(xdut.xota_n1)=0.26 v(xdut.xota_n4)=0.23 v(xdut.xota_ntail)=0.82 v(xdut.xota_nf)=0.3 v(xdut.xota_nb)=0.2

.control
save v(vo) v(xdut.vg1) v(xdut.nb) v(in0) v(y) v(rp0) v(rn0) v(rg1) v(rnb) v(rnm) v(rcm)
+ @n.xs2e.nsg13_lv_nmos[ids] @n.xr1.nsg13_lv_nmos[ids] @n.xs1e.nsg13_lv_nmos[ids]
+ @n.xs2e.nsg13_lv_nmos[ijd] @n.xs2e.nsg13_lv_nmos[ijs] @n.xjr1.nsg13_lv_nmos[ijd] @n.xjr1.nsg13_lv_nmos[ijs]
+ @n.xjs1e.nsg13_lv_nmos[ijd] @n.xjs1e.nsg13_lv_nmos[ijs]
let tstop = (periods + 1)*period
tran 10n $&tstop 0 10n

* CHANNEL CURRENT OUT OF vg1 AND nb (PSP gives ids from the higher terminal to the lower: the sign comes from the
* terminal voltages)
let dv_s2e = v(rg1) - v(rnb)
let dv_r1 = v(rg1) - v(rnm)
let dv_s1e = v(rnb) - v(rcm)
let i_s2e = @n.xs2e.nsg13_lv_nmos[ids]*((dv_s2e gt 0) - (dv_s2e lt 0))
let i_r1 = @n.xr1.nsg13_lv_nmos[ids]*((dv_r1 gt 0) - (dv_r1 lt 0))
let i_s1e = @n.xs1e.nsg13_lv_nmos[ids]*((dv_s1e gt 0) - (dv_s1e lt 0))

* JUNCTION CURRENT ON vg1 AND nb, forward positive (PSP swaps ijd and ijs with the sign of vds: take both)
let ij_s2e = @n.xs2e.nsg13_lv_nmos[ijd] + @n.xs2e.nsg13_lv_nmos[ijs]
let ij_r1 = (@n.xjr1.nsg13_lv_nmos[ijd] + @n.xjr1.nsg13_lv_nmos[ijs])/2
let ij_s1e = (@n.xjs1e.nsg13_lv_nmos[ijd] + @n.xjs1e.nsg13_lv_nmos[ijs])/2
let ij = ij_s2e + ij_r1 + ij_s1e

let level_vrefp = v(rp0)[0]
let level_vrefn = v(rn0)[0]

* A ROW A PERIOD
* Windows: the step, from one x1 sample to the next (the reset pair's device and the junctions); from 20 ns after
* the last p2e falls to 20 ns before this p2e rises (the p2e switch off, vg1 alone); from 20 ns after p1e falls to
* the x1 sample (the p1e switch off, nb floating or joined to vg1). The currents out of vg1 and nb, integrated over
* these windows, give the charge that leaves the integrator (fC).
set tran_plot = $curplot
let n = periods
let period_n = vector(n)
let vin_n = vector(n)
let vdac_n = vector(n)
let x1_n = vector(n)
let vg1_min_n = vector(n)
let vg1_max_n = vector(n)
let vo_min_n = vector(n)
let vo_max_n = vector(n)
let nb_min_n = vector(n)
let nb_max_n = vector(n)
let q_r1_n = vector(n)
let q_s2e_n = vector(n)
let q_s1e_n = vector(n)
let q_junction_n = vector(n)
let ij_peak_n = vector(n)
let k = 1
while k <= n
  let row = k - 1
  let t_x1 = k*period + 15.3u
  let t_from = t_x1 - period
  if t_from < 15.6u
    let t_from = 15.6u
  end
  let t_p2a = k*period + 8.0125u
  let t_p2b = k*period + 15.4135u
  let t_p1b = k*period + 7.6135u
  let t_s2e_from = t_x1 - period + 0.1045u
  let t_s2e_to = t_p2a - 20n
  let t_nb_alone = k*period + 7.6045u
  meas tran x1_k find v(vo) at=$&t_x1
  meas tran vin_k find v(in0) at=$&t_p1b
  meas tran y_k find v(y) at=$&t_p2a
  meas tran vg1_min_k min v(xdut.vg1) from=$&t_p2a to=$&t_p2b
  meas tran vg1_max_k max v(xdut.vg1) from=$&t_p2a to=$&t_p2b
  meas tran vo_min_k min v(vo) from=$&t_p2a to=$&t_p2b
  meas tran vo_max_k max v(vo) from=$&t_p2a to=$&t_p2b
  meas tran nb_min_k min v(xdut.nb) from=$&t_from to=$&t_x1
  meas tran nb_max_k max v(xdut.nb) from=$&t_from to=$&t_x1
  meas tran q_r1_k integ i_r1 from=$&t_from to=$&t_x1
  meas tran q_s2e_k integ i_s2e from=$&t_s2e_from to=$&t_s2e_to
  meas tran q_s1e_k integ i_s1e from=$&t_nb_alone to=$&t_x1
  meas tran q_j_k integ ij from=$&t_from to=$&t_x1
  meas tran ij_peak_k max ij from=$&t_from to=$&t_x1
  let period_n[row] = k
  let vin_n[row] = vin_k
  let vdac_n[row] = level_vrefn + (level_vrefp - level_vrefn)*y_k
  let x1_n[row] = x1_k
  let vg1_min_n[row] = vg1_min_k
  let vg1_max_n[row] = vg1_max_k
  let vo_min_n[row] = vo_min_k
  let vo_max_n[row] = vo_max_k
  let nb_min_n[row] = nb_min_k
  let nb_max_n[row] = nb_max_k
  let q_r1_n[row] = q_r1_k*1e15
  let q_s2e_n[row] = q_s2e_k*1e15
  let q_s1e_n[row] = q_s1e_k*1e15
  let q_junction_n[row] = q_j_k*1e15
  let ij_peak_n[row] = ij_peak_k
  let k = k + 1
end
setplot new
let period_k = {$tran_plot}.period_n
let vin = {$tran_plot}.vin_n
let vdac = {$tran_plot}.vdac_n
let x1 = {$tran_plot}.x1_n
let vg1_min = {$tran_plot}.vg1_min_n
let vg1_max = {$tran_plot}.vg1_max_n
let vo_min = {$tran_plot}.vo_min_n
let vo_max = {$tran_plot}.vo_max_n
let nb_min = {$tran_plot}.nb_min_n
let nb_max = {$tran_plot}.nb_max_n
let q_r1_fc = {$tran_plot}.q_r1_n
let q_s2e_fc = {$tran_plot}.q_s2e_n
let q_s1e_fc = {$tran_plot}.q_s1e_n
let q_junction_fc = {$tran_plot}.q_junction_n
let ij_peak = {$tran_plot}.ij_peak_n
set numdgt=12
set width=1000
set height=100000
echo "int1_fullscale table"
print period_k vin vdac x1 vg1_min vg1_max vo_min vo_max nb_min nb_max q_r1_fc q_s2e_fc q_s1e_fc q_junction_fc ij_peak
echo "int1_fullscale done"
.endc
.end
