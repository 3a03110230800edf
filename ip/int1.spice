.subckt int1 vdd vss vin vcm vrefp vrefn p1 p1b p1e p1eb p2 p2b p2e p2eb dpb dn rst rsh ib en vo vof

* --- OTA: inp is the reference side (vcm), inm the virtual ground vg1 ---
xota vdd vss vcm vg1 vo ib en ota1

* --- capacitors (cap_cmim 1.5 fF/um2; PLUS = top plate) ---
* Ci1 and Cs1 are drawn from one 0.5 pF unit, 18.2 x 18.2 um (496.9 fF area + 2.9 fF edge), and are written unit by
* unit as the layout has them (one cmim holds at most 5625 um2, MIM.g).
* Ci1 10.0 pF: 20 units; top plates on vg1 (least parasitic on the virtual ground), bottom plates on vof
XCi1_1 vg1 vof cap_cmim w=18.2u l=18.2u
XCi1_2 vg1 vof cap_cmim w=18.2u l=18.2u
XCi1_3 vg1 vof cap_cmim w=18.2u l=18.2u
XCi1_4 vg1 vof cap_cmim w=18.2u l=18.2u
XCi1_5 vg1 vof cap_cmim w=18.2u l=18.2u
XCi1_6 vg1 vof cap_cmim w=18.2u l=18.2u
XCi1_7 vg1 vof cap_cmim w=18.2u l=18.2u
XCi1_8 vg1 vof cap_cmim w=18.2u l=18.2u
XCi1_9 vg1 vof cap_cmim w=18.2u l=18.2u
XCi1_10 vg1 vof cap_cmim w=18.2u l=18.2u
XCi1_11 vg1 vof cap_cmim w=18.2u l=18.2u
XCi1_12 vg1 vof cap_cmim w=18.2u l=18.2u
XCi1_13 vg1 vof cap_cmim w=18.2u l=18.2u
XCi1_14 vg1 vof cap_cmim w=18.2u l=18.2u
XCi1_15 vg1 vof cap_cmim w=18.2u l=18.2u
XCi1_16 vg1 vof cap_cmim w=18.2u l=18.2u
XCi1_17 vg1 vof cap_cmim w=18.2u l=18.2u
XCi1_18 vg1 vof cap_cmim w=18.2u l=18.2u
XCi1_19 vg1 vof cap_cmim w=18.2u l=18.2u
XCi1_20 vg1 vof cap_cmim w=18.2u l=18.2u
* Cs1 1.00 pF: 2 units; top plates on the vg1 side (nb), bottom plates on the driven side (na)
XCs1_1 nb na cap_cmim w=18.2u l=18.2u
XCs1_2 nb na cap_cmim w=18.2u l=18.2u

* --- input switch S1: transmission gate on p1/p1b, low-Vth moderate-length devices (L = 0.5 um; the long-
* device threshold roll-off gives ss_cold Vth ~0.35 V N, ~0.45 V P). Widths set for Ron <= 0.5 MOhm over
* vin 0.1-0.9 V at ss_cold (R5): the NMOS carries the low half, the PMOS the high half. Its leakage meets
* only driven nodes (vin, na). ---
XS1n vin p1 na vss sg13_lv_nmos w=2u l=0.5u ng=1
XS1p vin p1b na vdd sg13_lv_pmos w=4u l=0.5u ng=1

* --- DAC switches (p2, selected by y through clkgen): short devices, Vgs ~ vdd - 0.1 V on both ---
XSdp vrefp dpb na vdd sg13_lv_pmos w=1u l=0.13u ng=1
XSdn vrefn dn na vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* --- right-plate switches: short narrow NMOS, W/L = 3 (R4) ---
XS1e vcm p1e nb vss sg13_lv_nmos w=0.45u l=0.15u ng=1
* the p2e device is on while stab1 holds vg1 through 1 GOhm: minimum gate area (W/L 3 at L 0.13) cuts its gate
* leakage into vg1 (~9 pA at ff_hot for W 0.45 L 0.15)
XS2e vg1 p2e nb vss sg13_lv_nmos w=0.39u l=0.13u ng=1

* --- reset T-switch (R1): series pair on rst, middle node nm shunted to vcm on rsh ---
XR1 vg1 rst nm vss sg13_lv_nmos w=0.45u l=0.15u ng=1
XR2 nm rst vof vss sg13_lv_nmos w=0.45u l=0.15u ng=1
XRsh nm rsh vcm vss sg13_lv_nmos w=0.45u l=0.15u ng=1

.ends int1
