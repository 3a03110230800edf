* Clock-edge step guard, included after a deck's clock source Vclkp (it reads the deck's tclk0 and T).
* ngspice 45 sets a PULSE source's next breakpoint by folding the time into the period with floor(); where
* (t - td)/per lands an ulp under an integer at an edge, the source asks for no breakpoint at that edge's end, and
* the first step after the edge is a tenth of the step before it: 10 ns after a quiet half at a 100 ns step limit,
* one step across the 1 ns edge, the kit clock buffer and the sequencer's flops. Newton then ran away on those
* nodes (PSP has no voltage limiting) and the run stopped (mod at ss_cold, 499.375 us; clkgen alone at ss_cold,
* 197.5 us: both first failed steps end 10 ns after the edge; Design failures, whole circuit). This second source
* has the clock's period and edges 0.3 ns later, so each clock edge has breakpoints 0.3 and 0.6 ns after its start
* (rising) or 0.4 and 0.1 ns before it (falling) from a source whose fold rounds independently. It drives a node of
* its own through 1 kOhm and loads nothing.
Vgck gck 0 PULSE(0 1m {tclk0 + 0.3n} 0.3n 0.3n {T/2 - 1n} {T})
Rgck gck 0 1k
