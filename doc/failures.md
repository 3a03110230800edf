# Design failures

Each failure met while designing, with its cause and its fix. Figures are schematic simulations; the benches
named are in benches/ (block benches run through benches/blocks.toml, the locked ones through
signoff/ashmod.toml).

## Whole circuit (mod)

- **Timestep too small at clock and phase edges of the whole circuit (mod), at every corner.** ngspice stopped
  with 'timestep too small' at a rising clock edge or 0.2-0.3 us after a falling one (where the phases switch),
  at a different edge for each change of options: tt 120.5 us to 2.07 ms, ss_cold 105 us to 1.96 ms, ff_hot
  128.1 us (the first count of the reset counter) in most runs. What was tried, on the whole deck and on a
  reduced copy (scratch runs, not kept): a behavioural clock gate, then a kit AND gate; buf_1, then buf_4 as the
  clock driver; 1 kOhm and 1 pF on every ideal edge; 1 pF on every analog pin; KLU and the default sparse
  solver; gear and trapezoidal; maxord 1; reltol 1e-3 to 1e-6; vntol 1e-9 with abstol 1e-15; gmin 1e-15 and
  1e-10; rshunt 1e12; itl4 100 and 500; bypass 0; trtol 1, 50, 1000 and 1e6; chgtol 1e-12 and 1e-10;
  newtrunc; tmax 20 to 200 ns; a dummy source whose breakpoints fall 20 ns before each clock edge. None runs
  the whole 2.7 ms at all three corners. What the runs show: the failure needs the sequencer's kit cells (the
  same deck with rst, rsh and bias_en from sources ran through every such edge); a kit-cell chain driven from a
  slow edge (the bench's AND gate and buffer behind 1 kOhm and 1 pF) fails on the sequencer's own bench, the same
  bench with an ideal edge straight on clk, or with the source straight into the buffer, runs through; a very
  loose truncation test (trtol 1e3 or 1e6) passes the edges but the sequencer then loses its count (rst never
  falls at ff_hot), so the step control is doing real work there; the installed ngspice is built with
  --enable-predictor, and the kit's PSP model has no voltage limiting. Cause: not found then (found later: see 'What the clock-edge
  stops are' below). Fix so far: the clock
  comes from a source with 1 ns edges and a pulse count (it stops by itself), straight into the kit buffer; en
  likewise; tmax: see the next entry.
  Later runs (scratch, one thread each, step limit 30 ns; s2 is mismatch sample 2 at tt, which stops at 198.4 us
  with the deck as committed): the step falls to 3.75e-20 s before ngspice gives up, so Newton fails even with every
  capacitive node pinned by C/h, at a clock edge or 0.23-0.34 us after a falling one (where f1 crosses its
  inverter's threshold and p2e rises). The default sparse solver stops at the same 198.441 us as KLU, so the linear
  solver is not the cause. What moved the stop but did not remove it: pivrel 0.1 (s2 128.1 us); pivtol 1e-20 and
  itl4 50 (s2 198.4 us, unchanged); rshunt 1e13 (s2 0.65 ms, sample 4 0.32 ms, tt 0.35 ms, ss_cold 0.46 ms); rshunt
  1e12 (s2 1.37 ms); vntol 5e-5 with abstol 1e-11 (tt 1.20 ms, s2 1.64 ms); the same with reltol 5e-3, with and
  without rshunt 1e11, the relaxed tolerances a kit maintainer gave for a large SG13G2 deck in the kit's issue
  'SG13G2_IOPad ngspice transient trouble with diode instance' (tt 0.27 and 0.30 ms, s2 0.12 and 0.22 ms). Backward
  Euler (maxord 1) ran about 2.5 times slower and stopped too: ss_cold at 1.02 ms after 50 minutes, tt with trtol 20
  at 0.75 ms, tt with a 100 ns step limit at 0.50 ms (s2 reached its 50-minute limit without a stop; tt at 30 ns and
  sample 4 were ended unfinished after 50 minutes, to free the cores for CI). A scratch copy of the kit's models
  with induced gate noise off (swign 0, a noise-only switch) stopped s2 at the same 198.441 us (whether the
  parameter reached the model was not checked). No option tried lowers the rate of such stops to what 2.7 ms needs.
- **mod stopped in the supply ramp at ss_cold (4.24 us, vdd 0.46 V; soak of the decks, step limit 100 ns).**
  pd, with the same ramp and a 30 ns limit, passed it at every corner. Cause: a step of up to 100 ns while the
  latches of the sequencer, clkgen and cmp pick their power-up states as vdd crosses the thresholds. Fix: a step
  guard in mod, breakpoints 1 to 9 ns apart from 2 to 7 us (a counted pulse train on a node of its own); a copy of
  the stopped run cut at 40 us then ran through the ramp (6354 time points, 48 s).
- **CI's mod stopped where pc rose with p1's fall** (mismatch samples 1 and 6 at tt, 429.07 and 960.32 us, 7.5 and
  8.5 ns after a falling clock edge; CI of commit 6f48177 on a clean clone) once pc was taken from p1 itself: the
  comparator's strobe and p1's switch edges in one event. The decks soak before that change (pc from p1e) ran mod
  whole at tt and ff_hot. Fix: pc from p1 delayed by one slow stage (2.1 / 3.5 / 1.5 ns after p1 falls).
- **Stops at a rising clock edge from a quiet state (cause found later, see the next entry).** CI's mod at ss_cold stopped on one too
  (499.375 us, and sample 5 at the same edge; CI of dd7366f). Samples 4 and 6 of that CI stopped 27 and 25 ns
  after a rising edge (843.152 and 1093.15 us), where the gap ends and p1e and p1 rise. pd with en moved 3 ns at tt stopped at
  128.125 us (the edge where the reset counter first counts) and clkgen_soak alone at ss_cold (en moved 3 ns,
  step limit 100 ns) at 197.5 us, both exactly on the clock source's breakpoint, with no node moving faster than
  0 V/ns in the 20 ns before (the soak's probe). The same pd deck cut at 135 us in place of its full length ran
  through that edge, so the stop hangs on the step history, not on the circuit's state: one run a case proves
  nothing here. A copy with the clock from a breakpoint-free B-source (tanh of a sine, 1 ns edges) also ran
  through, for the same reason proving nothing. Both stops have a kit buffer (sg13g2_buf_4) on the clock and no
  sequencer in the second, so the sequencer's flops are not needed for it. The stops are repeatable for a given
  deck: CI's mod at ss_cold stopped at 499.375 us on commits 6f48177 and d1b8ff8 alike, and the same clkgen soak
  deck stopped at 197.5 us again when run by hand. Copies run by hand: the clkgen deck with its clock source
  straight into buf_4 (no 1 kOhm and 1 pF) and with no buf_4 were both still running at well over the wall time
  the original took to stop (stopped by hand, so 'passed 197.5 us' is read from time, not from a log); pd's
  stopped deck without the clock's RC likewise; but mod at ss_cold with its clock moved 0.1 ns stopped at
  93.125 us (a rising edge) with and without the RC. So the RC is not the cause on its own. Not fixed; the soak record lists the stops.
- **What the clock-edge stops are: Newton iterates that run away, and a skipped breakpoint.** Found with a
  scratch copy of the kit's PSP 103 Verilog-A, compiled with OpenVAF with `$strobe` lines added (the kit's own
  model files untouched; the copy and its runs are not kept), and `set ngdebug` in the start-up file, which prints
  'non-convergence, node ... is nan'. What the runs showed (schematic, scratch copies of mod cut at 400 or 520 us
  and of the block soak's clkgen deck that stopped at 197.5 us):
  - Every stop is a NaN. The failing attempt's solution is NaN at every node; ngspice then names the first free
    node (clkr, vin) or the one native diode. The NaN comes from an iterate that had already run away: in a mod
    copy stopped at 93.126 us (1.6 ns after a rising edge), the sequencer's flop nodes were at -15.8 and +13.5 V
    one iteration and 1e31 V the next; PSP returns NaN there, and the OSDI retry starts from that NaN.
  - Such runaway iterates are common and mostly recovered: a 400 us copy of mod at tt had 80 Newton attempts with
    a node beyond 5 V (the largest 174 V), in clkgen's buffers, the StrongARM's pair drains (-10 V at its
    decision) and the sequencer's flops, each at a clock edge. PSP has no voltage limiting (SPICE's own MOS
    models limit each Newton step), so a node of 1 to 2 fF under a 0.5 to 1.6 ns step takes a Newton step of
    gm * dVin / (C/h), several volts. The stop is the tail of that distribution.
  - A 1 fF capacitor from every node to ground (`cshunt=1f`) cut those attempts from 80 to 25 and the largest
    iterate from 174 V to 19 V (same copy; 0.3 fF: 63 and 78 V; 3 fF: 19 and 28 V); clkgen alone at ss_cold had
    246 such attempts in its first minutes and 106 with it. It adds 2 % to the run time. Every node of a drawn
    circuit carries at least that much wire, so it stands as a floor under the wire loads, in every bench.
  - The rising-edge stops from a quiet state are a different thing: in both cases looked at (clkgen alone at
    ss_cold, 197.5 us; mod at ss_cold, 499.375 us, the edge where CI's mod stopped on three commits) the failed
    step ends 10 ns after the edge's start. ngspice 45 sets a PULSE source's next breakpoint by folding the time
    into the period with floor(); where (t - td)/per comes out an ulp under an integer, the source asks for no
    breakpoint at the end of the rise, and the first step after the edge is a tenth of the step before (100 ns in
    a quiet half): one 10 ns step across the clock edge, the kit buffer and all the flops. Fix: a second PULSE
    source with the clock's period and its edges 0.3 ns later on a node of its own (benches/clock_guard.inc), so
    each edge has breakpoints from a source whose fold rounds differently. The mod copy at ss_cold with both
    measures ran past 499.375 us to 520 us (with the floor alone it stopped at 499.375 us again, 10 ns step).
  - Looser tolerances run faster and run away more (mod at tt with the floor, seven runs at once, the scratch
    model): the default trtol 7 with reltol 1e-4, 0.77 s a simulated us and 25 runaway attempts in 400 us; trtol
    20, 0.59 s/us and 174 attempts in 520 us; trtol 20 with reltol 3e-4, 0.46 s/us and 386 attempts (largest
    1840 V). The options stay at gear, reltol 1e-4 and the default trtol.
- **mod never ran at ss_cold in CI.** The sequencer was listed in the sign-off configuration by `netlist =`; the
  rows that hold at every corner (ones_density, bias_settle, int_settle) ask for each cell's schematic and
  stopped with 'ashmod_ctrl has no schematic' before any ss_cold run (CI run of commit c8a46c1), while the
  tt-only rows and the mismatch samples ran. Fix: the synthesised netlist is listed as the sequencer's
  `schematic`.
- **The sequencer's kit cells were missing (mod, tt).** With the synthesised netlist listed by `netlist =`,
  sign-off adds only the kit cells named in the deck; ngspice stopped with 'unknown subckt' for the cells inside
  it. Fix: the kit's cell netlist is included in [spice] of the configuration (with `schematic =`, as the
  sequencer is listed now, signoff adds the cells too).
- **The measurement's parameters were not visible in the control section.** `$&vdd` read the node vdd's
  vector, not the parameter. Fix: the timing reaches the control section through .csparam under names of its
  own (m_vdd, m_T, ...); tests/test_mod_measure.py runs the measurement on waveforms with known figures.
- **The second power-down window was never measured.** The transient's stop time reached `tran` through `$&`,
  which prints six digits: 2.67984 ms in place of 2.679844 ms, so the run ended 3.75 ns before the window's end
  and the guard against a cut-short run dropped i_pd2 (and with it i_pd_na). Fix: the run goes 1 us past the
  last window.
- **A missing data-valid edge printed a density of 0.** Fix: every figure that needs an edge is printed only
  when that edge was found (test_missing_valid_gives_no_density).

- **The soak script's own faults (first soaks of this work).** clkgen_soak set its en shift inside an expression,
  so signoff refused seven runs that passed `shift` (a deck must use `{shift}` literally): fix, `.param en_shift =
  {shift}` as mod does. The probe of a stop reran ngspice with a relative start-up path from inside the run's
  folder, so the kit's models were missing and every probe failed: fix, an absolute path. The record's heading read
  the commit when the soak ended, not when it started: fix, read at the start (the first two records carry a
  correction).

- **The d_cosim view of the sequencer clocked its RTL twice on some clock edges (mod at tt, rst on the 8th edge
  after en, not the 16th).** The adc_bridge had two thresholds (0.5 and 0.7 V), and a time point inside the band
  hands Icarus an x: 0 -> x and x -> 1 are each a posedge. Fix: one threshold at vdd/2. Icarus also sees no
  negedge of an en that starts at 0, so the view holds the logic's en at x until the macro's vdd passes 0.6 V (the
  x -> 0 edge then resets it, as the kit flops are reset in the supply ramp), and the bridges drive an x as 0 V.
  With both, mod at tt read rst after 249.99 us and valid after 499.99 us, as with the kit cells.
- **With trtol 20 and reltol 3e-4, mod at ff_hot stopped at 1257.19 us, within a few ns after a falling clock edge**
  (a pilot run of mod at the three corners on the four-stage clkgen and the 2u/0.4u comparator; tt and ss_cold ran
  whole, 0.625 at both, in 9 minutes three at once). The looser truncation test lets the step grow into the lead,
  p1's fall and the decision. Fix: trtol 7 (with xtrtol 7) and the sign-off's reltol 1e-4 in mod. A copy of mod cut
  at 190 us with a 500 ns step limit and the same tolerances stopped at 132.194 us, 6.5 ns after a falling edge;
  the limit stays 100 ns (Attempts, mod's run time). Later fix (commit 1424903): the same tolerances under the
  phase-window step guard (benches/step_guard.inc), kept after a soak with no stop.
- **mod with the extracted int1 stopped at tt at 210.321 us, 8.7 ns after a falling clock edge (first run with
  int1's layout key, commit ee342c2, 2 ns guard spacing).** The stop repeated in a probe copy: outp and outn fell
  together through 0.92 to 0.98 V (a decision in reset, near balance), di1 and di2 fell at 0.7 V/ns, g1_1 crossed
  p1d's threshold and g1_2 crossed mid-rail, after steps that grew from 0.05 to 0.38 ns since the guard's
  breakpoint 0.7 ns earlier. Copies cut at 400 us passed that point with each of: 1 ns guard spacing from 2 to 17
  ns after the falling edge (114.8 CPU-seconds), 0.5 ns spacing (122.8), trtol 10 with reltol 2e-4 (133.5), or
  trtol 20 with reltol 1e-4 (148.3). Fix: the 1 ns spacing there (commit 0149df6), with its soak on the extracted
  netlist (doc/soak.md).

## int1 layout

- **DRC, M3.d and M4.d (minimum metal area).** vg1's Metal3 track in the array channel held only a landing and
  its via (0.4 um long), and Cc's top-plate landing via sat 0.05 um from its n1 track. Fix: every track runs 0.4 um
  past its end vias, and Metal4 stubs reach at least 0.5 um past the via.
- **Area 50,603 um2 on the first cut** (about 30,000 planned), with the capacitor array placed above the device
  rows. Fix: the array over the rows, which use Metal1 to Metal4 only, at a 20.5 um pitch: 29,310 um2.
- **pm_int1 62.2 deg at tt on the extracted netlist of an earlier cut** (70.6 deg on the schematic). Every inner
  net ran to one trunk column, so n1 and n4 lay side by side over about 130 um (61 fF between them). Fix: inner
  nets on trunks of their own near their pins, n1 and n4 apart on every channel: 5.5 fF and 65.8 deg.
- **stab1 could not run on the extracted netlist** ('no such vector as rps', then a reset level of -0.002 V): it
  read the reset pair's gds from the devices xr1 and xr2, which the extraction renumbers. Fix: a replica pair in the
  bench, its terminals at vg1 and vof through ideal followers, and nodesets under both the schematic's and the flat
  names.
- **The follower-removed fault was not caught at ss_cold** (signoff/int1.toml): pm_int1 fell to 31.4 / 40.9 / 30.2
  deg (tt / ss_cold / ff_hot), but at ss_cold the rst sweep stopped at 0.82 V, where ngspice's transient operating
  point failed, and the sign-off counted the errors in that log as a crash. Cause: below the 1 GOhm level (0.860 V)
  the leakage into vg1 (about 8 pA) across the rising pair resistance runs vo to a rail (0.74 V at 0.825 V of rst),
  and without the follower the next point found no operating point. Removing the follower's sink as well left an
  operating point 16 mV from the sweep's, which stab1 refuses. Fix: the sweep stops 25 mV below the 1 GOhm level of
  a second replica of the pair on the ideal 0.5 V source (0.827 V at ss_cold), swept first. The fault now gives
  31.4 / 40.9 / 30.2 deg without an error, and the design's figures did not move by more than 0.3 deg.
- **int_settle failed at tt and ss_cold with int1 extracted: 5.88 and 5.65 mV against 5 mV** (pd, CI of 80229a9;
  0.25 mV at ff_hot, and 0.30 to 0.57 mV on the schematic int1 in CI of a51b763). pd read x1 and x2 2 ns before
  the last p1 fall, which at tt and ss_cold is after p1e falls (2.6 ns before p1 at tt). Ci1's bottom plate (vof,
  that is x1) lies over the switch row's channel, 4.2 to 5.5 fF to each of p1, p1e, p2e, rst, rsh and dn, so p1e's
  edge kicks x1 by about 8 mV in the reset phase, where only ota1's own bandwidth brings it back (a scratch copy of
  pd at tt, cut 40 us after en). Fix: pd reads the integrators 2 ns before the early phases fall, where the next
  stage samples them; at tt x1 is then 0.3 mV from vcm. The coupling itself is not changed: the kick is the same in
  every period, so it adds a constant to what int2 samples, and the model's inj1_v and the agree runs include it.
  Phase tracks under the dummy ring, or a shield under the array, might remove it; neither was tried.

## ota1, int1, stab1, noise1

- **ota1 inverted.** First netlist put inp on the pair device whose drain is the mirror diode: inp became the
  inverting input and the follower railed at 0 V (ota1_ol, tt). Fix: inp on the device that drives n1 (the
  mirror output, second-stage gate), inm on the diode side.
- **Second-stage gate too low at ff_hot.** With M3/M4 and M2 in weak inversion at L = 5 um, the long NMOS
  threshold at ff_hot (~0.1 V) put n1 (M4's drain) at 18 mV: M4 in triode, DC gain 27 dB (ota1_ol, ff_hot).
  Fix: mirror at ~9e-7 A a square (W 5, L 15: vgs >= 0.15 V at ff_hot, 75 um2 for flicker) and M2 short
  (L 3, W 2.5) with its vgs 20-45 mV above the mirror's at every corner (n1 > n4). A matched long M2 (L 15)
  tracked no better (n1 < n4 at ff_hot) and its gate cap cut the follower PM to 51-58 deg.
- **Open-loop bench read 51 dB.** A 1 MOhm DC-feedback resistor from out to the AC-grounded inm loaded the
  output; with 1 GOhm the input gate leakage (~10 pA) shifted the op by 10 mV. Fix: DC feedback through 1 GH.
- **stab1: ops on wrong branches.** A plain op with the reset pair above ~5 GOhm fails Newton, gmin and source
  stepping, and ngspice's default 10 us transient op leaves a non-settled state (offsets of +80 mV with the
  wrong sign, ss_cold integrating phase 26 mV against 3 mV from continuation). Fix: the rst level comes from a
  DC sweep of rst from vdd down (continuation), `optran ... 100m` makes the fallback settle (10 x Ci1 x 1 GOhm),
  nodesets on the loop nodes, and the bench checks the op's vo against the sweep (max 2 mV) before printing.
- **stab1 offset near the 20 mV limit at ff_hot.** vo - vcm = leakage into vg1 x the 1 GOhm pair: input-pair
  gate tunnelling (12 pA at 160 um2) plus the on p2e switch's gate current (9 pA, W 0.45 L 0.15) gave 19.2 mV.
  Fix: pair 160 -> 110 um2 (flicker 7.4 -> 8.6 uV, still under the 10 uV target), p2e switch W 0.39 L 0.13,
  rst held 2 mV (not 5) below the 1 GOhm crossing: 16.7 mV. Still the tightest stab1 margin (see design.md).
- **Falling slew 0.17 V/us.** Two causes: the follower sink (0.5 uA nominal) must carry Cc's current, which
  reaches the 0.625 uA tail; and at ss_cold the W 10 L 1 follower's vgs left its sink in triode. Fixes: sink
  0.75 uA; follower W 20 L 4 (lower threshold, deeper weak inversion): 0.23-0.24 V/us at every corner.
- **Mirror ratio 1.5x off.** The follower sink (W 12, ng 2: 6 um fingers) against its diode (W 2, ng 1) ran
  1.16 uA for 0.75 uA (narrow-width threshold shift): ota1 at 2.90 uA. Fix: equal finger widths (ng 6): 0.79 uA.
- **ota1's GBW is 0.45 MHz with ff devices at 105 C and wcs passives (make crossings, x_ff_wcs).** The plan's
  budget is 0.5 MHz. The wcs Cc (2.2 pF) and the lower gm/ID at 105 C take it there, while at ff_hot the bcs Cc
  hides it. Two mends were tried on stab1 and ota1_ol (scratch runs, not kept):
  - A tail of 0.75 uA (6 units, sink 7 units) gave 0.51 MHz, but the pair's gate current grows with its current
    in weak inversion, and stab1's vo offset at ff_hot reached 20.9 mV against the bench's 20 mV check.
  - Cc 1.7 pF gave 0.51 MHz and kept the offset (16.7 mV), but pm_int1 fell from 70.2 / 67.3 to 65.4 / 62.5 deg
    (tt / ff_hot).
  Neither was kept. What the budget is for, x1 settled within the phase, holds there: the step settles to 1 mV in
  1.15 us of the 7.5 us phase and stab1 gives 70.5 deg. The case stands in signoff/pending.
- **Control-block vectors lost between analyses** (bench code): every op/ac/dc makes a new plot, so `let`
  results vanish and the loop counter of a search reset. Fix: scalars in `set` variables, AC results read as
  ac1.<vector>; a comment line containing ".control" also broke a scripted edit (cut the deck short).

- **ota1_ol printed its GBW in Hz under the name gbw_mhz** (bench code; the crossing runs read it). Fix: the figure
  is divided by 1e6 before it is printed.

## ota2, int2, cmp, stab2

- **ota2 gain at ff_hot was low: 61.5 dB, 60.6 dB at out = 0.35 V (ota2_ac, schematic).**
  - Cause: sg13_lv NMOS has low gm/gds (tt table, 400 nA/um: 30 at L 2). At ff_hot the first-stage mirror
    (0.3u/2u) sat at Vds 0.16-0.18 V, on the knee: gds at Vds 0.15 V is 3x that at 0.3 V.
  - Making it longer at the same density (0.6u/4u) changed nothing: 61.5 dB.
  - Fix: 0.3u/4u, higher density. Vgs is now 0.19 V at ff_hot and 0.38 V at ss_cold. Gain is 67.3 dB at ff_hot
    (66.1 dB at the swing edge).
- **ota2 nulling resistor of 100 kOhm was close to 1/gm6 at ff_hot (105 kOhm).**
  - Cause: the zero moved near the right half plane at the hot corner.
  - Fix: 200 kOhm. The stab2 margins at ff_hot went from 82/82 to 91/96 deg (integrating/sampling).
- **ota2's offset put int2's reset output 3.4 to 7.1 mV from vcm on the mismatch samples (R14; 0.54 to 5.50 mV on the circuit of 25f4f10, make pd-samples).** The 0.3 x 4 um
  NMOS mirror alone gives 2.7 mV of the 3.5 mV sigma(vos). A stacked 10 um2 mirror with a 40 um2 pair and Cc
  0.9 pF gave 1.08 mV and 0.49 to 1.21 mV on pd's samples, but mod runs with it stopped at comparator decisions
  (one of two finished corner runs of its soak, at ss_cold, 1319.7 us; five of nine with the sequencer on its own
  supply). It was withdrawn; the finding stays open (Attempts, ota2's offset).
- **cmp decided toward its previous decision at tt (first cut, NAND SR latch on the StrongARM outputs).**
  - Cause: a NAND input loads its node more when the other input holds the series NMOS on. The state of q/qb
    made outn lighter than outp, and a -1 mV input resolved as +1 in 1 ns.
  - Fix: equal inverters between the latch outputs and a NOR SR latch.
- **cmp at ff_hot decided inp > inm in every cycle (3 wrong of 6, cmp_tr).**
  - Cause: in precharge the tail node rises to ~0.5 V. The fast tail (2u/0.13u) pulled it to 0 in 0.3 ns.
    Through the pair's Cgs this kicked inm (1 kOhm, bare) by -24 mV and inp (0.2 pF) by -3 mV, while the latch
    was already deciding.
  - Fix: a weak tail, 0.3u/1u. The tail node now falls over ns and the kick peaks at 5.2 mV. ff_hot decides
    ±0.2 mV correctly; decision time is 3.6 ns at ss_cold.
- **stab2's first operating point at ss_cold fell back to a transient op.**
  - Cause: it started with rst at 0.6 V, a pair of a few GOhm, so vo had no firm DC path. Gmin and source
    stepping failed (known trap: a failed op silently becomes a transient one).
  - Fix: the deck starts at rst = vdd (reset on, OTA as a follower) and steps down. No run now logs
    'Transient op started'.
- **stab2 control block lost its loop variables.**
  - Cause: `let` vectors belong to the current plot, and every op/ac makes a new one, so `vr` vanished after the
    first op. Separately, `>` in a control line is an output redirect.
  - Fix: the state is kept in `set` variables, and comparisons use `gt`.

- cmp, block soak (clkgen and cmp, 5 ms, inp a +-0.5 mV triangle about vcm, step limit 30 ns; seven runs): one
  stopped at ss_cold at 215.946 us, 8.5 ns after a falling clock edge, with outn and outp at 0.60 V, 11 mV apart and
  regenerating, and the step grown to 0.54 ns. The equal output inverters were near their threshold, so s and r
  both started to rise into the SR latch within that step (cmp_meta: both reach 0.16 V together near balance at
  ss_cold). A rerun from 215.5 us with breakpoints every 100 or 250 ps in that decision passed the site. Fix: skewed
  inverters (s, r rise only from a node well below mid-rail): sr_both_v 0.008 V.
- **A faster comparator stopped mod at ss_cold (soak of commit 63565ab: 569.7 us, near the decision after the
  falling clock edge at 569.6875 us; the printed time has four digits).** The comparator had a 2u/0.4u pair and a
  0.5u/0.5u tail (ck to q 3.90 ns at ss_cold against 8.74 ns), sized for a four-stage gap. The nine mismatch runs
  at tt of the same soak ran whole, and the soak was stopped by hand after this stop. A pilot of the same
  comparator with trtol 20 had stopped at ff_hot too, just after a falling edge. Cause not proven: the stronger
  tail discharges outn and outp about twice as fast, which is where earlier decision stops sat (the sequencer's
  own supply, below). Fix: the first comparator, with six gap stages to hold its decision (review of the clock
  change, C1).

## bias, clkgen, sequencer

- **Power-down current 665.6 nA at ff_hot against the 300 nA stretch row (pd, CI of 8c96b7d).** pd_blocks, which
  holds each block at pd's power-down levels on its own supply, put 475 nA of it in the sequencer's kit cells
  (nine dfrbpq_1 at 37 nA each), 146 nA in clkgen and 44 nA in everything else. No mend of the analog blocks could
  reach 300 nA. The sequencer on its own supply behind a PMOS header reached 259.9 nA but was withdrawn (next
  entries).
- **clkgen with long PMOS stopped mod (scratch run, not kept).** In power-down 15 minimum-length PMOS of clkgen are
  off above low nodes and carry 118 nA at ff_hot (8.1 nA/um at L 0.13 against 1.1 nA/um at L 0.3). With 13 of
  them at L 0.3 clkgen drew 63.9 nA and clkgen_tr kept its gaps, leads and edges, but mod at tt stopped at
  272.8 us, at the first decision after the reset release, where the same deck with the old clkgen ran on. The
  change was withdrawn.
- **rst fell for 1 to 2 ns when en rose, in the first cut of the sequencer's supply (found in the review of the
  change, with a stand-in of the sequencer's cells).** The isolation was opened by en, and rst was rst_c OR NOT en.
  rst_c is high in reset but can only rise with vddc, which takes about 3 ns at ss_cold to pass 0.85 V, so rst
  fell to 0 V for 2.1 ns at ss_cold and 0.85 ns at ff_hot. pd on our own top with the isolation opened by
  en_c (en AND vddc) instead still read rst's first fall 7.6 ns after en at ss_cold. Our probe copy showed why:
  the unpowered outputs float at about 0.2 V, vddc's rise lifts them to 0.4 V through their junctions, and the
  flops drive them low only once vddc passes 0.9 V, after en_c has released the reset. Fix: the outputs pass the
  isolation only once the sequencer's own synchronised enable (ready, clock edge 2) is high, ready_c is held at
  vss until en_c is up, and rst is made from rsh_c, which is low in reset.
- **With the sequencer on its own supply and the resized ota2, five of nine mod runs stopped (soak of commit
  fcb8402: mod at tt with en moved 3 ns, nominal and 8 samples with seed 2).** Every stop was 'timestep too small'
  9.5 to 15.6 ns after a falling clock edge (225.95 to 538.45 us), in the StrongARM's regeneration (a probe copy of
  the first: pc just high, outp and outn falling together at 0.9 V, x2 kicked 7 mV). Copies of four of the runs cut
  just past their stops ran through with either change alone. With the sequencer back on vdd, mod at ss_cold with
  the resized ota2 still stopped in a decision (1319.7 us, soak of 580437e). Cause not found; both changes were
  withdrawn, and the power-down row and R14 stay open (Attempts).
- pd's vint_err 14.1 / 8.4 / 19.3 mV (tt / ss_cold / ff_hot; limit 5 mV) with the chain clkgen (pd, decks soak on
  commit 4bb0f60). A pd copy saving x1 and x2 at tt showed both within 0.5 mV of vcm through the reset, except
  just after p1e fell: the comparator, strobed by pc from p1e, kicked x2 by -14 mV through ota2's output, and
  with the lead now 7 ns (30 ns in the first cut) the kick was still there 2 ns before p1's end, where the reading
  is. Fix: pc rises as p1 falls, so the decision and its kick fall in the gap. The p2 end has its own 7 mV
  transient 7 ns after p2e falls (int2's switch charge on x2); pd's placement of en reads the p1 end only.

- bias, first cut (plain NMOS diode mirror, L 8 um): ib1 0.282 uA instead of 0.25 (bias_tr tt). Cause: long
  sg13_lv NMOS in moderate inversion keep a strong Vds dependence (13% from 0.3 to 0.8 V); the diode sat at
  0.30 V, the output at 0.8 V. Fix: wide-swing cascode with the reference through an rppd, bottom drains matched
  at ~0.16 V; 0.2521 uA at tt.
- ctrl transistor bench: 'timestep too small' at clock edges (trouble node inside the bench's clk buffer), at
  varying edges, with a B-source clock gate, with kit and/or gates, with plain PULSE; max step 10-200 ns, trap or
  gear, reltol 1e-3, gmin 1e-11 and node shunts (rshunt 1e12) all failed somewhere; one run with a 100 Ohm source
  resistor went on silently with a wrong counter state (2 -> 0; rst fell on edge 19). Cause not found; the
  failures sit where a kit sg13g2_buf_1 drives the nine flops' clock pins. Fix: clk through a kit sg13g2_buf_4;
  both sequence runs then complete. The whole-circuit bench drives clk through sg13g2_buf_1 and may meet this.
- clkgen, first cut: gaps 72 ns and early-phase lead 13.8 ns at tt (below 100 ns and 20 ns): the delay caps
  (74 fF, 24 fF) were sized from the table's |Vds| 0.3 V currents, which understate the saturated current of the
  long PMOS. Fix: caps scaled by the measured ratio (254 fF, 63 fF): 222 ns and 30.7 ns at tt.
- clkgen, first cut: p1 rose 0.3 ns before p1e (both two stages from the NOR; p1eb carries more load). Fix: p1's
  NOR takes p1e itself, so p1 rises after it (0.2-0.6 ns over corners).
- clkgen, second cut (inverter chains of long devices, PMOS 0.3/2 and NMOS 0.15/5, into the next stage's gates;
  R10): clkgen_tr stopped reading figures at tt ('the measure ts found nothing') because fb2 showed a 0.24 V runt
  at the clock edge that starts the first p1: the slow stage held fb2 low with 2.6 uA while n1 rising kicked it
  through the NOR's gate-drain capacitance. Fix: no slow node drives the NOR pair; each chain ends in an inverter
  pair (minimum, then 0.5/0.3). clkgen_tr at tt then read runt_nodes 0.
- clkgen, second cut: power-down 10.2 nA at tt and 240 nA at ff_hot (clkgen_tr; the first cut 1.58 and 117 nA).
  Cause: the long devices' gates in the idle state. A scratch deck of single devices at tt shows the kit's gate
  current at 0.47 nA/um2 for an NMOS at Vgs = 1.2 V (5.0 nA/um2 at ff_hot) and L 5 NMOS leaking 0.16 nA/um at
  Vgs = 0 against 0.026 for L 0.13; the chains held 30 um2 of such gate, half of it at full bias. A header that cut
  the chains' rail while en is low gave 1.18 nA, but the chains then woke from all-low and rippled for tens of
  ns: a 0.053 V/ns edge and ten runts at every en rise. Fix: each stage puts two short switches between long
  limiters gated by en and enb, with keepers holding the idle levels while en is low: 1.29 nA at tt, no runt,
  slowest edge 0.175 V/ns (ss_cold). ff_hot is 143 nA, near the first cut's 117 nA, set by the minimum-length
  logic, which this cut did not change.
- **The four-stage gap after p1 left the first comparator no margin at ss devices, 1.32 V and -40 C with bcs
  passives** (review of the clock change, C1: the comparator on clkgen's pc with q on y, a review bench). The
  limiters' current grows with (vdd - Vth) squared while the comparator gains only 13 % from 1.08 to 1.32 V, so
  the window from pc to p2e shrank to 6.98 ns for a 6.8 ns decision at 1 mV, and inputs of 100 uV and below were
  decided after p2e rose. Fix: six gap stages: 4.5 ns to spare at 1 mV and 3.3 ns at 0.1 uV at that corner.
- **pd at ss_cold with en moved 3 ns stopped at 401.571 us with the nine-stage clkgen (soak of commit b054299; 1
  stop in 30 runs, every deck as CI runs it whole).** A probe copy stopped at the same time, 8.8 ns after the
  falling clock edge, while g1_1 (the gap chain's first stage) rose at 0.21 V/ns through the threshold of the
  minimum inverter that makes p1d for pc, with the steps grown to 0.6 ns. The 22-stage clkgen had the same path
  but its three-stage lead chain was still ramping beside it, which may have held the steps short (not checked).
  A lead, from one run: the same deck with a guard source whose breakpoints fall every
  0.1 ns from 2 to 14 ns after each falling clock edge ran whole (540 us, 2.96 nA, vint_err 0.30 mV), in 774
  CPU-seconds. Fix (commit 1424903): the phase-window step guard (benches/step_guard.inc) in pd and mod, a
  breakpoint every 2 ns from 2 to 16 ns after each rising and 2 to 40 ns after each falling clock edge. The copy
  without it stopped at 401.571 us again; with it the copy ran whole (540 us, 2.96 nA, vint_err 0.30 mV), and the
  soak of 1424903 ran 30 runs with no stop. p1d itself was not changed: 10 fF on it also ran that copy whole in a
  scratch circuit, but a circuit change would need clkgen's benches and crossings again, and the guard bounds the
  step for every node that moves in those windows.
- clkgen, third cut: the limiter stages (10 fF of cap_cmim on each node) ran faster than planned, about 2.2 ns a
  stage: gap 19 ns and lead 4.6 ns at tt with two lead stages, the lead near its 3 ns floor. Fix: a third lead
  stage, its output through one inverter (parity): lead 7.0 / 10.4 / 5.6 ns (tt / ss_cold / ff_hot).

## Loop model parameters

- **int1's fit gave leak1 = 0.163 and a1 = 0.122 with a residual of 38 mV, and the model 40.3 dB at tt** (model
  bench, first run, circuit of 8afc299 with int1 extracted). Cause: model_int1's ideal comparator compared the held
  x1 with a live threshold, a slow sine, so y flipped inside p2 whenever the threshold crossed the held value; the
  DAC switched in mid-transfer and a few steps of 0.3 V entered the fit. int2's deck had the same fault (one step
  of -80 mV). Fix: both decks hold x minus the threshold in the gap after p1 and decide on the held difference.
  The fit's residual fell to 187 uV (int1) and 6 uV (int2), and the model read 70.5 dB.
- **The int1 fit found k2_1 = 2.6e-4 and cost the model 5.4 dB** (same circuit, second run). Cause: x1 was read
  0.1 us before the end of the period, just after p2 fell, where vo still carried a kick of about 4 mV from the
  phase edges that depends on the step. Fix: x1 (and x2 in int2's deck) is read late in p2, 80 ns before p2e
  falls, which is the value int2 samples in the next p1. The residual fell to 15 uV, k2_1 to 7e-6, and the model
  read 76.7 dB at tt.
- The comparator's hysteresis read -0.23 uV at ss_cold against a search resolution of 0.49 uV, and the model's
  range check stopped on it. A hysteresis below the search's resolution has no defined sign, and a comparator whose
  memory favours the other decision is a circuit the equation describes, so the model now takes either sign.

## Sequencer flow and bench

- **The stock flow stopped at the floorplan with PDN-0185** (first die about 80 um square). Cause: the platform's
  TopMetal straps need 53.6 um of core each way, and its ring a 16.5 um margin. Fix: a 93.12 x 94.50 um die with
  the core on the site and row grids (flow/ctrl/config.mk).
- **scripts/ctrl_spice.py stopped on the flow's final netlist.** Cause: the clock tree's dummy load inverter has an
  open output, which OpenROAD leaves out of the netlist. Fix: with the Liberty given, an output pin that the
  netlist leaves open gets a node of its own; an open input still fails.
- **KLayout's DRC of the routed sequencer gave 15 errors, all density rules.** Cause: an unfilled block fails the
  density rules, which apply to the finished chip after metal fill. Fix: the flow's minimal deck runs with its
  density rules off on the block.
- **Icarus 13 would not compile the kit's Verilog cell models** ('sorry: ifnone with an edge-sensitive path is not
  supported', 68 statements). Fix: scripts/ctrl_tb.py simulates a copy of the models without those statements,
  which carry zero delays only.
- **stab1 gave no figure at the crossing x_ss_high** (ss, 1.32 V, -40 C, bcs). Cause: its first operating point
  failed with the bench's nodesets on ib and on ota1's tail node, which were set at 1.2 V. Without either, a copy
  ran whole (pm 69.0 / 75.9 deg), but the same change made stab1 fail its checks at tt (op 12.9 mV from its sweep).
  Not fixed: the bench stays as it is and the case is listed in signoff/pending.
- **pd stopped at every corner with mod's step control** (trtol 20, reltol 3e-4, 300 ns limit; copies on ab029fc):
  ss_cold at 3.71 us in the supply ramp, ff_hot at 362.5 us on the bench's en buffer, tt at 456.3 us. Cause: pd has
  no supply-ramp guard, and in its clock-held windows the sequencer's cells switch without the clock's
  breakpoints, so steps grow where nodes move. Not kept: pd keeps its 30 ns limit (Attempts, mod's run time, 10).
- **The flow's port buffers raised pd's power-down current at ff_hot from 656.8 to 798.3 nA** (CI of ab029fc).
  Cause: seven buf_1 that the stock flow adds at the ports, each leaking at 105 C. Fix: DONT_BUFFER_PORTS, 721.3 nA
  (CI of 6766024); the clock tree's four cells stay.

## Final CI of the session (clean clone of 941f70d under /tmp/tmp.Z7Ksv1hfID)

- **agree gave no figure at any corner** (tt and ss_cold: 'trst out of interval'; ff_hot: ngspice at 0 % CPU for
  23 minutes, both threads waiting in ngspice's Icarus bridge, stopped by hand). Cause: agree writes its own deck
  with $ROOT replaced by the absolute path, and ngspice lowercases the deck, so d_cosim could not open
  /tmp/tmp.z7ksv1hfid/.../ashmod_ctrl.vvp ('Unable to open input file', inputs 3/0); every earlier clone lay
  under a lowercase path. signoff links mod's file under a lowercase name, which is why mod ran. Fix: agree and
  dc-sweep link the project into the run folder under a lowercase name (scripts/model_bench.py, link_root).
- **The fault pair_min_length_noise failed its build** ('No such file or directory: /tmp/bondpad_code_pre.py').
  Cause: the kit's PCell library writes a preprocessed module under a fixed name in the temp folder and removes
  it, and the two pair faults build the layout at the same time. Fix: layout/int1.py gives each build a temp
  folder of its own before the library loads.
