# Attempts: mod's run time (aim 10 minutes a run with eight at once; CI at most 30 minutes)

Best figure so far: 34.8 to 36.0 minutes a whole mod run with eight at once, CI 47.9 minutes with three of its
eleven mod runs stopped early (CI of dd7366f, schematic). With every run whole, eleven mod runs of 35 minutes on
eight cores take two waves: about 70 minutes of sign-off. The aim needs mod about 3.5 times faster.

Where the time goes (Design notes, whole circuit, run time): 3.35 ms a Newton iteration, 92 % of it evaluating
the devices (about 730 PSP instances, 400 of them in the sequencer's 27 kit cells, 208 in clkgen), 3.7 iterations a
time point, about 730 time points a period, 570 of them in the 60 ns after the two clock edges.

## 1. A longer step limit (first cut and commit b17077e)

What: tmax 500 ns in place of 100 ns for the quiet part of each half. Figure: a copy of mod at tt cut at 190 us
took 114 s against 120 s (5 % less). Why it fails: the quiet halves hold about 150 of the 730 time points a
period; the edges cost the rest. A longer limit also lets the step grow larger into the next edge.

## 2. The sequencer as its RTL in d_cosim (commit cd09333, benches/ctrl_cosim.inc)

What: rtl/ashmod_ctrl.sv in Icarus through d_cosim, bridges with 1 ns edges into kit buffer cells, in place of
the 27 kit cells. Figure: the same 190 us copy took 89.5 s against 120 s (a quarter less): an iteration costs 2.2
times less, but the bridges near each event double the time points (17828 against 9710). Why it fails: a quarter
is not a factor of 3.5; and by the architecture (Verification), the kit-cell stop had to be cured, not bypassed,
since pd, which keeps the kit cells, stopped too.

## 3. Looser tolerances (commit cd09333's circuit, this landing's scratch runs)

What: trtol 20 and 50, reltol 3e-4, and both, on scratch copies of mod at tt (the kit's models, one thread a run).
Figures, copies cut at 190 us (still in reset; five at once): 140 s at the default tolerances, 128 s with trtol 20,
100 s with trtol 50, 115 s with reltol 3e-4, 83 s with reltol 3e-4 and trtol 20 (1.7 times faster). Why it fails:
copies cut at 520 us (six at once) stopped in four of six runs, at the default tolerances (366.6 us) as well as
looser ones (trtol 50: 421.3 us; reltol 3e-4 with trtol 50: 405.6 us; with trtol 20 and a 300 ns limit: 452.5 us);
and with the scratch model that counts Newton attempts whose nodes run away (Design failures, whole circuit) and
the 1 fF floor, trtol 20 had 174 such attempts in 520 us and trtol 20 with reltol 3e-4 had 386 (largest 1840 V),
against 25 in 400 us at the default trtol. Larger steps into the clock edges are what make the runs stop; the
options stay at gear, reltol 1e-4 and the default trtol.

## What is left

The cost is in evaluating PSP at every iteration for every device, about half of them in the kit cells that switch
only at the clock edges. What could still be tried: fewer transistors in clkgen (208 for a two-phase generator),
a sequencer with fewer flops, and a shorter mod (the 128 bits and the wait for valid are fixed by the
specification; the supply ramp and the 16 reset periods are not).
