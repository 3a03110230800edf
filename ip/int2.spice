.subckt int2 vdd vss x1 vcm vrefp vrefn p1 p1b p1e p1eb p2 p2b p2e p2eb dpb dn rst rsh ib en vo vof
* --- OTA: inp = vcm (reference), inm = vg2 (virtual ground) ---
xota vdd vss vcm vg2 vo ib en ota2
* --- capacitors: 0.05 pF units of cap_cmim 5.72 x 5.72 um (1.5 fF/um2 area + 40 aF/um edge = 50.0 fF) ---
* top plates (PLUS) on the switched right node nr and on vg2; bottom plates on the driven left nodes and vof
XCs1 nr na cap_cmim w=5.72u l=5.72u                     $ Cs2 unit 1 of 5
XCs2 nr na cap_cmim w=5.72u l=5.72u                     $ Cs2 unit 2 of 5
XCs3 nr na cap_cmim w=5.72u l=5.72u                     $ Cs2 unit 3 of 5
XCs4 nr na cap_cmim w=5.72u l=5.72u                     $ Cs2 unit 4 of 5
XCs5 nr na cap_cmim w=5.72u l=5.72u                     $ Cs2 unit 5 of 5
XCd1 nr nb cap_cmim w=5.72u l=5.72u                     $ Cd2: one unit (b2 = 1/10)
XCi1 vg2 vof cap_cmim w=5.72u l=5.72u                   $ Ci2 unit 1 of 10
XCi2 vg2 vof cap_cmim w=5.72u l=5.72u                   $ Ci2 unit 2 of 10
XCi3 vg2 vof cap_cmim w=5.72u l=5.72u                   $ Ci2 unit 3 of 10
XCi4 vg2 vof cap_cmim w=5.72u l=5.72u                   $ Ci2 unit 4 of 10
XCi5 vg2 vof cap_cmim w=5.72u l=5.72u                   $ Ci2 unit 5 of 10
XCi6 vg2 vof cap_cmim w=5.72u l=5.72u                   $ Ci2 unit 6 of 10
XCi7 vg2 vof cap_cmim w=5.72u l=5.72u                   $ Ci2 unit 7 of 10
XCi8 vg2 vof cap_cmim w=5.72u l=5.72u                   $ Ci2 unit 8 of 10
XCi9 vg2 vof cap_cmim w=5.72u l=5.72u                   $ Ci2 unit 9 of 10
XCi10 vg2 vof cap_cmim w=5.72u l=5.72u                  $ Ci2 unit 10 of 10
* --- p1: left plates ---
XS1n na p1 x1 vss sg13_lv_nmos w=0.5u l=0.5u            $ TG on x1 = 0.35..0.65 V: L 0.5 NMOS conducts at Vgs 0.43 (ss_cold table: 0.31 V for 0.1 uA/um)
XS1p na p1b x1 vdd sg13_lv_pmos w=0.5u l=0.5u           $ TG PMOS half: Vsg = x1 covers the upper range
XS3 nb p1 vcm vss sg13_lv_nmos w=0.5u l=0.5u            $ Cd2 left plate to vcm: Vgs 0.58 V at ss_cold, L 0.5 well on
* --- p2: left plates ---
XS2 na p2 vcm vss sg13_lv_nmos w=0.5u l=0.5u            $ Cs2 left plate to vcm in p2
XS4p nb dpb vrefp vdd sg13_lv_pmos w=0.5u l=0.13u       $ vrefp (0.9 V) when dpb low: Vsg 0.9 V, short PMOS strongly on
XS4n nb dn vrefn vss sg13_lv_nmos w=0.5u l=0.13u        $ vrefn (0.1 V) when dn high: Vgs ~1 V, short NMOS strongly on
* --- right plates (vg side: short narrow NMOS, R4) ---
* Off leakage at Vgs 0 (tt table): 1.7e-11 A/um at L 0.13 against 2.2e-10 at L 0.5 (1.7e-8 at ff_hot): a long
* device on vg2 would leak G*vos each phase
XS5 nr p1e vcm vss sg13_lv_nmos w=0.45u l=0.15u         $ bottom-plate sampling switch, Vgs 0.58 V at ss_cold (W/L 3)
XS6 nr p2e vg2 vss sg13_lv_nmos w=0.45u l=0.15u         $ charge transfer onto vg2, W/L 3
* --- reset T-switch (R1) ---
XR1 vg2 rst nm vss sg13_lv_nmos w=0.45u l=0.15u         $ inner series device on vg2, short narrow (R4)
XR2n nm rst vof vss sg13_lv_nmos w=0.45u l=0.15u        $ outer series device, NMOS half of a TG
XR2p nm rstb vof vdd sg13_lv_pmos w=0.45u l=0.15u       $ outer PMOS half: pulls vof down from a high start (does not touch vg2)
XR3 nm rsh vcm vss sg13_lv_nmos w=0.45u l=0.15u         $ shunt: holds nm at vcm in operation (short: off in reset)
* --- local complement of rst ---
XI1n rstb rst vss vss sg13_lv_nmos w=0.3u l=0.13u       $ short: pA off-leakage at tt
XI1p rstb rst vdd vdd sg13_lv_pmos w=0.3u l=0.13u       $ short, minimum width
* --- wire loads ---
XCw1 vg2 vss cparasitic c=5f                            $ vg2: OTA gate line, switch drains
XCw2 vo vss cparasitic c=10f                            $ vo: line to the comparator and to vof
XCw3 nr vss cparasitic c=3f                             $ right-plate node
.ends int2
