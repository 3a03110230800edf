# Attempts: mod's run time (aim 10 minutes a run with eight at once; CI at most 30 minutes)

Best figure so far: 16.3 to 17.1 minutes a whole mod run with eight at once, the sign-off 1995 s and 215
CPU-minutes (CI of ab79f66, schematic: the short clock chains and the d_cosim sequencer of attempts 4 and 7).
Before them: 32 to 35 minutes a run, CI 67.8 minutes and about 420 CPU-minutes (CI of 25f4f10). The aim needs
mod about 1.7 times faster again.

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

## What is left

About 650 time points a period remain at the kept tolerances (360 with the looser ones of attempt 5). Each fast
edge costs 30 to 70 of them: the clock edge, the phases, the comparator's decision and the integrators' switches.
The 100 ns step limit holds about 150 in the quiet halves. Of the devices that every iteration evaluates, clkgen
is now the largest group (141 of about 270 MOS). Next: the milder step control of attempt 8 with a soak, and a
clock generator with fewer devices.
