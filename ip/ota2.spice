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
XM1 d1 inm tail tail sg13_lv_pmos w=20u l=2u ng=4       $ pair, 6.25 nA/um at L 2: gm/ID 30 (tt table), 39 (ss_cold), 24 (ff_hot); Vsg 0.38 V ss_cold
XM2 n1 inp tail tail sg13_lv_pmos w=20u l=2u ng=4       $ 40 um2: A_VT 2.2 mV um gives 0.35 mV a device, 0.49 mV the pair; well on the source
XM3a d1 d1 m3 vss sg13_lv_nmos w=0.5u l=10u             $ mirror diode, two L 10 (kit maximum) in series: 0.5 x 20 um, 250 nA/um
XM3b m3 d1 vss vss sg13_lv_nmos w=0.5u l=10u            $ gm/ID 10.6 (tt), Vgs 0.37 V tt, 0.43 V ss_cold, 0.30 V ff_hot: off the knee
XM4a n1 d1 m4 vss sg13_lv_nmos w=0.5u l=10u             $ mirror output = XM3; 10 um2, A_VT 3.9 mV um: 1.74 mV the pair, times
XM4b m4 d1 vss vss sg13_lv_nmos w=0.5u l=10u            $ gm3/gm1 0.35 = 0.61 mV at the input; dW (4 nm) adds 0.38 mV
* --- second stage ---
XMs7 s7 enb vdd vdd sg13_lv_pmos w=3u l=0.13u           $ series switch, 3x XMs5 for 3x current: equal drop
XM7 out ib s7 vdd sg13_lv_pmos w=12u l=2u ng=6          $ stage-2 load 3x = 0.75 uA, same density as XMb; Vsd >= 0.4 V at out = 0.65 V, ss_cold
XM6a out n1 m6 vss sg13_lv_nmos w=3u l=10u ng=6         $ stage-2 gm, 6 fingers of each mirror device at 6x current: same density
XM6b m6 n1 vss vss sg13_lv_nmos w=3u l=10u ng=6         $ and stack, so n1 sits at d1 (no systematic offset); 60 um2 on n1
* --- compensation: Miller Cc with nulling resistor ---
XRz n1 nz vss rppd w=0.5u l=24u b=15                    $ ~200 kOhm (260 Ohm/sq, 395 um): > 1/gm6 at every corner (126 k tt, 104 k ss_cold, 155 k ff_hot), zero in the LHP
XCc nz out cap_cmim w=24.5u l=24.5u                     $ 0.9 pF, bottom plate on out; at 0.6 pF the 60 um2 XM6 and the mirror pole left 54 deg (stab2 hold, ff_hot)
* --- power-down gate clamps ---
XMpd1 d1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u        $ en=0: NMOS mirror gate to vss
XMpd2 n1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u        $ en=0: XM6 gate to vss
.ends ota2
