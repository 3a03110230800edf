.subckt bias vdd vss ibias en ib1 ib2
* local complement of en; short devices so the off one leaks only pA
XMI1 enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ inverter, minimum length, no static current
XMI2 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ inverter, minimum length
* power-down clamp of the reference pin (R7)
XMPD ibias enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ short: off it leaks pA; on, the 1 uA drops a few mV
* reference branch: cascode gate ibias, RB, bottom diode ng
* Wide-swing cascode: a lone 1u/8u sg13_lv NMOS moves its current 13 % from Vds 0.3 to 0.8 V (tt op point),
* so the bottom drains of reference and outputs are held at the same ~0.15 V
XRB ibias ng vss rppd w=0.5u l=40u b=4 $ ~100 kohm (260 ohm/sq, ~400 sq): 1 uA x RB puts the bottom drains at ~0.16 V (tt)
XMCD ng ibias cd vss sg13_lv_nmos w=8u l=2u ng=4 $ reference cascode, 4 units of XMC1/XMC2
XMD cd ng sd vss sg13_lv_nmos w=4u l=5u ng=4 $ reference bottom, 4 units of 1u/5u; tt table L 5: 0.25 uA/um at gm/ID 17, Vgs 0.26
XSD sd en vss vss sg13_lv_nmos w=4u l=0.13u ng=4 $ series switch, 4 units of XS1: same drop as the outputs
* output 1: XMO1 carries ib1
XMO1 o1 ng s1 vss sg13_lv_nmos w=1u l=5u ng=1 $ one unit: 0.25 uA; gm/ID 17 (tt table L 5), 5 um2 for matching
XMC1 ib1 ibias o1 vss sg13_lv_nmos w=2u l=2u ng=1 $ cascode, 0.125 uA/um: gm/ID 26, Vgs 0.20 (tt table L 2)
XS1 s1 en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ short series switch, cuts the branch at en = 0
* output 2: XMO2 carries ib2
XMO2 o2 ng s2 vss sg13_lv_nmos w=1u l=5u ng=1 $ one unit: 0.25 uA, as XMO1
XMC2 ib2 ibias o2 vss sg13_lv_nmos w=2u l=2u ng=1 $ cascode
XS2 s2 en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ short series switch
XCw1 ibias vss cparasitic c=5f $ wire load, cascode gate line
XCw2 ng vss cparasitic c=5f $ wire load, mirror gate line
XCw3 ib1 vss cparasitic c=10f $ wire load, line to ota1
XCw4 ib2 vss cparasitic c=10f $ wire load, line to ota2
.ends bias
