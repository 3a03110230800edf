* Phase-window step guard, included after benches/clock_guard.inc (it reads the deck's tclk0 and T).
* Every fast event of the circuit follows a clock edge within a few tens of ns: after a rising edge the sequencer's
* flops, p2e and p2 falling, fb2 and p1e and p1 rising (p1 up to 12.4 ns later at ss_cold); after a falling edge
* p1e and p1 falling, the gap chain, pc, the comparator's decision, p2e and p2 rising (p2 up to 32.4 ns later at
* ss_cold; clkgen_tr and cmp_tr). Each source below is a pulse train with the clock's period whose four corners
* are breakpoints 2 ns apart, so the windows 2 to 16 ns after a rising edge and 2 to 40 ns after a falling edge
* hold a breakpoint every 2 ns. ngspice hits every breakpoint, restarts first order after it with at most a tenth
* of the gap to the next one (0.2 ns), and so never lets the step grow past 2 ns while a node of the chain is
* about to flip, however loose the tolerances; the quiet halves keep the long step. Each drives a node of its
* own through 1 kOhm and loads nothing. The soak decides whether a deck keeps it (Attempts, mod's run time).
Vsgr1 sgr1 0 PULSE(0 1m {tclk0 + 2n} 2n 2n 2n {T})
Rsgr1 sgr1 0 1k
Vsgr2 sgr2 0 PULSE(0 1m {tclk0 + 10n} 2n 2n 2n {T})
Rsgr2 sgr2 0 1k
Vsgf1 sgf1 0 PULSE(0 1m {tclk0 + T/2 + 2n} 2n 2n 2n {T})
Rsgf1 sgf1 0 1k
Vsgf2 sgf2 0 PULSE(0 1m {tclk0 + T/2 + 10n} 2n 2n 2n {T})
Rsgf2 sgf2 0 1k
Vsgf3 sgf3 0 PULSE(0 1m {tclk0 + T/2 + 18n} 2n 2n 2n {T})
Rsgf3 sgf3 0 1k
Vsgf4 sgf4 0 PULSE(0 1m {tclk0 + T/2 + 26n} 2n 2n 2n {T})
Rsgf4 sgf4 0 1k
Vsgf5 sgf5 0 PULSE(0 1m {tclk0 + T/2 + 34n} 2n 2n 2n {T})
Rsgf5 sgf5 0 1k
