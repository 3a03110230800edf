.subckt ashmod vdd vss vin vcm vrefp vrefn ibias clk en bs valid
* sequencer (kit cells): bias on at once, reset 16 cycles, valid 16 cycles later, bs register
xctrl  vdd vss clk en y bias_en rst rsh valid bs ashmod_ctrl
* the analog core with the clock generator
xcore  vdd vss vin vcm vrefp vrefn ibias clk y bias_en rst rsh ashmod_core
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
