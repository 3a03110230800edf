# Attempts: mod's run time (aim 10 minutes a run with eight at once; CI at most 30 minutes)

Met with attempt 9: 6.8 to 8.2 minutes a whole mod run with eight at once, pd 7.2 to 7.4 minutes, the sign-off
893 s and 104 CPU-minutes (CI of a51b763, schematic: the short clock chains, the d_cosim sequencer and trtol 20 with
reltol 3e-4 under the phase-window step guard). Before attempt 9: 16.3 to 17.1 minutes, 1995 s and 215 CPU-minutes
(CI of ab79f66); before attempts 4 and 7: 32 to 35 minutes a run, CI 67.8 minutes and about 420 CPU-minutes (CI of
25f4f10).

Where the time went before attempts 4 to 8 (Design notes, whole circuit, run time): 3.35 ms a Newton iteration, 92 % of it evaluating
the devices (about 730 PSP instances, 400 of them in the sequencer's 27 kit cells, 208 in clkgen), 3.7 iterations a
time point, about 730 time points a period, 570 of them in the 60 ns after the two clock edges.

## 1. A longer step limit (first cut and commit b17077e)

What: tmax 500 ns in place of 100 ns for the quiet part of each half. Figure: a copy of mod at tt cut at 190 us
took 114 s against 120 s (5 % less). Why it fails: the quiet halves hold about 150 of the 730 time points a
period; the edges cost the rest. A longer limit also lets the step grow larger into the next edge.

## 2. The sequencer as its RTL in d_cosim (commit cd09333, benches/ctrl_cosim.inc)

What: rtl/ashmod_ctrl.sv in Icarus through d_cosim, bridges with 1 ns edges into kit buffer cells, in place of
the 27 kit cells. Figure: the same 190 us copy took 89.5 s against 120 s (a quarter less): an iteration costs 2.2
times less, but the time points doubled (17828 against 9710; the cause, found later, is ngspice's trtol cut
for XSPICE devices, attempt 7). Why it fails: a quarter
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

## 4. The clock generator with short chains (commit 63565ab)

What: clkgen's slow stages cut from 22 to 9: one for each lead, six for the gap after p1, in which the comparator
decides, and one for the gap after p2 (Design notes, clkgen). A first cut had four gap stages (7 in all); the
review of the change asked for six (review table, C1). Figures (schematic, tt, one thread a run, the four-stage
cut): a copy of mod cut at 345 us took 332 s against 439 s with the old clkgen, side by side (1.32 times); a copy
cut at 190 us took 202 s against 216 s (1.07 times, because most of that copy is the supply ramp and the clock
before enable). Time points a period, 60 to 190 us: 641 against 781. The 10 to 60 ns after the edges fell from
about 330 points a period to about 140, but the fast edges now fall closer together and the first 10 ns after
each edge took more. On clkgen_tr the six-stage cell takes 1252 points a period at tt against 1230 for the
four-stage one. Kept.

## 5. Looser tolerances on the guarded decks (commit 63565ab)

What: trtol 20 and reltol 3e-4, alone and together, on the decks with the clock guard and the 1 fF floor.
Figures, copies of mod at tt cut at 190 us, run side by side on one machine (seconds of wall time with four to
seven other runs going): on the old circuit 216 s at the defaults, 185 s with trtol 20, 189 s with reltol 3e-4,
153 s with both (1.41 times); on the short-chain clkgen 202 s at the defaults and 132 s with both (1.54 times),
641 against 351 time points a period. With the d_cosim sequencer (attempt 7) the cut copy took 64.4 s against
77.9 s at the defaults. Why it fails: whole runs of mod at the three corners with both (four-stage clkgen, the
2u/0.4u comparator, d_cosim) ran 9 minutes at tt and ss_cold, three at once, but ff_hot stopped at 1257.19 us,
within a few ns after a falling clock edge (Design failures, whole circuit). Withdrawn: mod keeps trtol 7 and
reltol 1e-4.

## 6. A longer step limit with the looser tolerances (commit 63565ab)

What: tmax 300 ns and 500 ns in place of 100 ns, with trtol 20 and reltol 3e-4, on the short-chain clkgen.
Figures (the same 190 us copy): 300 ns, 121 s against 132 s (1.08 times), whole; 500 ns, stopped at 132.194 us,
6.5 ns after a falling clock edge, where the comparator decides. Why it fails: little gain for 300 ns, and the
longer limit lets the step grow into the decision. Withdrawn: the limit stays 100 ns.

## 7. The sequencer as its RTL in d_cosim, without XSPICE's trtol cut (commit 63565ab)

What: mod runs rtl/ashmod_ctrl.sv in d_cosim (benches/ctrl_cosim.inc) in place of the 27 kit cells. The doubled
time points of attempt 2 came from ngspice itself: with any XSPICE A device in a circuit it cuts trtol from 7 to
1 ('Reducing trtol to 1 for xspice A devices' in the log) unless the variable xtrtol is set. mod sets xtrtol
with trtol. The earlier view also clocked the RTL twice on some clock edges (Design failures, whole circuit).
Figures (the 190 us copy at tt, side by side, old clkgen): the cosim view at trtol 7 took the same time points
as the kit cells (13409 against 13431) in 94.7 against 253.5 CPU-seconds (2.68 times); whole runs at tt, 1210
against 3014 CPU-seconds (2.49 times), both rst on edge 16, valid on edge 32, 80 of 128 ones, every bs edge on
the kit cells' clock edge within 0.27 ns (these with 0.2 ns bridge edges; the kept view has 1 ns edges, about
1 % more time points a period). With the short-chain clkgen (the first comparator), 77.9 s at the
default tolerances and 64.4 s with trtol 20 and reltol 3e-4, against 262.6 s for today's mod in the same wave
(3.37 and 4.08 times). Kept.

## 8. Milder step control (commit 63565ab's circuit, copies only)

What: reltol 2e-4 (trtol 7), and separately a 300 ns step limit, on the circuit of 63565ab (six gap stages, the
faster comparator that was later withdrawn, d_cosim). Figures, the 190 us copy at tt, three side by side (CPU
seconds, since the machine was oversubscribed): 78.8 s at trtol 7 and reltol 1e-4, 66.8 s with reltol 2e-4 (1.18 times; 545 against 658 time points a period),
68.7 s with the 300 ns limit (1.15 times; 575 points a period). Not kept: no soak of either ran in this landing,
and the looser settings of attempts 5 and 6 stopped mod. They are the next step, each with its own soak.

## 9. Looser tolerances under a phase-window step guard (commit 1424903)

What: the stops of the looser settings in attempts 5 and 6 and the pd stop of the soak of b054299 fell within
about 10 ns after a falling clock edge, where p1 falls, the gap chain starts, pc rises and the comparator decides:
steps had grown while a node of that chain was about to flip. benches/step_guard.inc puts pulse trains with the
clock's period beside the clock, whose corners are breakpoints 2 ns apart from 2 to 16 ns after each rising edge
and 2 to 40 ns after each falling edge (p2 rises up to 32.4 ns after the falling edge at ss_cold). ngspice hits each
breakpoint and restarts first order with at most a tenth of the gap, so no step in those windows exceeds 2 ns
whatever the tolerances. Under it, mod runs at trtol 20 (xtrtol 20) and reltol 3e-4 with a 300 ns step limit; pd
keeps its own options and takes the guard.

Figures (schematic; whole mod runs from the deck that `signoff sim` writes, /usr/bin/time, CPU-seconds user; one
thread a run; runs of one wave side by side on one machine):
- Wave 1, seven whole runs at tt at once: today's mod (trtol 7, reltol 1e-4, 100 ns) 660.3 s, 137876 time points
  and 482829 iterations; reltol 2e-4 551.0 s (1.20 times); a 300 ns limit 604.7 s (1.09); both 527.8 s (1.25);
  trtol 20 with reltol 3e-4 430.2 s (1.53); both of attempt 8 with a first guard (2 to 24 ns after the falling
  edge only) 534.9 s; trtol 20 with reltol 3e-4 and that guard 417.8 s (1.58), 80268 points, 9986 of them
  rejected against 29542.
- Wave 2, seven whole runs at once: trtol 20, reltol 3e-4, 300 ns with a 2 ns guard (2 to 8 ns after the rising
  and 2 to 32 ns after the falling edge) 343.3 / 364.9 / 383.9 s at tt / ss_cold / ff_hot; with a 1 ns guard
  402.6 / 382.6 / 403.9 s; the 1 ns guard with a 1 us limit 384.8 s at tt. Every run whole, 80 or 81 ones.
- Wave 3, the kept deck (guard to 16 and 40 ns) with four pd runs, seven at once: 328.0 / 349.9 / 378.2 s at tt /
  ss_cold / ff_hot (about 1.9 to 2.0 times wave 1's 660.3 s at tt), 80 of 128 ones at each, rst 249.99 us and
  valid 499.99 us after en, x1's mean 17.42 / 19.48 / 17.69 mV above vcm (17.46 mV at tt before).
- Side by side, with the soak of 1424903 on the machine (twelve to fourteen runs on eight cores): whole runs at tt,
  682.3 against 396.7 CPU-seconds (1.72 times; wall 1006 against 653 s); copies cut at 190 us, 68.8 against
  52.3 (1.32 times: that copy is mostly the supply ramp and the reset, before the phases that the looser
  tolerances speed up).
- Time points a period, 600 to 2500 us at tt: 361 against 636. Of the 361, about 150 fall in the first 10 ns after
  the edges, 130 from 10 to 60 ns, and 56 in the quiet halves.
- A 1 us limit in place of 300 ns on copies cut at 700 us: 331 against 361 points a period but 130.1 against
  129.3 CPU-seconds; not taken.
- pd at ss_cold with en moved 3 ns, the soak's stop: the copy without the guard stopped at 401.571 us as in the
  soak; with the 2 ns guard, with a 1 ns guard, and (a scratch circuit, not kept) with 10 fF on p1d it ran whole.
  pd at tt took 424.2 CPU-seconds with the guard against 405.5 without, the same figures (8.61 nA, 0.395 mV,
  3.90 uA).

Kept: the soak of 1424903 (`make soak PART=decks`, doc/soak.md) ran 30 runs and 64.38 simulated ms with no stop
(95 % upper bound 0.047 a ms), mod at the three corners, with en moved 3 ns, and on the 8 samples of seed 1 and of
seed 2; pd at the three corners and with en moved, the copy that stopped before among them. Mod's runs took 7.2 to
11.6 minutes of wall time there (eight to fourteen runs on eight cores; the samples ran nine at once), against
14.9 to 20.5 in the soak of b054299. Ones density 0.617 to 0.633 (79 to 81 of 128).

## What is left

About 360 time points a period remain: about 150 in the first 10 ns after the edges (the clock buffer, the
sequencer's outputs, clkgen's latches and drivers, the comparator), 130 from 10 to 60 ns (the gap chain and the
guard's breakpoints), and 56 in the quiet halves. Of the devices that every iteration evaluates, clkgen is the
largest group (141 of about 280 MOS). Should the extracted int1 or a slower machine push mod past its 10 minutes,
a clock generator with fewer devices is the next step.

## 10. pd at mod's step control (commit ab029fc's circuit, copies only)

With the sequencer as the stock flow's final netlist (fill cells, a clock tree and port buffers), pd took 10.4 to
10.6 minutes a run in CI of ab029fc, against 6.7 to 7.2 in CI of 02c76a6, and the CI took 1958 s. pd keeps a 30 ns
step limit and the sign-off's tolerances. What: trtol 20, reltol 3e-4 and a 300 ns limit, as mod runs, under the
same phase-window guard. Figures (signoff sim, three corners at once): every run stopped, ss_cold at 3.71 us in
the supply ramp, ff_hot at 362.5 us (xben.net1, the bench's en buffer) and tt at 456.3 us. pd has no guard for the
supply ramp, and its clock-held windows see the sequencer's cells switch without the clock's breakpoints. Withdrawn.

## 11. pd with a 100 ns limit and mod's supply-ramp guard (commit ab029fc's circuit, copies only)

What: the step limit from 30 to 100 ns, with mod's pulse-train guard from 2 to 7 us of the supply ramp, the
tolerances unchanged. Figures, four runs side by side: 505.1 CPU-seconds at tt against 578.1 for pd as it stands
(1.14 times), 522.6 at ss_cold and 514.1 at ff_hot, every run whole, the figures within 0.05 % (i_pd 10.532 against
10.536 nA at tt). Not kept: the gain (about 1.2 minutes on the critical path of CI) does not bring CI under its
30 minutes alone, and it would need a soak of its own before CI.
