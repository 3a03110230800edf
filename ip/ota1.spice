* Voltage-buffer compensation after C. Enz, "Single-ended Differential Amplifier Part 2", the two-stage OTA,
* "Mitigating the Effect of the RHP Zero". Figures such as "tt L=5 id/w=2e-8: gm/id 29" read
* build/gmid/<corner>.csv (|Vds| = 0.3 V) at that L and current density.
.subckt ota1 vdd vss inp inm out ib en

* --- local complement of en (short minimum devices: off-leakage ~ pA) ---
XMie enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMiep enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* --- bias: local PMOS diode at ib, 0.25 uA from the bias block ---
* unit PMOS mirror device W=4 L=5 at 0.125 uA: tt L=5 id/w=3.1e-8 -> gm/id 22, gm/gds ~400, |vgs| ~0.37 V
* (ss_cold ~0.45 V): moderate inversion for mirror accuracy, Vdsat ~0.1 V leaves the tail its headroom.
XMpd ib ib vdd vdd sg13_lv_pmos w=8u l=5u ng=2
* power-down: ib (all PMOS mirror gates) pulled to vdd; the bias block stops sinking
XMpu ib en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* --- first stage ---
* tail 0.625 uA = 5 units; short series switch on enb (W=2 L=0.13: ~2 kOhm on, ~1 mV drop)
XMst stail enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMt ntail ib stail vdd sg13_lv_pmos w=20u l=5u ng=5
* input pair: W=22 L=5 (110 um2), 0.31 uA each: tt L=5 id/w=1.4e-8 -> gm/id 26, gm ~8 uS;
* flicker tt svg 5.4e-10 V2um2/Hz -> pair 2*ln(250)*5.4e-10/110 = (7.4 uV)^2 over 1-250 Hz. The area is capped by
* gate leakage: ~0.075 pA/um2 at ff_hot into vg1 (stab1 holds vg1 through a 1 GOhm reset pair: 20 mV limit).
* Bulk on the common source (own n-well) keeps |vgs| ~0.32 V tt, ~0.41 V ss_cold (headroom at vcm 0.5 V).
XM1a n4 inm ntail ntail sg13_lv_pmos w=22u l=5u ng=2
XM1b n1 inp ntail ntail sg13_lv_pmos w=22u l=5u ng=2
* NMOS mirror load W=5 L=15 (75 um2) at 0.31 uA, 9.3e-7 A a square: its vgs (= n1, M4's vds) stays above
* 4 UT at ff_hot (table ff_hot L=10 at that density: vgs ~0.16 V; tt ~0.28 V, gm/id ~14; ss_cold ~0.32 V).
* Flicker: NMOS svg 2.5e-10 is 0.47x the PMOS figure, gm4/gm1 ~0.52: adds 0.52^2*0.47*110/75 = 0.19 of the
* pair's flicker power -> ~8.2 uV total.
XM3 n4 n4 vss vss sg13_lv_nmos w=5u l=15u ng=1
XM4 n1 n4 vss vss sg13_lv_nmos w=5u l=15u ng=1
* power-down pulls on the NMOS gates
XMp4 n4 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMp1 n1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* --- second stage ---
* M2 0.75 uA at L=3 (small gate: C1 stays far below Cc, so the second pole stays at ~gm2/CL), W=2.5 so its vgs
* sits 20-45 mV above the mirror's (n1 > n4 at every corner keeps M4 saturated at ff_hot, where the long
* devices' vgs falls to ~0.15 V); cost ~0.5 mV systematic offset. tt L=2-5, 2.5e-7 A a square: gm/id ~20,
* gm2 ~15 uS, gm/gds ~35.
XM2 out n1 vss vss sg13_lv_nmos w=2.5u l=3u ng=1
* load 0.75 uA = 6 units, short series switch on enb
XMs5 s5 enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM5 out ib s5 vdd sg13_lv_pmos w=24u l=5u ng=6

* --- compensation: follower + Cc ---
* NMOS follower W=20 L=4 at 0.75 uA: long (low threshold, ss_cold L=4 vth 0.28 V against 0.32 V at L=1) and wide
* (deep weak inversion, ~1.5e-7 A a square: tt gm/id ~30, gmf ~22 uS) for the smallest vgs: nf sits at 0.23 V at
* ss_cold with vo = vcm, so the sink stays saturated while vo slews down (W=10 L=1 left it in triode: 0.16 V/us).
XMf vdd out nf vss sg13_lv_nmos w=20u l=4u ng=4
* Cc = 2.0 pF (cap_cmim 1.5 fF/um2, 36.5 x 36.5 um): GBW = gm1/(2 pi Cc) ~0.65 MHz tt;
* top plate on the high-impedance node n1, bottom plate on the follower's low-impedance output.
XCc n1 nf cap_cmim w=36.5u l=36.5u
* follower sink 0.75 uA (6 units) from an NMOS diode at 0.125 uA (unit NMOS W=2 L=5, tt id/w 6e-8 -> gm/id 25):
* falling slew pulls Cc's current (up to the 0.625 uA tail) out through the sink, so the sink exceeds the tail;
* 2 um fingers as the diode's (unequal finger widths gave a 1.5x ratio error through the narrow-width effect)
XMsk nf nb sk vss sg13_lv_nmos w=12u l=5u ng=6
XMssk sk en vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* NMOS bias diode 0.125 uA = 1 PMOS unit, short series switch on enb
XMsb sb enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMb nb ib sb vdd sg13_lv_pmos w=4u l=5u ng=1
XMnd nb nb vss vss sg13_lv_nmos w=2u l=5u ng=1
XMpb nb enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
.ends ota1
