Ashmod review table
===================

Every finding of the design review of the architecture ("Ashmod design review of the architecture": R1 to R9 of
the first round, R10 to R16 of the second, R17 to R19 of the reading of the revised plan, R20 to R23 of the review after the fourth landing), case 1 of
the second reading of the plan, G1 and G2 of the review of one change to the plan (the sequencer on its own
supply), and C1 to C3 of the review of the clock generator with short chains, each with what the project does,
the run or test that shows it and its status. Figures are
simulations with the kit's models; each names its bench, corner and run, and says whether int1 was the schematic
(with estimated wire loads) or the extracted layout. Model figures say so.
Design notes and Design failures (doc/) hold the longer stories.

.. list-table::
   :header-rows: 1
   :widths: 5 24 30 30 11

   * - id
     - finding (short)
     - what the project does
     - run or test that shows it
     - status
   * - R1
     - stab1/stab2 took their operating point from a reset switch held weakly on; the loop ran open and railed
     - The T-switch's shunt is its own port rsh (off in the benches); rst is held where the series pair is
       >= 1 GOhm (stab1: a DC sweep of rst from vdd down, 2 mV below the 1 GOhm crossing; stab2: 10 mV steps
       down from vdd). Both print the pair's resistance and vo - vcm at the operating point. noise1 is a
       unity-gain follower.
     - stab1 at tt / ss_cold / ff_hot: rreset_gohm 1.05 / 1.08 / 1.04, vo_offset_mv 7.1 / 1.9 / 16.7
       (integrating). stab2: 1.10 / 1.19 / 1.12 GOhm, 1.37 / 0.40 / 11.95 mV.
     - handled; the ff_hot offset of stab1 is the tightest (16.7 of 20 mV)
   * - R2
     - the noise budget left out ota1's white noise sampled each p2; slew target inconsistent with weak inversion
     - Cc = 2.0 pF; slew target 0.2 V/us; flicker 8.6 uV at tt against the 10 uV target. The model adds
       ota1's wideband noise as a sample each p2 (vn_white_v, the .noise total at vg1 with p2 held, 1 kHz to
       10 MHz, int1 extracted) beside its flicker and Cs1's kT/C.
     - ota1_slew: 0.27 / 0.24 V/us up / down at tt, >= 0.23 at every corner; noise1: 8.64 uV at tt. Model bench
       (int1 extracted, decks of f70b12a): vn_white_v 148 / 152 / 173 uV at tt / ss_cold / ff_hot; at tt the
       model gives 76.7 dB, and 79.3 dB with that term at zero (sndr_tt in signoff/pending).
     - handled; the term is the largest single cost of SNDR at tt
   * - R3
     - kit cells leak more than planned; decap fill; mod simulated an unrouted netlist
     - The sequencer has 9 flops. It goes through the kit's stock flow with fill cells only (FILL_CELLS
       sg13g2_fill_1 to fill_8, the flow script fails on a decap in the final netlist), and pd simulates the
       flow's final netlist, fill cells included. mod and agree run the RTL in d_cosim (R17).
     - CI of 6766024: 192 fill cells, no decap, no port buffers; pd on the flow's netlist 9.86 nA at tt (9.29 nA
       on the synthesised netlist, CI of 02c76a6) and 721.3 nA at ff_hot (798.3 nA with the flow's port buffers,
       CI of ab029fc).
     - handled
   * - R4
     - low-Vth long switches at the virtual grounds multiply the OTA offset through G*vos
     - Every switch on vg1, vg2 and the sampling capacitors' right plates is a short narrow NMOS (W 0.39-0.45
       um, L 0.13-0.15 um). The model carries the leakage as g_off1_s, the off conductance of the p2e switch and
       the reset pair's inner device (model_s1, 2 mV across), which adds g_off1_s period / Cs1 to ota1's offset
       step.
     - CI on 8c96b7d: ones density 0.625 at ff_hot (the leakage corner); samples 1 to 8: 0.625, 0.633, 0.625,
       0.633, 0.633, 0.625, 0.625, 0.625 (the offset untrimmed). Model bench (int1 extracted, decks of
       f70b12a): g_off1_s 2.0e-15 / 2.0e-15 / 7.7e-14 S at tt / ss_cold / ff_hot, 0.13 % more offset step at
       ff_hot; the model with it at zero moves by no more than the seed does (0.1 dB at tt).
     - handled
   * - R5
     - input transmission gate dead band at ss_cold
     - S1 is a TG of L 0.5 um devices (N W 2, P W 4).
     - ota1_ron: worst Ron over vin 0.1-0.9 V at ss_cold 8.1 kOhm (limit 0.5 MOhm); tt 3.4, ff_hot 2.3 kOhm.
       Model bench (decks of f70b12a): ron_s1 at 0.1 to 0.9 V, highest 3.41 / 7.84 / 2.34 kOhm at tt / ss_cold
       / ff_hot (0.8, 0.6 and 0.9 V), S1 settling to exp(-860) at ss_cold; the model with every Ron at zero
       gives the same SNDR. make int1-sine (int1 extracted, ss_cold, commit bf0d128): a -6 dBFS sine in a
       first-order loop against the model's int1 equation, residual 16.75 uV rms, its 2nd and 3rd harmonics
       -96.5 and -89.9 dBc of the signal step, unchanged with S1's settling term left out (int1 records).
     - handled
   * - R6
     - the 30 us check fell where the phases started behind the synchronizer
     - en (as bias_en) opens clkgen's gate latch directly; phases start within one period; pd puts en 10 ns
       after a rising clk edge (the latch stays closed for the whole high half) and judges the bias over the
       period that ends at t0 + 30 us.
     - clkgen_tr: first p1 15.62 us after en at that placement, 6.81 us with en 1 us into a low half (every
       corner, clkgen of commit b17077e); pd's ibias_err_pct and vint_err_mv.
     - handled; make mod-second-phase (doc/mod_records.md, en in the middle of the low half, tt, commit
       e2efea3): rst on edge 16, valid on edge 32, ones density 0.625, the same as en 10 ns after a rising edge
   * - R7
     - in power-down the bias block cut the diode the bench's reference feeds
     - ibias is tied to vss while disabled; the benches switch the reference with en through a 1 ns edge,
       clamped to its supply, and print the pin current beside i(vdd).
     - bias_tr: vdd current with en = 0 0.06 / 0.12 / 3.1 nA; pd prints the ibias pin current beside
       i_pd_na: 0.0012 / 0.0011 / 0.0153 nA in power-down.
     - handled
   * - R8
     - the clock stopped while enabled leaves valid high on stale data
     - Datasheet rule (en falls before clk stops, Operating sequence); pd lets en fall before the clock is held.
       ctrl_tb stops the clock high and low before the release, before valid and after valid, and toggles en at
       20 phases and while the clock is stopped, on the RTL, the synthesised and the routed netlist.
     - pd (en falls after period 24, clock held from a low half); ctrl_tb 0 failures of 4020 checks a view
       (scripts/ctrl_tb.py on d003192).
     - handled (a clock-loss detector is later work)
   * - R9
     - CI time
     - One mod run timed at each corner; CI's wall time in the closing note of each landing.
     - CI on 8c96b7d (every run whole): 4330 s (72.2 min); whole mod runs 35.2 to 38.9 min with eight at once.
     - open: see R18
   * - R10
     - the gap and lead delays ramped at about 1 V/us through sharpening inverters, where the whole circuit
       failed its Newton steps
     - clkgen rebuilt: gaps and lead from chains of slow stages, each 2.6 uA from long limiters into about
       12 fF (0.2 V/ns); keepers hold the chains' idle levels while en is low, so no node ramps at power-up;
       clkgen_tr prints the gap, the lead and the slowest edge of the 54 listed nodes that drive a gate.
     - clkgen_tr (clkgen of commit d1b8ff8), tt / ss_cold / ff_hot: gap 19.2 / 28.5 / 15.8 ns (limit 10-50),
       lead 7.0 / 10.4 / 5.6 ns (3-15), slowest edge 0.218 / 0.175 / 0.228 V/ns (>= 0.1), no runt. With the
       1 fF floor (commit 7fba15e, tt only): gap 22.1 ns, lead 7.9 ns, slowest edge 0.187 V/ns.
     - handled
   * - R11
     - one failed Newton attempt ends a run with OSDI devices; stops at the gap ramp and in StrongARM decisions
     - R10; 5 fF on cmp's latch nodes and 3 fF on di1, di2, s and r; the skewed output inverters. The causes
       of the remaining stops, found with a scratch PSP that prints its inputs (Design failures, whole
       circuit): Newton iterates that run away on nodes of a fF or two at the clock edges (PSP has no voltage
       limiting), now and then to 1e31 V and NaN; and ngspice's PULSE source skipping the breakpoint at an
       edge's end, so that one 10 ns step crossed the clock edge. Fixes: a 1 fF floor on every node (cshunt,
       both configurations) and a second clock-synchronous PULSE source as a step guard
       (benches/clock_guard.inc) in every clocked deck. The sequencer in mod stays kit cells.
     - Scratch copies of mod (the scratch PSP counts runaway attempts): 80 in 400 us at tt without the floor,
       25 with it; mod at ss_cold stopped at 499.375 us (a 10 ns step after the edge) with the floor alone and
       ran through with the guard. Decks soak of commit cce65dc (doc/soak.md): 15 perturbed runs, 32.2 ms, no
       stop. CI of 8c96b7d: mod whole at tt, ss_cold, ff_hot and on the samples (see R9).
     - handled (the block soak was not rerun on these files)
   * - R12
     - CI time: a whole mod run took about 32 min
     - mod converts only (the power and start-up rows moved to pd, R13); R10 and R11 remove the step limit's
       need. Three attempts at a faster mod are recorded (doc/attempts/mod_run_time.md: a longer step limit,
       the sequencer in d_cosim, looser tolerances); the last makes the runs stop.
     - CI on 8c96b7d: mod 35.2 to 38.9 min with eight at once (36.7 at tt, 38.9 at ss_cold, 36.2 at ff_hot); pd
       7.1 to 7.8 min. Where the time goes: Design notes, whole circuit, run time.
     - handled: mod 6.8 to 8.2 min a run in CI of a51b763 (see R18, R21)
   * - R13
     - i_pd and i_active must include the sequencer's kit cells
     - The rows i_active, i_powerdown, i_powerdown_hot, bias_settle and int_settle read pd, a short transient
       of the whole macro with the kit-cell sequencer (benches/pd.sp, commit 41b2933); mod keeps the ones
       density rows.
     - pd at every corner (CI of 8c96b7d, with the 1 fF floor): power-down 8.68 / 2.97 / 665.6 nA, active
       3.93 / 3.75 / 5.14 uA, bias 0 / 0.00004 / 0.00004 %, integrators 0.03 / 0.23 / 0.10 mV (tt / ss_cold /
       ff_hot); tests/test_pd_measure.py.
     - handled; the ff_hot power-down misses the stretch row (300 nA)
   * - R14
     - ota2's NMOS mirror (0.3 x 4 um) puts int2's reset output 3.4-7.1 mV from vcm on the mismatch samples
     - Open. A stacked 10 um2 mirror with a 40 um2 pair and Cc 0.9 pF met the 1.5 mV (commit abbe155) and was
       withdrawn after mod runs with it stopped at comparator decisions (Attempts, ota2's offset).
     - ota2_ac on 30 tt samples: 3.48 mV now, 1.08 mV with the attempt; `make pd-samples` (pd on the 8 samples):
       0.54 to 5.50 mV now (one sample above 5 mV), 0.49 to 1.21 mV with the attempt.
     - pending
   * - R15
     - `make test` failed on a fresh machine (pytest missing)
     - `make test` installs what it uses (make deps).
     - CI calls `make test` with an empty HOME on a clean clone.
     - handled
   * - R16
     - the benches held vin, vcm and the references while vdd ramped from 0 (54 uA into the unpowered vdd)
     - In mod and pd the references and vin ramp with vdd; the datasheet's power-up order comes with the
       datasheet.
     - pd's first window starts after both ramps.
     - partly: benches done; datasheet pending
   * - R17
     - the soak ran only mod; pd holds events that no soak covered
     - pd is in the soak at every corner, once as committed and once with en moved 3 ns.
     - Soak record: 5 of 6 pd runs whole before the fixes of R11 (pd at tt with en moved stopped on a rising
       clock edge, 128.125 us); with them, pd with en moved whole at all three corners (commit cce65dc).
     - handled
   * - R18
     - 14 long runs on 8 cores make two waves; 12 min a run leaves CI over 30 min
     - mod aimed at <= 10 min a run with eight at once; measured and recorded where it is more.
     - CI of a51b763: eleven whole mod runs of 6.8 to 8.2 min, pd 7.2 to 7.4 min, the sign-off 893 s (CI of
       ab79f66: 16.3 to 17.1 min and 1995 s; CI on 8c96b7d: 35.2 to 38.9 min, 72.2 min).
     - handled (nine recorded attempts, Attempts, mod's run time)
   * - R19
     - 24 runs of 1 ms bound the stop rate only at 0.125 a ms, on decks that CI does not run
     - The soak runs CI's own decks (mod at 3 corners and 8 samples, pd at 3 corners) at full length plus a
       perturbed copy of each (en moved 3 ns, seed 2), and prints the stop rate with its 95 % bound.
     - Soak record (doc/soak.md): the perturbed copies on commit cce65dc, 15 runs of full length, 32.2
       simulated ms, no stop, 95 % bound 0.093 a ms; the decks as committed ran whole in CI of 8c96b7d.
     - handled
   * - R20
     - a strobe at the start of p1, with short gaps, puts Cs1's recharge on vcm (+30..+48 or -17..-29 mV) during
       the decision: a hysteresis of 32 to 77 mV
     - The strobe stays in the gap after p1, which keeps six of its eight slow stages; the stages cut are the
       leads' (three to one) and the gap after p2's (eight to one). The comparator is unchanged. A faster one
       (2u/0.4u pair, 0.5u/0.5u tail) was tried and withdrawn after a soak stop at ss_cold, and a decision that
       ends after p2 rises was not chosen: the DAC selects would change inside p2.
     - clkgen_tr at tt / ss_cold / ff_hot: pc rises 2.39 / 3.99 / 1.72 ns after p1 falls, 14.22 / 20.67 / 12.13 ns
       before p2e rises; cmp_tr: ck to q 4.23 / 8.74 / 3.28 ns, input time 3.01 / 6.69 / 1.98 ns; at x_ss_high
       (ss, 1.32 V, -40 C, bcs) 4.5 ns to spare at 1 mV (the review's cmp_clk bench).
     - handled (the strobe not moved)
   * - R21
     - CI took 72 min on eight cores, about 420 CPU-minutes; a machine of this kind may be 2.6 times slower or
       have two cores, and a landing past 120 minutes is refused
     - The clock chains shortened, the sequencer as its RTL in d_cosim in mod with xtrtol set (ngspice otherwise
       cuts trtol to 1 with any XSPICE device), and trtol 20 with reltol 3e-4 under a phase-window step guard
       (benches/step_guard.inc), each attempt measured side by side (Attempts, mod's run time). CI prints the
       sign-off's wall and CPU times.
     - CI of a51b763 on a clean clone: the sign-off 893 s and 104 CPU-minutes (CI of ab79f66: 1995 s and 215; CI of
       25f4f10: 4067 s, about 420); mod 6.8 to 8.2 min a run with eight at once, pd 7.2 to 7.4 min; a whole mod at
       tt 396.7 against 682.3 CPU-seconds side by side before the guard (Attempts, mod's run time). With int1
       extracted in every bench and agree's three runs, CI of 02c76a6: the sign-off 1413 s and 136 CPU-minutes,
       CI 1432 s; mod 7.1 to 8.1 min a run, pd 6.7 to 7.2, agree 7.7 to 8.0 with its parameter decks. With pd on
       the stock flow's netlist, CI of ab029fc: the sign-off 1867 s and 173 CPU-minutes, CI 1958 s, pd 10.4 to
       10.6 min; two attempts on pd's step control recorded (Attempts, mod's run time, 10 and 11). CI of 6766024,
       on a slower machine (mod 10.3 to 11.2 min a run, unchanged): the sign-off 2327 s and 216 CPU-minutes.
     - open: the 30-minute wall time missed in both, the 200 CPU-minutes in the last (signoff/pending,
       ci_wall_time)
   * - R22
     - a change to what mod or pd simulates can bring stops that only a soak shows
     - `make soak PART=decks` runs on every change to what mod or pd simulates before CI: the short clock chains
       (commit 63565ab), the phase-window guard with looser tolerances in mod (commit 1424903), and int1's
       extracted netlist in every bench (commit 8afc299); pd alone when the sequencer's netlist became the stock
       flow's (commit 09a83da).
     - Soak of b054299 (doc/soak.md): 30 runs, 64.2 simulated ms, 1 stop (pd at ss_cold with en moved 3 ns,
       401.571 us, clkgen's g1_1 ramping through p1d's inverter); every deck as CI runs it whole. The soak of
       63565ab, with the faster comparator, stopped mod at ss_cold and was ended early. Soak of 1424903: 30 runs,
       64.38 simulated ms, no stop (95 % bound 0.047 a ms); the pd copy that stopped before ran whole. Soak of
       8afc299 (int1 extracted): 30 runs, 64.38 simulated ms, no stop; its wall times (9 to 16 min a run) are
       longer than CI's because other simulations shared the machine. Soak of 09a83da, pd only (the flow's
       netlist): 6 runs, 3.24 simulated ms, no stop.
     - handled
   * - R23
     - the DAC step kicks vg1 and x1 by up to -0.37 V at the start of p2; settling is slew-limited
     - The model takes int1's step from a transient with the real DAC steps at each corner (model_int1: 120
       periods in a first-order loop, a new input each period, x1 read late in p2), so the kick, the slewing and
       the recovery are in the fitted a1, k2_1 and k3_1. A full-scale DAC step at ff_hot is a recorded target
       (make int1-fullscale, doc/int1_records.md). No load on x1 and no split DAC step: the model does not show
       the kick costing SNDR.
     - Model bench (int1 extracted, decks of f70b12a): a1 0.09987 / 0.09989 / 0.09981, k2_1 7e-6 / 1.1e-5 /
       3e-6, k3_1 -2.1e-4 / -2.1e-4 / -2.2e-4 at tt / ss_cold / ff_hot, fit residual 15 uV rms; the model with
       k2_1 and k3_1 at zero moves by no more than the seed does (0.6 dB at tt). SNDR 76.7 / 77.2 / 75.6 dB.
       make int1-fullscale (int1 extracted, ff_hot, commit bf0d128): full-scale DAC steps of both signs, vg1
       and nb no lower than +60.9 mV, no junction current forward, x1's step within 324 ppm of charge
       conservation (int1 records).
     - handled
   * - case 1
     - bias settling was averaged over the period that *starts* 30 us after enable, so a current still 2.9 %
       low at 30 us passed a 2 % limit on its average
     - The bias currents are averaged over the period that *ends* 30 us after enable (against the last period
       before en falls), and x1, x2 are read 2 ns before the last p1 and p2 ends before that time; the
       measurement now lives in pd.
     - tests/test_pd_measure.py (known figures; the period after the deadline carries a decoy bias value and a
       larger integrator error, which the measurement reads neither of); pd's ibias_err_pct and vint_err_mv at
       every corner.
     - fixed
   * - G1
     - sequencer on its own supply, isolation opened by en: rst = rst_c OR NOT en falls to 0 V for 2.1 ns at
       ss_cold (0.85 ns at ff_hot) while vddc rises, because rst_c can only rise with vddc
     - The isolation opens on en_iso = en AND ready_c, the sequencer's synchronised enable (clock edge 2), ready_c
       is clamped to vss until en_c is up, and rst is NAND(rsh_c, en_iso), from an output that is low in reset
       (ip/ashmod.spice, commit fcb8402). An intermediate cut opened by en_c still let rst fall at ss_cold.
     - pd at tt, ss_cold and ff_hot on fcb8402: rst falls on edge 16 (249.99 us) at each; probe copies at
       ss_cold and ff_hot: rst above 1.07 V, rsh and valid below 1 mV from en to edge 16.
     - fixed in fcb8402; the change was withdrawn after its soak (Attempts, power-down at ff_hot)
   * - G2
     - the saving is smaller than planned: the header and the always-on cells leak tens of nA, and with a W 4
       header the macro would sit at 285 nA against 300 nA
     - Header W 2 (13 nA off at ff_hot); the other blocks keep their leakage (clkgen 146 nA).
     - pd at ff_hot on fcb8402: 259.9 nA (window 1), the sequencer's share about 70 nA.
     - handled in fcb8402; withdrawn with the change
   * - C1
     - with four gap stages after p1 and the first comparator, ss devices at 1.32 V, -40 C and bcs passives left
       6.98 ns from pc to p2e for a 6.8 ns decision at 1 mV; 100 uV and below were decided after p2e rose
     - Six gap stages in place of four. The stage current grows with (vdd - Vth) squared and the comparator
       speeds up 13 % from 1.08 to 1.32 V, so the supply range sets the gap, not the locked corners; x_ss_high
       (ss, 1.32 V, -40 C, bcs) joins the crossings.
     - The review's cmp_clk bench (comparator on clkgen's pc, q on y) at ss, 1.32 V, -40 C, bcs with six stages:
       4.5 ns to spare at 1 mV and 3.3 ns at 0.1 uV; clkgen_tr at ss_cold: gap 24.7 ns, slowest edge 0.159 V/ns.
     - fixed
   * - C2
     - the plan's budget "the comparator resolves 1 mV within half a gap at ss_cold" failed with four stages (8.49
       ns against 8.30 ns)
     - The budget is restated in the design notes (clkgen) as the review proposed: 1 mV decided at least 2 ns,
       and 0.1 uV before, p2e rises at every corner and crossing. Half the gap is missed, and listed as such.
     - clkgen_tr and cmp_tr: the decision ends 8.9 ns or more before p2e at the locked corners and 4.4 ns at
       x_ss_high; done 12.7 ns after p1 falls against a half gap of 12.3 ns at ss_cold (11.6 against 10.7 ns at
       x_ss_bcs, 8.9 against 6.6 ns at x_ss_high); the review's cmp_clk at x_ss_high: 0.1 uV decided 3.3 ns
       before p2e.
     - handled; the half-gap budget open (signoff/pending, cmp_half_gap)
   * - C3
     - the plan's 10 to 50 ns gaps and 3 to 15 ns leads no longer hold (gap after p2 2.0 ns and lead 1.8 ns at
       ff_hot); no electrical failure found
     - The rule becomes a lead of at least 1.5 ns and a gap after p2 of at least 2 ns at 50 %, with the order kept
       by the logic (p1 = p1e OR d1, p1e waits for fb2); the reason stands in the design notes (clkgen).
     - The review's clkgen_seq bench at ff_hot and ss_cold (30 fF on every output): the highest level two phases
       reach together is 5.6 mV (p1 with dn) and 16 mV (p1 with NOT dpb); no runt or overlap with en rising or
       falling at any phase or the clock held high or low; clkgen_tr at every corner and crossing.
     - handled
