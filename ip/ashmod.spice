.subckt ashmod vdd vss vin vcm vrefp vrefn ibias clk en bs valid
* SEQUENCER ON ITS OWN SUPPLY
* The sequencer's kit cells leak 476 nA at ff_hot with en low (ctrl_pd), so their supply vddc is cut in power-down.
* en_c rises once vddc has passed the AND gate's threshold and falls with en at once: it releases the flops' reset
* and enables the analog blocks.
xenb   enb en vdd vss sg13g2_inv_1
XMh    vddc enb vdd vdd sg13_lv_pmos w=2u l=0.13u       $ header: 13 nA off at ff_hot (27 nA at W 4), ~6 kOhm on
XCd    vddc vss cap_cmim w=26u l=26u                    $ 1 pF holds vddc through a clock edge's charge
xenc   en_c en vddc vdd vss sg13g2_and2_1
* bias_en_c and rst_c are left open: en_c enables the analog blocks, and rst is made from rsh_c below
xctrl  vddc vss clk en_c y bias_en_c rst_c rsh_c valid_c bs_c ready_c ashmod_ctrl

* ISOLATION
* The outputs pass once ready_c (en synchronised, clock edge 2) is high, long after vddc has settled. Opened by en
* at once, rst fell for 1 to 2 ns while vddc rose (Design failures, sequencer). Unpowered outputs float at about
* 0.2 V, and vddc's rise lifts them further, so ready_c is held at vss until en_c is up.
xencb  enb_c en_c vdd vss sg13g2_inv_1
XMcl   ready_c enb_c vss vss sg13_lv_nmos w=0.3u l=0.13u $ clamp
xeni   en_iso en ready_c vdd vss sg13g2_and2_1
xisor  rst rsh_c en_iso vdd vss sg13g2_nand2_1
xisoh  rsh rst vdd vss sg13g2_inv_1
xisov  valid valid_c en_iso vdd vss sg13g2_and2_1
xisos  bs bs_c en_iso vdd vss sg13g2_and2_1

* the analog core with the clock generator
xcore  vdd vss vin vcm vrefp vrefn ibias clk y en_c rst rsh ashmod_core
.ends ashmod

* ashmod_core: everything but the sequencer, which drives bias_en, rst and rsh and reads y.
* Ports: vdd vss vin vcm vrefp vrefn ibias clk y bias_en rst rsh
.subckt ashmod_core vdd vss vin vcm vrefp vrefn ibias clk y bias_en rst rsh
* bias: 1 uA reference -> ib1 (ota1) and ib2 (ota2) sinks, cut in power-down
xbias  vdd vss ibias bias_en ib1 ib2 bias
* phases, comparator strobe and DAC selects; the en gate latch starts them within one period of bias_en
xclk   vdd vss clk bias_en y p1 p1b p1e p1eb p2 p2b p2e p2eb pc dpb dn clkgen
* first integrator: x1 += (Cs1/Ci1)(vin - vdac); vo and vof joined here (the stability bench breaks them)
xint1  vdd vss vin vcm vrefp vrefn p1 p1b p1e p1eb p2 p2b p2e p2eb dpb dn rst rsh ib1 bias_en x1 x1 int1
* second integrator: x2 += (Cs2/Ci2)(x1 - vcm) - (Cd2/Ci2)(vdac - vcm)
xint2  vdd vss x1 vcm vrefp vrefn p1 p1b p1e p1eb p2 p2b p2e p2eb dpb dn rst rsh ib2 bias_en x2 x2 int2
* quantizer: y = (x2 > vcm), decided on pc at the end of p1
xcmp   vdd vss x2 vcm pc y yb cmp
.ends ashmod_core
