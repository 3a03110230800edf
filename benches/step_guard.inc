* Phase-window step guard, included after benches/clock_guard.inc (it reads the deck's tclk0 and T).
* Every fast event of the circuit follows a clock edge within a few tens of ns: after a rising edge the sequencer's
* flops, p2e and p2 falling, fb2 and p1e and p1 rising (p1 up to 12.4 ns later at ss_cold); after a falling edge
* p1e and p1 falling, the gap chain, pc, the comparator's decision, p2e and p2 rising (p2 up to 32.4 ns later at
* ss_cold; clkgen_tr and cmp_tr). Each source below is a pulse train with the clock's period whose four corners
* are breakpoints: 1 ns apart from 2 to 17 ns after a falling edge, where p1 falls, the gap chain starts and the
* comparator regenerates, and 2 ns apart from 18 to 40 ns after it and from 2 to 16 ns after a rising edge.
* ngspice hits every breakpoint and restarts first order with at most a tenth of the gap to the next one, so the
* step never grows past the spacing while a node of the chain is about to flip, however loose the tolerances;
* the quiet halves keep the long step. With 2 ns spacing after the falling edge, mod with the extracted int1
* stopped at tt at 210.321 us, 8.7 ns after a falling edge, while outp and outn regenerated and g1_2 crossed
* mid-rail, after steps of 0.05 to 0.38 ns (Design failures, whole circuit). Each source drives a node of its own
* through 1 kOhm and loads nothing. The soak decides whether a deck keeps it (Attempts, mod's run time).
Vsgr1 sgr1 0 PULSE(0 1m {tclk0 + 2n} 2n 2n 2n {T})
Rsgr1 sgr1 0 1k
Vsgr2 sgr2 0 PULSE(0 1m {tclk0 + 10n} 2n 2n 2n {T})
Rsgr2 sgr2 0 1k
Vsgc1 sgc1 0 PULSE(0 1m {tclk0 + T/2 + 2n} 1n 1n 1n {T})
Rsgc1 sgc1 0 1k
Vsgc2 sgc2 0 PULSE(0 1m {tclk0 + T/2 + 6n} 1n 1n 1n {T})
Rsgc2 sgc2 0 1k
Vsgc3 sgc3 0 PULSE(0 1m {tclk0 + T/2 + 10n} 1n 1n 1n {T})
Rsgc3 sgc3 0 1k
Vsgc4 sgc4 0 PULSE(0 1m {tclk0 + T/2 + 14n} 1n 1n 1n {T})
Rsgc4 sgc4 0 1k
Vsgf3 sgf3 0 PULSE(0 1m {tclk0 + T/2 + 18n} 2n 2n 2n {T})
Rsgf3 sgf3 0 1k
Vsgf4 sgf4 0 PULSE(0 1m {tclk0 + T/2 + 26n} 2n 2n 2n {T})
Rsgf4 sgf4 0 1k
Vsgf5 sgf5 0 PULSE(0 1m {tclk0 + T/2 + 34n} 2n 2n 2n {T})
Rsgf5 sgf5 0 1k
