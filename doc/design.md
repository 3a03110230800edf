# Ashmod design notes

Every figure here is a simulation with the kit's models made in this work. Until commit b161801 every netlist was
the schematic with estimated wire loads; since then every bench that uses int1 simulates its extracted layout
(capacitance only), and a figure says which.
Block figures come from each block's own bench (benches/*.sp, listed in benches/blocks.toml) and the locked
benches (stab1, stab2, noise1, mod; signoff/ashmod.toml) at the corner named; `make block BENCH=NAME CORNER=C` or
`signoff sim signoff/ashmod.toml NAME --corner C` runs one again. The blocks were designed in three scratch
configurations that listed the same cells and benches; their run folders were not kept.

## Margins at the locked rows

From CI of commit 6766024 (`signoff run signoff/ashmod.toml` on a clean clone, kit models, 1 fF floor on every
node; int1 extracted from its layout in mod, pd, stab1, model and agree, the sequencer in pd as the stock flow's
final netlist without port buffers, every other block schematic). The margin is
the distance from the worst figure to the limit. The schematic figures of CI of ab79f66 are given where they differ.

| row | limit | tt | ss_cold | ff_hot | worst | margin |
|---|---|---|---|---|---|---|
| ones_density (and _tt) | 0.605 to 0.645 | 0.625 | 0.625 | 0.625 | 0.625 | 0.020 (2.6 counts of 128) |
| ones_density_mismatch, 8 samples at tt | 0.605 to 0.645 | 0.625 on 7, 0.633 on sample 5 | | | 0.633 | 0.012 |
| i_active (uA) | at most 10 | 3.92 | | | 3.92 | 6.08 uA |
| i_powerdown (nA) | at most 30 | 9.86 | | | 9.86 | 20.1 nA (9.29 on the synthesised netlist, CI of 02c76a6) |
| i_powerdown_hot, stretch (nA) | at most 300 | | | 721.3 | 721.3 | missed by 421.3 nA (656.8 on the synthesised netlist) |
| bias_settle (%) | at most 2 | 0.00008 | 0.00008 | 0.00008 | 0.00008 | 2 % |
| int_settle (mV) | at most 5 | 0.33 | 0.44 | 0.25 | 0.44 (ss_cold) | 4.56 mV (corners only; 0.54 to 5.50 mV on the 8 samples with ota2's offset, R14, on the schematic circuit of 25f4f10) |
| pm_int1 (deg), extracted | at least 55 | 65.8 | 77.9 | 62.6 | 62.6 | 7.6 deg (schematic, ab79f66: 70.2 / 82.2 / 67.3) |
| pm_int1_hold (deg), extracted | at least 45 | 71.7 | 74.9 | 68.4 | 68.4 | 23.4 deg (schematic: 77.4 / 80.1 / 74.5) |
| pm_int2 (deg) | at least 45 | 97.2 | 109.8 | 90.3 | 90.3 | 45.3 deg |
| pm_int2_hold (deg) | at least 45 | 106.4 | 121.6 | 95.3 | 95.3 | 50.3 deg |
| noise_ota1 (uV) | at most 25 | 8.64 | | | 8.64 | 16.4 uV |
| sndr (dB), model | at least 70 | 76.7 | 77.2 | 75.6 | 75.6 | 5.6 dB |
| sndr_tt, stretch (dB), model | at least 78 | 76.7 | | | 76.7 | missed by 1.3 dB |
| model_agreement | at most 0.016 | 0 | 0 | 0 | 0 | 0.016 (0.625 on transistors and model at each corner) |
| ctrl_bench, ctrl_reset | 0 | 0 and 0 | | | 0 | (logic: RTL, synthesised and routed netlists) |
| ctrl_routed | 0 | 0 | | | 0 | (the stock flow) |
| ctrl_slack_slow / ctrl_slack_fast (ns) | at least 0 | 0.297 / 0.125 | | | 0.125 | 0.125 ns (hold, sync1 to sync2, at the fast Liberty) |

The crossings (doc/crossings.md) leave pm_int1 at 67.5 deg (x_ff_low) and pm_int2 at 90.4 deg (x_ff_low) on the
schematic, inside the margins above; they have not run on the extracted int1.

## Device tables

`make gmid` (scripts/gmid.py) sweeps sg13_lv_nmos and sg13_lv_pmos from the kit at tt (27 C), ss_cold (-40 C)
and ff_hot (105 C): |Vgs| 0 to 1.32 V at |Vds| = 0.3 V, W = 5 um, L = 0.13, 0.3, 0.5, 1, 2, 5 um, into
build/gmid/<corner>.csv with gm/ID, ID/W, gm/gds, fT = gm/(2 pi Cgg), Vth and the gate-referred flicker density
at 1 Hz times W L (from the PSP operating-point output sfl / gm^2). The flicker column agrees with a .noise run
of one device (L 1, W 5, Vgs 0.3 V, tt: 6.56 uV/rtHz at 1 Hz from both).

Table figures used across the design (Vth at Vgs 0.4 V; Vgs at gm/ID 20 and 25):

| device, L | tt Vth | ss_cold Vth | ff_hot Vth | ss_cold Vgs at gm/ID 20 / 25 | Svg x WL at 1 Hz (tt) |
|---|---|---|---|---|---|
| NMOS 0.13 um | 0.435 V | 0.504 V | 0.348 V | 0.56 / 0.52 V | 9.1e-11 V2/Hz um2 |
| NMOS 2 um | 0.215 V | 0.297 V | 0.119 V | 0.36 / 0.33 V | 2.1e-10 |
| NMOS 5 um | 0.194 V | 0.271 V | 0.102 V | 0.34 / 0.31 V | 2.2e-10 |
| PMOS 0.13 um | 0.422 V | 0.526 V | 0.307 V | 0.58 / - V | 5.9e-10 |
| PMOS 2 um | 0.347 V | 0.422 V | 0.253 V | 0.49 / 0.46 V | 5.6e-10 |
| PMOS 5 um | 0.343 V | 0.419 V | 0.250 V | 0.48 / 0.45 V | 5.7e-10 |

PMOS flicker is 2.6 times NMOS flicker per area at equal size; long devices reach gm/ID 31 to 32 at tt, 40 at
ss_cold and 24 at ff_hot (weak inversion).

## Headroom at ss_cold (1.08 V, -40 C) and the common mode

vcm = 0.50 V is kept. The stack-up, from the ss_cold table:
- ota1's PMOS input pair (L 5, bulk on its source node) at gm/ID 25 to 26 needs Vsg 0.45 V: the tail node sits at
  0.95 V and the tail PMOS keeps 0.13 V, above the 4 U_T (80 mV at -40 C) that weak-inversion saturation needs.
  At gm/ID 20 (Vsg 0.48 V) it would keep only 0.10 V, so the pair is sized for gm/ID >= 25 (26 at tt as drawn).
- Output swing vcm +- 150 mV (0.35 to 0.65 V): the NMOS second stage needs ~0.1 V at 0.35 V; the NMOS follower of
  the compensation (W 20, L 4) has its source at 0.23 V with vo at vcm (ota1_ol, ss_cold), so at vo = 0.35 V its
  sink keeps only ~80 mV, at the edge of weak-inversion saturation; ota1's gain there is still 69.0 dB
  (ota1_ol, ss_cold). A lower vcm would put that sink in triode; a higher one would take the tail PMOS's margin.
- Switches on the virtual grounds (short NMOS, Vth 0.50 V at ss_cold plus body effect at a 0.5 V source) see
  Vgs = 0.58 V: moderate inversion, well under 1 MOhm for W/L ~3 (int1's p2e switch settles Cs1 within the
  phase at ss_cold, ota1_int). The comparator's NMOS pair (L 0.3, Vth 0.40 V) works at 0.5 V.
- DAC: vrefp 0.9 V through a short PMOS on dpb (Vsg 0.9 V), vrefn 0.1 V through a short NMOS on dn (Vgs 0.98 V).

## Current budget at tt (schematic; limit 10 uA, plan 6.0 uA)

| block | current | budget | bench |
|---|---|---|---|
| ota1 (with its 0.25 uA ib sink) | 2.53 uA | 3.0 uA | ota1_ol |
| ota2 (with its 0.25 uA ib sink) | 1.26 uA | 1.5 uA | ota2_ac |
| bias (own draw; its sinks are counted in the OTAs) | leakage | 1.0 uA | bias_tr |
| cmp | 0.4 nA static | 0.1 uA | cmp_tr |
| clkgen | 0.069 uA | 0.3 uA | clkgen_tr (clkgen of b17077e) |
| ashmod_ctrl | 0.016 uA | 0.1 uA | ctrl_seq |
| sum | 3.88 uA | 6.0 uA | |

The whole circuit's figure is pd's i_active_ua (the power and start-up bench, R13).

## Whole circuit (mod and pd)

The top (ip/ashmod.spice) is the sequencer's kit cells and ashmod_core, which holds bias, clkgen, int1, int2 and cmp.
pd simulates that top. mod simulates ashmod_cosim (benches/ctrl_cosim.inc), the same ashmod_core with the sequencer
as rtl/ashmod_ctrl.sv in d_cosim, each output through a kit buffer on the macro's vdd (Run time, below).
benches/mod.sp converts only: supply and references ramp together over 10 us, the clock runs from 15 us, en rises
10 ns after a rising clock edge, the reset is released on edge 16, valid rises on edge 32 and 128 bits are counted
after it at vin = vcm + 100 mV (benches/mod_measure.inc, tests/test_mod_measure.py). benches/pd.sp holds the power
and start-up rows (R13): window 1 with the clock held, en at the worst phase, the 30 us figures, rst on edge 16,
the active current over the 8 periods after it, en low after period 24, the clock held from a low half, window 2
(benches/pd_measure.inc, tests/test_pd_measure.py).

pd at the three corners (signoff sim signoff/ashmod.toml pd, commit d1b8ff8's circuit, schematic, three at once,
about 7.5 minutes each):

| figure | tt | ss_cold | ff_hot | limit (row) |
|---|---|---|---|---|
| power-down current, window 1 / window 2 (nA) | 8.67 / 6.84 | 2.96 / 0.55 | 665.6 / 654.8 | 30 at tt (i_powerdown), 300 at ff_hot (stretch) |
| ibias pin current in power-down (nA) | 0.0012 | 0.0011 | 0.0153 | (R7, printed beside) |
| active current over 8 periods after rst falls (uA) | 3.92 | 3.74 | 5.12 | 10 at tt (i_active) |
| bias currents at 30 us against their final values (%) | 0 | 0.00004 | 0.00004 | 2 (bias_settle) |
| integrators' distance from vcm at the last phase end before 30 us (mV) | 0.05 | 0.20 | 0.09 | 5 (int_settle) |
| rst after en (us) | 249.99 | 249.99 | 249.99 | edge 16 |

With the 1 fF floor on every node (CI of 8c96b7d, pd run by `signoff run`): power-down 8.68 / 2.97 / 665.6 nA,
active 3.93 / 3.75 / 5.14 uA, bias 0 / 0.00004 / 0.00004 %, integrators 0.03 / 0.23 / 0.10 mV (tt / ss_cold /
ff_hot); 7.5 / 7.8 / 7.1 minutes a run.

### Power-down by block and the sequencer's own supply

benches/pd_blocks.sp holds every block at the pin levels of pd's window 1, each on its own supply, and averages
each block's current from 20 to 40 us as pd does. Its sum agrees with pd's i(vdd) within 0.01 % at ff_hot and
1.5 % at tt (`make block BENCH=pd_blocks CORNER=C`, schematic, with the withdrawn ota2 of abbe155):

| block | ff_hot (nA) | tt (nA) |
|---|---|---|
| sequencer's kit cells | 475.4 | 5.03 |
| clkgen | 145.8 | 1.31 |
| cmp | 23.0 | 0.25 |
| int1 (ota1 10.8 of it) | 11.0 | 1.77 |
| int2 (ota2 5.0 of it) | 8.1 | 0.08 |
| bias | 1.44 | 0.04 |
| pins held high | 0.77 | 0.05 |
| sum | 665.5 | 8.55 |

The sequencer's nine dfrbpq_1 take 37 nA each at ff_hot. In clkgen the leak is the off PMOS of each gate whose
output is low in power-down: a minimum-length PMOS leaks 8.1 nA/um at ff_hot against 1.1 nA/um at L 0.3, while
an NMOS leaks least at minimum length. Longer PMOS there stopped mod once (Design failures, sequencer) and were not
kept. Without the sequencer's share the other blocks sum to 190 nA, so the 300 nA of i_powerdown_hot needs the
sequencer's share cut.

We built the sequencer on its own supply at commit fcb8402 and withdrew it after its soak. The change went
through its own review before it was built (the review table, G1 and G2).
- A PMOS header (W 2, L 0.13) from vdd, gated by NOT en, with 1 pF of cap_cmim on vddc. With en low, vddc decays
  to where the header's leakage meets the cells' (4 mV at ss_cold, 11 mV at ff_hot in pd's window 1).
- en_c = en AND vddc (an always-on kit AND2) released the flops' reset and enabled the analog blocks, 1.9 ns
  (ff_hot) to 4.8 ns (ss_cold) after en.
- The outputs passed always-on gates opened by en AND ready_c, where ready was a new output of the sequencer
  (sync2, high from clock edge 2), and an NMOS clamp held ready_c at vss until en_c was up.

pd on that commit (signoff sim signoff/ashmod.toml pd, schematic) ran whole at the three corners with rst on edge
16, and read 4.31 / 2.71 / 259.9 nA in power-down (tt / ss_cold / ff_hot), i_active 3.93 / 3.75 / 5.24 uA and
vint_err 0.030 / 0.228 / 0.081 mV. The sequencer's share at ff_hot fell from 475 nA to about 70 nA. Its soak
stopped five of nine mod runs during comparator decisions. The same decks ran past those points with either the
gating or the resized ota2 alone, but the resized ota2 alone then stopped two of eleven whole runs in decisions
too (Design failures, sequencer; Attempts). Both changes were withdrawn: the macro keeps the sequencer on vdd and
the first ota2, and i_powerdown_hot stays missed at 665.6 nA (signoff/pending).

### Newton failures (R10, R11) and the step guard

In ngspice 45 one failed Newton attempt ends a run with the kit's OSDI devices (Known traps, ngspice). The stop
sites found in this work, and what was done about each (Design failures has the runs):
- clkgen's slow delay ramps: gone with the chain design (no node that drives a gate slower than 0.175 V/ns).
- A StrongARM decision near balance (block soak, ss_cold, 215.946 us: the step had grown to 0.54 ns while outn and
  outp, 11 mV apart, both crossed the output inverters' threshold): the output inverters are skewed so that s and r
  cannot rise together.
- The supply ramp at ss_cold (mod, 4.24 us, 100 ns step limit): a step guard in mod, breakpoints 1 to 9 ns apart
  while vdd crosses 0.2 to 0.8 V.
- A rising clock edge's breakpoint, from a quiet state: ngspice's PULSE source skips the breakpoint at the end of
  an edge now and then (its period fold rounds an ulp low), and the first step after the edge is then 10 ns, across
  the edge, the kit clock buffer and every flop. benches/clock_guard.inc puts a second PULSE source, 0.3 ns later,
  beside the clock in mod, pd, clkgen_tr and both soak decks.
- Steps grown near the events that follow a clock edge (pd at ss_cold with en moved 3 ns, 401.571 us, 8.8 ns after
  a falling edge, 0.6 ns steps while g1_1 ramped through p1d's inverter; and the looser tolerances of Attempts,
  mod's run time, 5 and 6): benches/step_guard.inc, in mod and pd, puts breakpoints every 2 ns from 2 to 16 ns
  after each rising edge and from 2 to 40 ns after each falling edge, so no step in those windows exceeds 2 ns
  and each restarts short. Under it mod runs at trtol 20 and reltol 3e-4 with a 300 ns limit (Run time, below).
- Behind every stop: a Newton iterate that runs away (PSP has no voltage limiting) to tens or hundreds of volts on
  a node of a fF or two at a clock edge, and now and then to 1e31 V and NaN. Every node now carries at least 1 fF
  (`cshunt=1f` in both configurations), a floor under the wire loads that cut such attempts three to twelve times
  (Design failures, whole circuit, has the runs and the counts).

Soak (doc/soak.md): the block soak on the clkgen of b17077e and the skewed cmp (5 ms a run, three en placements
or triangle phases at each corner, a 100 ns step limit; 1 stop in 18 runs, clkgen alone on a rising clock edge's
skipped breakpoint); the decks soak of mod and pd at the corners (commit 4bb0f60) and of pd with en moved (one
stop, the same kind). With the clock guard and the 1 fF floor (commit 7fba15e), the perturbed copies of CI's decks
(mod at the three corners and pd at the three corners with en moved 3 ns, mod's 8 samples drawn with seed 2, and
the nominal): 15 runs, 32.2 simulated ms, no stop (95 % bound 0.093 a ms); ones density 0.625 on all but mod at
ss_cold (0.633). The block soak was not rerun on these files. The soak of b054299 (short clock chains, mod's sequencer in d_cosim) ran 30 runs and
64.2 simulated ms with one stop, pd at ss_cold with en moved 3 ns (doc/soak.md, Design failures, clkgen).

### Run time

Where mod's time went before this landing (a copy of mod at tt cut at 190 us, schematic, one thread a run): about
780 time points a period once the phases run, 330 of them 10 to 60 ns after the clock edges in clkgen's 22 slow
stages and about 200 in the first 10 ns (the kit clock buffer, the sequencer's flops, clkgen's latches and
drivers, the comparator); 3.1 Newton iterations a point, most of each iteration in evaluating the 626 MOS, about
320 of them in the sequencer's 27 kit cells. Each transition of a slow stage takes about seven points whatever its
speed, and each fast edge 30 to 70, so what counts is the number of transitions, not their speed.

What we changed, each measured side by side against the mod of commit 82e8659 (Attempts, mod's run time):
- clkgen with nine slow stages in place of 22 (131 MOS against 208 with four gap stages; 141 with six).
- mod runs the sequencer as its RTL in d_cosim. The earlier trial of that view doubled the time points because
  ngspice cuts trtol from 7 to 1 whenever an XSPICE device is in the circuit, unless the variable xtrtol is set;
  mod sets trtol and xtrtol to 7. The same copy then takes the same time points as with the kit cells and each
  iteration costs about half. The view had also clocked the RTL twice on some edges (Design failures, whole
  circuit). pd keeps the kit cells, so the power rows and the sequencer's transistor edges stay in a whole-circuit
  run, and its soak record covers them.
- Looser tolerances under a phase-window step guard. Alone, trtol 20 with reltol 3e-4 and a longer step limit
  stopped mod (ff_hot at 1257.19 us; a 500 ns limit at 132.194 us), each a few ns after a falling clock edge. With
  benches/step_guard.inc (Newton failures, above) mod runs at trtol 20 (xtrtol 20), reltol 3e-4 and a 300 ns
  limit: 361 time points a period against 636 at tt, and the soak of 1424903 ran its 30 runs with no stop.

Side by side on one machine, a whole mod at tt took 396.7 CPU-seconds against 682.3 before the guard and the
looser tolerances (1.72 times; 1.9 to 2.0 times in separate waves of seven), and 2804 CPU-seconds for the mod of
82e8659. In CI of a51b763 (eight at once, a clean clone) a mod run took 6.8 to 8.2 minutes (7.1 at tt, 7.5 at
ss_cold, 8.2 at ff_hot, 6.8 to 7.7 on the samples) against 16.3 to 17.1 in CI of ab79f66 and 32 to 35 in CI of
25f4f10, pd 7.2 to 7.4 minutes, and the sign-off 893 s and 104 CPU-minutes (schematic int1).

With int1 extracted in every bench and the three agree runs added, CI of 02c76a6 (eight at once, a clean clone)
ran a mod run in 7.1 to 8.1 minutes (7.3 at tt, 7.1 at ss_cold, 7.5 at ff_hot, 7.2 to 8.1 on the samples), pd in
6.7 to 7.2 and agree in 7.7 to 8.0 with its parameter decks. The sign-off took 1413 s and 136 CPU-minutes, with
int1.toml beside ashmod.toml. The 17 whole-circuit runs make three waves on eight cores (eight mod runs, then the
last three samples with pd, then agree), so the wall time is about three run times plus the faults.

In CI of ab029fc pd simulates the stock flow's final netlist, whose port buffers and clock tree take pd from 6.7 to
7.2 minutes a run to 10.4 to 10.6 in the second wave. mod took 7.8 to 8.6 minutes in the first wave and 10.6 to
11.0 in the second, agree 9.0 to 10.0, the faults 207 s with the flow's rebuild for the release-count fault. The
sign-off took 1867 s and 173 CPU-minutes and the CI 1958 s, over its 30-minute aim (signoff/pending). Two attempts
on pd's step control are recorded (Attempts, mod's run time, 10 and 11). In CI of 6766024, whose decks differ from
ab029fc's only in the sequencer's port buffers, the machine ran slower: mod took 10.3 to 11.2 minutes in the first
wave, pd 12.4 to 12.6 and agree 11.7 to 12.7, and the sign-off 2327 s and 216 CPU-minutes.

## ota1, int1, stab1, noise1

Figures below are schematic simulations made in this work . Table figures are
from build/gmid/<corner>.csv (|Vds| 0.3 V, W 5 um, L 0.13-5 um); L 10-20 um points were swept the same way with
scripts/gmid.py's deck at those lengths (not committed; the table stops at 5 um).

### ota1 (ports vdd vss inp inm out ib en)

Two-stage Miller OTA, weak inversion, voltage-buffer compensation: an NMOS source follower from the output
drives Cc back to the first-stage output n1, which blocks the feed-forward path through Cc and removes the
right-half-plane zero (C. Enz, "Single-ended Differential Amplifier Part 2", the two-stage OTA, section
"Mitigating the Effect of the RHP Zero"). The follower's 1/gmf in series with Cc adds a left-half-plane zero.

| device | size | current (tt) | reason (table) |
|---|---|---|---|
| Mpd (ib diode) | P W 8 L 5 ng 2 | 0.25 uA from the bias block | unit P W 4 L 5 at 0.125 uA: tt L=5 id/w 3e-8, gm/id 22 |
| Mt (tail) | P W 20 L 5 ng 5 | 0.62 uA | 5 units; Vdsat ~0.1 V, headroom at ss_cold 0.17 V |
| M1a/M1b | P W 22 L 5 ng 2, bulk on the tail node | 0.31 uA each | id/w 1.4e-8: gm/id 26; 110 um2: flicker vs gate leakage (below) |
| M3/M4 | N W 5 L 15 | 0.31 uA | 9e-7 A a square: vgs >= 0.15 V at ff_hot keeps M4 saturated; flicker adds 0.19 of the pair's power |
| M2 | N W 2.5 L 3 | 0.75 uA | vgs 20-45 mV above M4's at every corner (n1 > n4), small gate (C1 << Cc); gm2 ~15 uS |
| M5 | P W 24 L 5 ng 6 | 0.75 uA | 6 units |
| Mf (follower) | N W 20 L 4 ng 4 | 0.79 uA | low vgs: nf 0.23 V at ss_cold, the sink stays saturated when vo falls |
| Msk (sink) | N W 12 L 5 ng 6 | 0.79 uA | 6 units of the NMOS diode (W 2 L 5, 0.125 uA), equal 2 um fingers |
| Cc | cap_cmim 36.5 x 36.5 um | 2.0 pF | GBW = gm1/(2 pi Cc) ~0.6 MHz; top plate on n1 |
| switches | short (L 0.13) | | series switch in every branch (tail, M5, NMOS-diode feed, sink); gates of n4, n1, nb pulled to vss and ib to vdd when en = 0 |

Results (schematic):

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| supply current incl. the 0.25 uA ib sink | 2.53 uA | 2.42 uA | 2.64 uA | ota1_ol (budget 3.0 uA at tt) |
| DC gain (vo = vcm) | 68.2 dB | 70.3 dB | 62.9 dB | ota1_ol |
| DC gain at vo = vcm -/+ 150 mV | 66.9 / 69.3 dB | 69.0 / 71.4 dB | 62.3 / 63.4 dB | ota1_ol |
| GBW (1.4 pF load) | 0.61 MHz | 0.69 MHz | 0.52 MHz | ota1_ol |
| PM as a follower, 1.4 pF | 64.5 deg | 68.2 deg | 60.3 deg | ota1_ol |
| slew up / down (30-70 % of a 200 mV step, 1.4 pF) | 0.27 / 0.24 V/us | 0.26 / 0.23 V/us | 0.26 / 0.24 V/us | ota1_slew |
| power-down current (en = 0, no sink) | 2.8 nA | 2.6 nA | 6.1 nA | ota1_pd |
| systematic offset (follower, vo - vcm) | +0.5 mV | +0.6 mV | +0.6 mV | ota1_ol (vout_op_v) |
| input noise 1-250 Hz | 8.64 uV | 7.77 uV | 9.45 uV | noise1 (schematic .noise; the row is at tt) |

Noise check against the table: pair 2 ln(250) 5.4e-10/110 um2 = (7.4 uV)^2, mirror 0.19 of it: 8.1 uV expected
against 8.64 uV simulated (3.65 uV/rtHz at 1 Hz, 251 nV/rtHz at 250 Hz; ngspice's inoise_total agrees, 8.638).

Random offset: not simulated yet (no mismatch run). Pair 110 um2 and mirror 75 um2 give a few 0.1 mV of sigma
by area; matched devices are single instances with ng (no m), ready for a common-centroid pair.

Gate leakage: the PMOS pair's gate tunnelling is ~0.075 pA/um2 at ff_hot (~8 pA into vg1 at 110 um2); the on p2e
switch adds ~7 pA. In operation this is ~0.1 mV input-referred (15 pA x T/Cs1); in stab1 it sets vo - vcm
through the >= 1 GOhm reset pair, which caps the pair's area (flicker target 10 uV against the 20 mV limit).

### int1 (ports vdd vss vin vcm vrefp vrefn p1 p1b p1e p1eb p2 p2b p2e p2eb dpb dn rst rsh ib en vo vof)

Cs1 1.00 pF (25.78 um square), Ci1 10.0 pF (81.6 um square, top plate on vg1, bottom on vof), edge capacitance
(40 aF/um) included. S1: TG N W 2 L 0.5 / P W 4 L 0.5; DAC: P W 1 L 0.13 (dpb), N W 0.5 L 0.13 (dn); every
device on vg1 or on Cs1's right plate is a short narrow NMOS (W 0.45 L 0.15, the on-in-stab1 p2e device W 0.39
L 0.13); T-switch N W 0.45 L 0.15 (rst, rst, rsh). All reset and vg1 switches are NMOS and ota1 inverts en
itself, so int1 needs no local complement of rst, rsh or en. Ci1 and Cs1 are written as the 20 and 2 units of
0.5 pF (18.2 um square) that the layout draws. The schematic carries no wire loads: every bench that uses int1
simulates its extracted netlist (int1 layout, below).

| figure | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|
| x1 steps, vin = vcm + 100 mV, 3 x vrefn then 2 x vrefp (expected +50, +50, +50, -30, -30 mV) | +49.9, +50.1, +50.1, -30.0, -30.0 | +50.1, +50.1, +50.1, -30.0, -30.0 | +50.0, +50.1, +50.1, -30.0, -30.0 | ota1_int (ideal-edged phases) |
| vo after reset, minus vcm | +0.7 mV | -1.3 mV | +0.8 mV | ota1_int |
| S1 Ron, worst over vin 0.1-0.9 V | 3.4 kOhm | 8.1 kOhm (vin 0.62 V) | 2.3 kOhm | ota1_ron (limit 0.5 MOhm at ss_cold, R5) |

### stab1 (pm_deg, pm_hold_deg)

Tian's probe between vo and vof, both phases at DC levels, rsh = 0, rst 2 mV below the level where the series
reset pair reaches 1 GOhm (DC sweep of rst, continuation), vo loaded by a stand-in for int2's input (cap_cmim
0.25 pF through a short NMOS on p1). The formula is checked on an ideal loop with a hand-computed loop gain
(tests/test_tian.py, on loops of known gain).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pm_deg (integrating) | 70.3 deg | 82.2 deg | 67.4 deg |
| pm_hold_deg (sampling) | 77.6 deg | 80.2 deg | 74.7 deg |
| loop crossover integrating / sampling | 550 / 633 kHz | 605 / 702 kHz | 486 / 554 kHz |
| rreset_gohm | 1.05 | 1.08 | 1.04 |
| vo_offset_mv integrating / sampling (max 20) | 7.1 / 7.8 | 1.9 / 4.6 | 16.7 / 13.4 |

ff_hot holds the least offset margin (16.7 mV against 20 mV). Each sweep of rst stops 25 mV below the level where
a second replica of the pair, both ends on the ideal 0.5 V source, reaches 1 GOhm: further down vo runs to a rail
and a point can find no operating point (Design failures, int1 layout). A run takes about 20 s at each corner.

stab1 reads the reset pair's resistance from a replica of the pair outside the loop, its terminals held at vg1
and vof by ideal followers: the extracted int1 renumbers its devices, so the pair's own gds cannot be probed
there. On the schematic at tt the replica gives the same rst level (0.678 V) and 70.6 deg.

### int1 layout (layout/int1.py, doc/layout_int1.png)

layout/int1.py draws int1 with gdstk around the kit's PCells, which it has KLayout's Python generate one at a time
and rejects when a device comes out without contacts or a MIM without Vmim. Every device is a separate instance
with ng = 1. We place six device rows under the capacitor array, which lies on Metal5 and TopMetal1 while the rows
use Metal1 to Metal4 only:
- the NMOS mirror load M3/M4 as ABBA halves between dummies, and M2;
- the follower in four fingers and the sink Msk in six 2 um units around its diode Mnd, between dummies;
- the PMOS mirror of 4/5 um units (Mpd, Mt, M5, Mb) interdigitated between dummies, with S1p and Sdp;
- the input pair as an ABBA row over a BAAB row of 5.5/5 um units in its own well on ntail, dummies at both ends;
- int1's NMOS switches, the two on vg1 first.

Ci1 (20 units) and Cs1 (2 units, in the middle of a core row) sit inside a ring of 26 dummy units tied to vss, top
plates on vg1 and nb, bottom plates on vof and na. Cc is beside the array. vg1 is one Metal4 line from Ci1's top
plate landing down to the pair and the switches, with a vss track beside it. Inner nets run on Metal4 trunks of
their own near their pins, so n1 and n4 are apart on every channel. Substrate and well ties run along every row,
and all 22 ports are labelled on Metal4.

| figure | value | run |
|---|---|---|
| area | 29,310 um2 (206.9 x 141.7 um) | `signoff run signoff/int1.toml` (lvs) |
| DRC (kit KLayout deck), LVS | no violation; 54 devices and 22 ports match | the same |
| wiring, all nets | 1211 fF | the same (pex, capacitance only) |
| vg1 | 106.1 fF: 42.1 to vof, 30.6 to vss, 19.1 to ntail, 0.50 to rst, 0.47 to p2e, under 0.01 to the other phases | extracted netlist |
| vo | 106.0 fF: 43.3 to vss, 28.6 to vdd, 10.1 to vof, 7.5 to en | extracted netlist |
| n1 / n4 / ntail | 83 / 78 / 99 fF (n1 to n4 5.5 fF) | extracted netlist |
| LU.b, wide-line spacing | farthest N+ point 6.12 um from a tie; smallest wide-line spaces 0.35 um (Metal1), 1.10 um (Metal5 over 10 um) | `make layout-rules` |

stab1 on the extracted netlist (`signoff sim signoff/int1.toml stab1`, on b161801 with the sweep stop):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pm_deg, extracted (schematic without wire loads at tt: 70.6) | 65.8 deg | 77.9 deg | 62.6 deg |
| pm_hold_deg, extracted | 71.7 deg | 74.9 deg | 68.4 deg |
| rst sweep stop (estimate replica's 1 GOhm level less 25 mV) | 0.653 V | 0.827 V | 0.462 V |

The extracted loop has 4.8 deg less than the schematic at tt (which cause weighs most was not run apart). An
earlier cut that ran every net to one trunk column coupled n1 and n4 by 61 fF and gave 62.2 deg at
tt (Design failures, int1 layout).

Faults of the layout (`signoff run signoff/int1.toml`, on b161801 with the stab1 sweep stop): Ci1's plates
swapped in the script fails LVS. ota1's follower removed with Cc from the output, in the script and the schematic
alike, passes LVS and drops pm_int1 to 31.4 deg at tt, 40.9 at ss_cold and 30.2 at ff_hot. Both are caught.

## ota2, int2, cmp, stab2

All figures below are schematic simulations. They come from `make block BENCH=NAME CORNER=C`
The stab2 rows were
also run under the project configuration (`signoff sim signoff/ashmod.toml stab2 --corner C`). Corners: tt 1.2 V 27 C; ss_cold 1.08 V -40 C with wcs passives;
ff_hot 1.32 V 105 C with bcs passives. Table figures are from build/gmid/<corner>.csv (|Vds| = 0.3 V).

### ota2 (ip/ota2.spice)

Two-stage Miller OTA. It has a PMOS input pair, an NMOS mirror load, an NMOS common-source second stage with a
PMOS load, and Cc with an rppd nulling resistor.

- Why this stack-up: the input common mode is 0.5 V at ss_cold. The L 1 PMOS pair at 12.5 nA/um needs Vsg 0.38 V
  (ss_cold table), so the tail node sits at 0.88 V (ota2_ac op point) and leaves ~0.2 V across the tail.
- Bias: the local diode takes 0.25 uA. The tail mirrors it 1x and the stage-2 load 3x. Total 1.25 uA at tt.
  - The diode and mirror outputs are L 2 PMOS at 62 nA/um: gm/ID 22.5, Vsg 0.36 V (tt table), 0.44 V (ss_cold
    table).
  - Each PMOS branch has a short series switch sized in proportion to its current, so the drops are equal and the
    ratio is kept.
- NMOS mirror and second stage: sg13_lv NMOS has poor gm/gds (tt table at 400 nA/um: 30 at L 2, 38 at L 5;
  PMOS L 1 is ~580).
  - The first cut (0.3u/2u, ~400 nA/um) left the mirror at Vds 0.16-0.18 V at ff_hot, on the knee, and gain was
    only 61.5 dB there.
  - The mirror is now 0.3u/4u (higher density, Vgs 0.19 V at ff_hot, 0.38 V at ss_cold).
  - The second-stage NMOS is 6 fingers of the same device, so there is no systematic offset (0.13 mV at ff_hot).
- Compensation: Cc = 0.6 pF (cap_cmim 20x20 um), Rz = rppd 0.5u x 395 um, ~200 kOhm.
  - Rz > 1/gm6 at every corner (1/gm6 is 85, 72 and 105 kOhm at tt, ss_cold and ff_hot; ota2_ac op points),
    so the zero stays in the left half plane.
  - With 100 kOhm the ff_hot zero was close to the right half plane. 200 kOhm raised the stab2 margins from
    85/92/82 to 98/110/91 deg (tt/ss_cold/ff_hot, integrating phase).
- Power-down: en = 0 turns off the series PMOS switches (enb from a local inverter). The ib gate is pulled to vdd,
  and the NMOS mirror gate and the XM6 gate are pulled to vss.

| figure (ota2_ac, unity feedback at DC, 0.25 pF load) | tt | ss_cold | ff_hot |
|---|---|---|---|
| supply current incl. the 0.25 uA diode (uA) | 1.262 | 1.250 | 1.268 |
| DC gain, out = 0.50 V (dB) | 73.1 | 75.3 | 67.3 |
| DC gain at out = 0.35 / 0.65 V (dB) | 71.5 / 74.2 | 73.8 / 75.9 | 66.1 / 68.0 |
| GBW (MHz) | 1.07 | 1.55 | 0.85 |
| open-loop unity-gain PM, 0.25 pF (deg) | 100 | 115 | 88 |
| power-down current, en = 0, no sink (nA) | 0.053 | 0.003 | 4.2 |

Offset (R14): ota2's 1.2 um2 NMOS mirror gives sigma(vos) 3.48 mV on 30 tt samples (ota2_ac, which now prints
vos_mv). `make pd-samples` (pd on the 8 mismatch samples at tt, commit 60de3ad's circuit, which is that of
25f4f10) reads int2's reset error as 0.89, 2.83, 1.21, 0.79, 5.50, 0.54, 1.21 and 3.14 mV: sample 5 is above the 5 mV of int_settle, which is judged at the
corners only (0.03 mV nominal). A stacked mirror that met the
1.5 mV was built and withdrawn, because mod runs with it stopped at comparator decisions (Attempts, ota2's
offset). R14 stays open (signoff/pending).

### int2 (ip/int2.spice)

- Capacitors use 50 fF cap_cmim units (5.72 x 5.72 um; 1.5 fF/um2 area + 40 aF/um edge):
  - Cs2 is 5 units, Cd2 is 1 unit, Ci2 is 10 units.
  - Top plates are on nr (the switched right node) and on vg2.
  - Bottom plates are on the driven left nodes and on vof.
- Switches that touch vg2 or nr are short, narrow NMOS, 0.45u/0.15u (W/L 3): S5 (nr to vcm, p1e), S6 (nr to vg2,
  p2e) and the reset inner device XR1 (R4).
  - The tt table gives 1.7e-11 A/um off at Vgs 0 for L 0.13, against 2.2e-10 for L 0.5.
  - At ff_hot the figures are 2.2e-9 and 1.75e-8 A/um.
- Left-plate switches meet only driven nodes:
  - x1 uses a TG of L 0.5 devices (0.5u each). The L 0.5 NMOS conducts at Vgs 0.43 V, since the ss_cold table
    puts 0.1 uA/um at Vgs ~0.31 V.
  - vcm uses L 0.5 NMOS (Vgs 0.58 V at ss_cold).
  - vrefp uses a short PMOS on dpb, and vrefn a short NMOS on dn.
- Reset T-switch (R1):
  - XR1 (vg2 to nm) is an NMOS on rst.
  - nm to vof is a TG on rst/rstb. Its PMOS half pulls vof down from a high start and does not touch vg2.
  - nm to vcm is an NMOS on rsh.
  - rstb comes from a local inverter. en's complement is made inside ota2. rsh drives only an NMOS, so it needs no
    complement.
- Wire loads (cparasitic): vg2 5 fF, vo 10 fF, nr 3 fF.

ota2_int2_tr checks the sign and size of each charge path. x1 = vcm + 50 mV, through 1 kOhm. It measures the x2 step
of each cycle at the end of p2.

| step | expected (mV) | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| reset: x2 - vcm | 0 | 0.10 | 0.24 | 0.02 |
| x1 path alone (Cd2 left plate floating in p2) | +25 | +26.2 | +26.2 | +27.3 |
| x1 path, DAC vrefp (y = 1) | -15 | -15.05 | -14.79 | -15.16 |
| x1 path, DAC vrefn (y = 0) | +65 | +64.9 | +65.2 | +64.7 |

The +1.2 mV in the first step comes from the bench state with Cd2's left plate floating. In operation dpb or dn
is always active in p2. The two DAC steps agree with the coefficients within 0.3%.

### stab2 (benches/stab2.sp)

- The loop is broken between vo and vof by Tian's probe. T = (Tv Ti - 1)/(Tv + Ti + 2) from a voltage run and a
  current run. The phases are held at DC levels.
- rsh = 0. rst steps down from vdd in 10 mV steps to the highest level at which the series pair is >= 1 GOhm. The
  pair is read as 1/gds of the inner device plus 1/(gds of the outer NMOS + PMOS).
- vo drives the comparator's inputs (clock held low). x1 is fed at vcm through 1 kOhm.
- If vo - vcm exceeds 20 mV, or the pair stays below 1 GOhm, no pm figure is printed.
- Test of the measurement: tests/test_tian.py runs the shared fragment benches/tian_pm.inc on a two-pole loop with a loaded
  output. T(0) = 90.909 (exact); PM 56.447 deg against 56.447 analytic. Tv alone would read 100.1 and Ti alone 1010.
  Removing the bias (ib sink 0) gives vo_offset 490 mV, and the pm figures are not printed.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pm_deg, integrating phase (deg) | 97.6 | 110.4 | 90.6 |
| pm_hold_deg, sampling phase (deg) | 107.2 | 122.8 | 95.9 |
| crossover, integrating / sampling (kHz) | 598 / 1004 | 736 / 1410 | 502 / 805 |
| loop gain at 10 Hz (dB) | 73.3 | 75.4 | 68.7 |
| rst level used (V) | 0.65 | 0.83 | 0.48 |
| rreset_gohm (both phases) | 1.10 | 1.19 | 1.12 / 1.22 |
| vo_offset_mv, integrating / sampling | 1.37 / 0.77 | 0.40 / 0.38 | 11.95 / 2.97 |

- The single |T| = 1 crossing was checked in a copy of the decks. Gain margin is >= 23 dB at each corner (|T| at
  -180 deg: 0.015-0.069).
- The 12 mV ff_hot offset in p2 is junction and switch leakage at vg2/nr (105 C) times the bench's >= 1 GOhm
  pair. It is an operating-point artifact of the bench's DC path, not an integrator offset. It leaves 8 mV of
  margin to the 20 mV gate.

### cmp (ip/cmp.spice)

- StrongARM with an NMOS input pair of 1u/0.3u.
  - The ss_cold table gives Vth 0.40 V and 6.8 uA/um at Vgs 0.5 V. A PMOS of L 0.3 at Vsg 0.58 V gives 2.6 uA/um.
  - The cmp_pin bench runs a PMOS-input StrongARM with the same pair and tail sizes on the same stimulus:
    t_dec 1.75 / 4.02 / 1.21 ns (tt/ss_cold/ff_hot), against 1.87 / 3.61 / 1.56 ns for cmp (both before the
    wire loads below).
  - Both resolve +-1 mV. The NMOS pair is kept: it is faster at ss_cold, the corner the 0.5 V input was chosen for.
- Tail 0.3u/1u, weak on purpose. During precharge the tail node rises to about 0.5 V. A fast tail (2u/0.13u)
  pulled it down in 0.3 ns, and the kick through Cgs (inm -24 mV, inp -3 mV, because x2 is an OTA output and vcm
  a 1 kOhm source) decided every ff_hot cycle; see failures.md.
- The decision must end before p2e rises. With the six-stage gap after p1 it has 14.2 / 20.7 / 12.1 ns from pc
  (tt / ss_cold / ff_hot) for its 4.2 / 8.7 / 3.3 ns, and 11.3 ns at ss devices, 1.32 V and -40 C (x_ss_high), the
  narrowest case.
- A faster comparator (pair 2u/0.4u, tail 0.5u/0.5u: ck to q 2.03 / 3.90 / 1.54 ns, the ff_hot kick offset
  between 0.02 and 0.05 mV) was built for a four-stage gap and withdrawn after the soak of commit 63565ab stopped
  mod at ss_cold at 569.7 us, near the decision after a falling clock edge (Design failures, cmp; doc/soak.md).
  With six gap stages the first comparator fits the gap.
- The latch outputs reach a NOR SR latch through equal minimum inverters, so both latch nodes have the same load
  in every state.
- Wire loads on the regenerating and latch nodes (R11): 5 fF on outn and outp, 3 fF on the pair drains di1, di2
  and the SR latch inputs s, r. A latch with no load on its regenerating nodes decides in tens of picoseconds in
  simulation, a step that the whole circuit's Newton solver had to take near balance; drawn wires carry these
  loads anyway.
- The inverters from outn and outp to the SR latch are skewed low (NMOS 0.6/0.13, PMOS 0.15/0.13), so s or r
  rises only once its node is well below mid-rail. With equal inverters s and r rose together to 0.16 V near
  balance at ss_cold (cmp_meta, sr_both_v) and a block soak stopped there (Design failures, cmp); skewed, 0.008 V.
- cmp_tr prints an input time, t_in_ns: from ck 50 % until |outp - outn| first exceeds a tenth of vdd. Past that
  split the regeneration outruns a mV change of the input. tests/test_cmp_tr_input_time.py checks it on a
  stand-in with known split times.

| figure (cmp_tr: ck from sg13g2_buf_1 fed by a 1 ns edge, +-1 mV about vcm, both inputs via 1 kOhm, inp + 0.2 pF; schematic, 1 fF floor) | tt | ss_cold | ff_hot |
|---|---|---|---|
| input time, ck 50% -> outputs split by vdd/10, worst of 6 (ns) | 3.01 | 6.69 | 1.98 |
| decision time, ck 50% -> SR-latch input 50%, worst of 6 (ns) | 3.84 | 8.10 | 3.03 |
| ck 50% -> q/qb toggle, worst of 6 (ns) | 4.23 | 8.74 | 3.28 |
| time left before p2e rises (clkgen_tr's pc before p2e less ck -> q) (ns) | 9.99 | 11.93 | 8.85 |
| wrong decisions of 6 (-1, +1, +1, -1, -1, +1 mV) | 0 | 0 | 0 |
| q held through each precharge | yes | yes | yes |
| supply current, ck low / ck high after decision (nA) | 0.52 / 0.39 | 0.25 / 0.01 | 23.1 / 36.4 |
| kickback peak on inm (1 kOhm, no other load) (mV) | 3.3 | 2.4 | 3.8 |

- Resolution margin: +-0.2 mV is decided correctly at ff_hot and ss_cold. At ff_hot +-0.05 mV gives 3 errors in
  6, so the kick-induced offset there is between 0.05 and 0.2 mV. This was run on copies of the cmp_tr deck, not
  a registered bench.
- cmp_meta (ss_cold, decisions from 1 mV down to 0.1 uV): 7.98 / 8.36 / 8.43 / 10.80 / 13.57 ns at 1 mV /
  100 uV / 10 uV / 1 uV / 0.1 uV, none undecided.
- Comparator mismatch offset was not simulated. In this loop it is shaped by both integrators.

## bias, clkgen, sequencer

All figures are schematic (kit models, no layout), from the block benches (benches/blocks.toml). Tables: build/gmid/<corner>.csv (|Vds| 0.3 V).

### bias (ip/bias.spice), ports vdd vss ibias en ib1 ib2
- Wide-swing cascode mirror, 4:1:1. The 1 uA reference enters at ibias (cascode gate), flows through rppd XRB
  (~100 kOhm, w 0.5u l 40u b 4) to ng (bottom gate), then XMCD (cascode, 4 units) and XMD (bottom, 4 units).
  Outputs XMO1/XMO2 (bottom, one unit each, carry ib1/ib2) under cascodes XMC1/XMC2. The IR drop sets the bottom
  devices' drain at ~0.16 V in reference and outputs alike, so the ratio no longer follows the OTA diode voltage.
  Why: a lone 1u/8u NMOS changes its current 13% from Vds 0.3 to 0.8 V (op point, tt); the plain diode mirror gave
  0.282 uA instead of 0.25 (bias_tr tt, first cut).
- Bottom unit w 1u l 5u at 0.25 uA: 0.25 uA/um, gm/ID 17, Vgs 0.26 V (tt table, L 5); cascode unit w 2u l 2u at
  0.125 uA/um: gm/ID 26, Vgs 0.20 V (tt table, L 2). Output current vs ib1 voltage 0.2..1.2 V: 0.2485..0.2523 uA
  (DC sweep, tt, schematic).
- Power-down: XMPD ties ibias to vss (enb), XSD/XS1/XS2 (short, 0.13 um) cut every branch in its source; the
  local inverter XMI1/XMI2 makes enb. Switch widths follow the branch currents (4:1:1) so their drops match.
- bias_tr (1 uA through a kit PMOS switch, compliance to vdd; kit PMOS diodes w 2u l 2u as OTA loads; en at 20 us):
  | corner | ib1 (uA) | within 2% after en (us) | i(vdd) en = 0 (nA) |
  |---|---|---|---|
  | tt | 0.2521 | 0.10 | 0.061 |
  | ss_cold | 0.2509 | 0.11 | 0.116 |
  | ff_hot | 0.2575 | 0.10 | 3.09 |
  The block's own current from vdd is leakage only; its sinks are 0.5 uA, drawn from vdd through the OTA diodes.
  Settling with the real OTA diodes depends on their gate capacitance; it is not checked here.

### ashmod_ctrl (rtl/ashmod_ctrl.sv -> build/ctrl/ashmod_ctrl.spice)
- 9 flops (sync1, sync2, cnt[3:0], rel, valid, bs), all cleared asynchronously by en low; bias_en is a buffer
  from en. The 4-bit counter counts edges after sync2 (edge 2); rel is set at edge 16 (cnt 13 before the edge,
  rel 0), valid at edge 32 (cnt 29 mod 16 = 13, rel 1); the counter stops with valid. rst = NOT rel, rsh = rel.
  Edge 1 is the first clk rising edge at which sync1 samples its reset released (comment in the RTL).
- scripts/ctrl_synth.sh: Yosys (read_slang, synth, dfflibmap and abc on the typical Liberty, tie cells, a
  buf_1 wherever a port is a plain copy) -> ashmod_ctrl.v -> scripts/ctrl_spice.py -> ashmod_ctrl.spice.
  Result: 9 sg13g2_dfrbpq_1, 27 cells in all (1 tiehi, 1 buf_1). Typical-Liberty leakage sum ~5.3 nA.
- Transistor-level checks, tt (kit cells' SPICE, clk through a kit sg13g2_buf_4 from 1 ns edges):
  - ctrl_seq: en 10 ns after a rising edge: rst falls and rsh rises on edge 16, valid rises on edge 32; en low
    (clock running, mid high half): bias_en falls 0.1 ns, rst/rsh/valid 0.3 ns after en; bs = y on 6 of 6
    edges checked; active current 0.016 uA.
  - ctrl_seq2: en 200 ns before a rising edge (that edge is edge 1): rst on edge 16, valid on edge 32;
    bias_en follows en rising in 0.11 ns.
  - ctrl_pd: clock held low, en low: i(vdd) 5.02 nA; en high with the clock held: bias_en 1, rst stays 1,
    5.05 nA.

### ashmod_ctrl through the stock flow (flow/ctrl, scripts/ctrl_flow.sh)

We run rtl/ashmod_ctrl.sv through the kit's stock OpenROAD flow (platform ihp-sg13g2) with `make ctrl-flow`. Its
final netlist, written with its fill cells, is the ashmod_ctrl cell that pd simulates (R3); mod and agree run the
RTL in d_cosim. slang reads the RTL (SYNTH_HDL_FRONTEND = slang), the same front end as `make ctrl`. The flow
repairs at CORNERS = slow fast on the kit's Liberty (1.08 V 125 C and 1.32 V -40 C) with a hold margin of 0.1 ns,
and the SDC derates cell and net delays by 5 %, early and late. FILL_CELLS holds only sg13g2_fill_1 to fill_8,
because a decap_8 leaks 0.66 nA at typical, and the script fails on any decap in the final netlist. The
platform's power grid sets the die at 93.12 x 94.50 um (19.5 % utilization): its TopMetal straps need 53.6 um of
core each way and its ring a 16.5 um margin. Routing tracks sit on the cells' grid (0.48 um across, 0.42 um up)
with a global-routing adjustment of 0.3, and CTS_CLUSTER_SIZE is 8 because the Liberty fanout limit binds the
clock tree.

The SDC assumes:
- clk at 64 kHz.
- en is asynchronous. Its release must reach every flop and bias_en within 1 us. Removal is not timed, because
  only sync1 can take a 1 at the release and sync2 gives it a period.
- y changes only after clk falls (the comparator decides in the gap after p1 and its latch holds through the high
  half), so it is constrained from the falling edge, between 0 and 100 ns.
- rst, rsh, valid and bs settle within half a period of the rising edge into 10 fF, every input driven by a
  sg13g2_buf_1.

The flow's reports time both corners in one session, so scripts/ctrl_sta.tcl times each corner alone on
6_final.odb, 6_final.spef and 6_final.sdc, and scripts/ctrl_flow_report.py prints the worse of setup and hold at
each. KLayout's DRC uses the flow's minimal deck with its density rules off, because density is judged on the
finished chip after fill.

The flow's port buffers are left out (DONT_BUFFER_PORTS): at 64 kHz the flops drive the analog blocks directly,
and the seven buf_1 that the flow added raised pd's power-down current at ff_hot from 721.3 to 798.3 nA (Attempts,
power-down at ff_hot, 4).

| figure (CI of 6766024, layout) | value |
|---|---|
| violations (router DRC, antenna, KLayout DRC, setup, hold, slew, cap, fanout) | 0 |
| worst slack, slow / fast (hold, sync1 to sync2) | 0.2968 / 0.1254 ns |
| cells | 9 flops, 3 clock buffers and a clock-tree load inverter, 1 other buffer, 1 tie, 192 fill, no decap, no antenna diode; 223 in all |
| pd on this netlist at tt / ss_cold / ff_hot | i_pd 9.86 / 3.05 / 721.3 nA, i_active 3.92 / 3.75 / 5.06 uA (9.29 nA and 3.914 uA at tt on make ctrl's netlist, CI of 02c76a6) |
| run time, 2 cores | about 1 minute |

### Sequencer bench and reset test (benches/ctrl_tb.sv, benches/ctrl_reset.sv, scripts/ctrl_tb.py)

We check the sequencer in Icarus against a cycle model written from the control sequence rather than from the RTL.
The model counts the clk rising edges taken with en high since en rose. It expects rst to fall and rsh to rise on
edge 16, valid to rise on edge 32, bs to hold y from the last edge, and every output to be cleared while en is
low. The bench runs the clock at 64 kHz and compares all five outputs with the model 0.1 ns after every clk edge
and every en change: 4020 checks on each of three views, the RTL, the netlist that make ctrl writes and the stock
flow's final netlist, the last two with the kit's Verilog cell models.

Its cases are:
- en raised and lowered at 20 phases (1 ns either side of both clk edges, and 16 phases spread over the period);
- pulses over no edge and over 1 to 33 edges, falling 1 ns after an edge or 1 ns before the next;
- 2 ns low glitches after valid;
- the clock stopped high and low before the release, before valid and after valid, then resumed;
- en lowered and raised again while the clock is stopped;
- random y from a fixed seed, changing a quarter period after each edge.

The reset test holds en, clk and y unknown for 100 ns, as while the supply ramps. It then samples every output
eight times a period and after every clk and en change through enable, release, valid, disable and a stopped
clock, and counts each unknown or floating value (516 samples a view). The figures of ctrl_tb are the sums over
the views (rows ctrl_bench and ctrl_reset). The planted fault release_count_15 moves the release to edge 15 and
valid to edge 31, and ctrl_tb counted 592 failures with it on the two views it then had. Icarus 13 rejects the kit
models' `ifnone` edge-sensitive timing paths, so the script simulates a copy of the cell models without them;
those paths carry zero delays only.

Both simulations are zero-delay. An en change 1 ns from a clk edge lies outside the kit flop's recovery window (at
most 0.80 ns in the slow Liberty), so there the model's edge count is also the circuit's. Changes inside that
window, where edge 1 may be either of two edges, and metastability of the first synchronizer flop are not
simulated. Cell delays, setup, hold and minimum pulse widths are judged by ctrl_flow, not here. A 2 ns en glitch
is taken as a full reset, while the slow Liberty asks for up to 4.1 ns of RESET_B low at its slowest input slew,
so the datasheet asks for en low at least one clock period.

### clkgen (ip/clkgen.spice), ports vdd vss clk en y p1 p1b p1e p1eb p2 p2b p2e p2eb pc dpb dn
- Gate latches: a = en*(NOT clk + a) (OAI21 + inverter; opens while clk is low), b = clk*a + en*b*(NOT clk + a)
  (complex gate + inverter; passes a while clk is high, consensus term for a hazard-free hold). p1 is requested by
  clk*a, p2 by NOT clk*b, so p2 runs only after a p1 and the first p1 comes at the first rising edge with a high.
  en low clears a and b at once: the phase running when en falls ends at once (a shortened phase, no extra
  pulse; the sequencer sets rst in the same instant).
- Non-overlap: cross-coupled NOR pair; each side waits for the other's late phase plus a gap delay. fb1 = p1
  delayed by six slow stages and two inverters, fb2 = p2 delayed by one slow stage and an inverter. The gap after
  p1 holds the comparator's decision, and the gap after p2 only has to keep p2's switches off before p1e closes.
- Why so few stages: the whole circuit's transient takes about seven time points for every transition of a slow
  stage, and each chain passes both edges of its input. With 22 stages (3 for each lead, 8 for each gap) about 330
  of mod's 780 time points a period fell 10 to 60 ns after the clock edges (Attempts, mod's run time). Now there
  are nine: one for each lead, six for the gap after p1 and one for the gap after p2. The plan
  gave gaps of 10 to 50 ns and leads of 3 to 15 ns. We keep each delay at the fewest stages that meet what it is
  for, so the gap after p2 (2.0 to 4.3 ns) and the leads (1.8 to 3.9 ns) now sit below the plan's ranges. A
  2 ns lead is enough for bottom-plate sampling, because the phase lines switch in well under 0.5 ns.
- A slow stage: a short switch pair (PMOS 0.3/0.13, NMOS 0.15/0.13, gates on the stage input) between two long
  limiters, PMOS 0.3/2 (gate enb) and NMOS 0.15/5 (gate en), about 2.6 uA at |Vgs| = vdd (tables: PMOS L 2
  8.8 / 8.4 / 8.7, NMOS L 5 18 / 22 / 15 uA/um at tt / ss_cold / ff_hot), into 10 fF of cap_cmim plus the next
  stage's switches and junctions: about 0.2 V/ns and 2 to 4 ns a stage. Keepers (a minimum PMOS on en at the odd
  stages, a minimum NMOS on enb at the even ones) hold every node at its idle level while en is low, as p1, p1e,
  p2 and p2e low set it, so en starts the chains settled and no node ramps at power-up.
- Why the limiters sit on en and not on the stage input: the kit's thin-oxide gate current is 0.47 nA/um2 for
  an NMOS at Vgs = 1.2 V (tt; 5.0 nA/um2 at ff_hot, PMOS about a sixth of that; one-device operating points, a
  scratch deck), and L 5 NMOS leak six times more than L 0.13 ones at Vgs = 0 (0.16 against 0.026 nA/um at tt).
  Plain inverters of the same long devices put 30 um2 of gate at full bias in power-down: 10.2 nA at tt
  (clkgen_tr on the inverter-chain cut of this work); with the limiters off and only 0.06 um2 of switch gate on
  each held node, 1.29 nA.
- Early phases: p1 = p1e OR d1, d1 = p1e delayed by one slow stage and an inverter, so p1 rises with p1e and
  falls one stage after it. pc = NOT clk * NOT p1d * b, p1d = NOT g1_1 (p1 delayed by one slow stage);
  dpb = NAND(y, p2); dn = NOR(y, p2b). The chains' last nodes drive an inverter, never the NOR pair itself: with a
  slow stage on the NOR's input, n1 rising kicked fb2 0.24 V up through the NOR's gate-drain capacitance (Design
  failures, clkgen).
- pc rises one slow stage after p1 falls, so the comparator decides in the gap and its edge stays apart from
  p1's. With pc straight from p1 the two edges coincided, and CI's mod stopped twice there (Design failures, whole
  circuit). With pc from p1e (the first cut's choice) the decision fell in the lead, and its kick on x2, -14 mV
  through ota2's output, was still there 2 ns before p1 ended, where pd reads the integrators. x2 only feeds the
  comparator and int2 holds its charge through the kick, so the conversion never saw it; the reading did.
- The strobe stays in the gap after p1. A strobe at the start of p1 would free the gap, but Cs1's recharge then
  moves vcm, the comparator's reference, by 20 to 50 mV during the decision (review R20). A decision that ends
  after p2 rises would let the DAC select change inside p2 and kick vg1 twice. So the gap after p1 keeps six of
  its eight stages, and the comparator keeps its input and decision inside it: ck to q in 4.2 / 8.7 / 3.3 ns
  leaves 10.0 / 11.9 / 8.9 ns before p2e rises (cmp, below). The stages cut are the leads' and the gap after p2's.
- The plan asked the comparator to resolve 1 mV within half the gap at ss_cold. With six stages it resolves 1 mV
  12.7 ns after p1 falls against a half gap of 12.3 ns. What the gap must hold is the decision before p2e rises,
  so we budget that instead, as the review of the change proposed: 1 mV decided at least 2 ns before p2e rises,
  and 0.1 uV before it, at every corner and crossing (4.4 ns and 3.3 ns at x_ss_high, the narrowest).
- Why six gap stages and not four: the stage current grows with (vdd - Vth) squared, much faster than the
  comparator speeds up. With four stages and the first comparator, ss devices at 1.32 V and -40 C with bcs
  passives left a 6.98 ns window for a 6.8 ns decision at 1 mV, and inputs of 100 uV and below were decided
  after p2e rose (review of the clock change, C1). With six stages that corner leaves 4.5 ns at 1 mV and 3.3 ns
  at 0.1 uV (the review's cmp_clk bench, comparator on pc with q on y). The faster comparator tried with four
  stages left 4.1 ns at 1 mV and none at 1 uV there, and was withdrawn (cmp, below).
- clkgen_tr (kit buf_1 clock, 1 ns edges; 30 fF on each output besides the cell's wire loads; 1 fF floor on every
  node; `make block BENCH=clkgen_tr CORNER=C`, schematic, the clkgen of this landing):

  | figure | tt | ss_cold | ff_hot |
  |---|---|---|---|
  | gap p1 fall -> p2e rise (ns) | 16.61 | 24.66 | 13.85 |
  | gap p2 fall -> p1e rise (ns) | 2.67 | 4.32 | 2.00 |
  | lead p1e fall -> p1 fall, p2e fall -> p2 fall (ns) | 2.41 / 2.42 | 3.87 / 3.89 | 1.82 / 1.82 |
  | pc rise after p1 fall (ns) | 2.39 | 3.99 | 1.72 |
  | pc rise before p2e rise (ns) | 14.22 | 20.67 | 12.13 |
  | slowest 20-80 % edge of the nodes that drive a gate (V/ns) | 0.194 | 0.159 | 0.198 |
  | runts, DAC select errors | 0, 0 | 0, 0 | 0, 0 |
  | first p1 after en, en 10 ns after a rising edge / 1 us into a low half (us) | 15.62 / 6.81 | 15.62 / 6.82 | 15.62 / 6.81 |
  | supply current running (uA) | 0.059 | 0.051 | 0.234 |
  | supply current, en low, clock held (nA) | 1.23 | 0.064 | 138 |

  The 22-stage clkgen gave a gap of 22.1 ns and a lead of 7.9 ns at tt on the same bench. With en low all phases,
  pc and dn stay low, the b outputs and dpb high (clock running and held); en low ends a running phase within
  1.1 to 2.6 ns. clkgen_tr also prints its time points a period over four steady periods (1252 at tt against
  1366 with the 22 stages, of which the bench's 20 ns step limit sets about 780).
- clkgen_soak at tt (5 ms, en shift 0) ran whole with four gap stages: 317 p1 and 316 p2 pulses. The six-stage
  cell was soaked in the whole circuit only (doc/soak.md).
