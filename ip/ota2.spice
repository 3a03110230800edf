.subckt ota2 vdd vss inp inm out ib en
* --- local complement of en ---
XMi1 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u         $ short: 1.7e-11 A/um off at tt (L 0.13 table, Vgs 0)
XMi2 enb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u         $ short, minimum width: slow control, no speed needed
* --- bias diode and power-down pull-up ---
XMsd sd enb vdd vdd sg13_lv_pmos w=1u l=0.13u           $ series switch, same W/I as XMs5: equal drops, no mirror error
XMb ib ib sd vdd sg13_lv_pmos w=4u l=2u ng=2            $ diode 0.25 uA, 62 nA/um at L 2: gm/ID 22.5, Vsg 0.36 V (tt table), 0.44 V (ss_cold table)
XMpu ib en vdd vdd sg13_lv_pmos w=0.3u l=0.13u          $ en=0: mirror gate to vdd (short device: off when en=1)
* --- first stage ---
XMs5 s5 enb vdd vdd sg13_lv_pmos w=1u l=0.13u           $ series switch, Vsg = vdd: strong inversion, ~1 mV drop at 0.25 uA (equal in XMsd)
XM5 tail ib s5 vdd sg13_lv_pmos w=4u l=2u ng=2          $ tail 1x = 0.25 uA; ~0.2 V Vsd left at ss_cold (pair sources at 0.88 V, ota2_ac op point)
XM1 d1 inm tail tail sg13_lv_pmos w=10u l=1u ng=2       $ pair, 12.5 nA/um at L 1: gm/ID 30 (tt table), 39 (ss_cold), 24 (ff_hot); Vsg 0.38 V ss_cold; gm/gds ~580
XM2 n1 inp tail tail sg13_lv_pmos w=10u l=1u ng=2       $ pair, equal to XM1; well tied to the source: no body effect, headroom at ss_cold
XM3 d1 d1 vss vss sg13_lv_nmos w=0.3u l=4u              $ mirror diode, ~400 nA/um at L 4: Vgs 0.19 V ff_hot, 0.38 V ss_cold (ota2_ac op); lifts XM4 off the knee at ff_hot
XM4 n1 d1 vss vss sg13_lv_nmos w=0.3u l=4u              $ mirror output = XM3; NMOS gm/gds sets the gain: 30 at L 2, 38 at L 5 (tt table, 400 nA/um), L 4 between
* --- second stage ---
XMs7 s7 enb vdd vdd sg13_lv_pmos w=3u l=0.13u           $ series switch, 3x XMs5 for 3x current: equal drop
XM7 out ib s7 vdd sg13_lv_pmos w=12u l=2u ng=6          $ stage-2 load 3x = 0.75 uA, same density as XMb; Vsd >= 0.4 V at out = 0.65 V, ss_cold
XM6 out n1 vss vss sg13_lv_nmos w=1.8u l=4u ng=6        $ stage-2 gm, 6 fingers of XM3 at 6x current: same density, no systematic offset (0.13 mV, ff_hot)
* --- compensation: Miller Cc with nulling resistor ---
XRz n1 nz vss rppd w=0.5u l=24u b=15                    $ ~200 kOhm (260 Ohm/sq, 395 um): > 1/gm6 at every corner (85 k tt, 72 k ss_cold, 105 k ff_hot), zero in the LHP
XCc nz out cap_cmim w=20u l=20u                         $ 0.6 pF: GBW = gm1/(2 pi Cc) ~1 MHz tt; bottom plate on out (low impedance)
* --- power-down gate clamps ---
XMpd1 d1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u        $ en=0: NMOS mirror gate to vss
XMpd2 n1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u        $ en=0: XM6 gate to vss
.ends ota2
