# Crossings

The locked corners pair slow devices with a low supply, cold and wcs passives, and fast devices with a high
supply, hot and bcs passives. The supply and temperature ranges allow other pairings, and each block's shortest
bench is run once at five of them, outside CI:

| corner | devices | vdd | temp | res, cap, hbt |
|---|---|---|---|---|
| x_ss_cold | ss | 1.08 V | -40 C | wcs |
| x_ff_low | ff | 1.08 V | 105 C | bcs |
| x_ss_bcs | ss | 1.08 V | -40 C | bcs |
| x_ff_wcs | ff | 1.32 V | 105 C | wcs |
| x_ss_high | ss | 1.32 V | -40 C | bcs |

x_ss_cold is the locked ss_cold corner under its crossing name. The other three each move one axis away from a
locked corner. x_ff_low takes ff_hot to the low supply, and x_ss_bcs and x_ff_wcs swap the passives against the
devices. x_ss_high takes slow devices to the high supply, cold, with bcs passives: the review of the
short clock chains found the comparator's window narrowest there. It was added with that change; clkgen and cmp
ran at it first, the other blocks later (The other blocks at x_ss_high).

## How the runs are made

benches/crossings.toml includes the block configuration (benches/blocks.toml, with the same cells, benches and
[spice] options) and adds the four corners and the locked stability benches stab1 and stab2. `make crossings`
runs one bench for each block at the four corners, three runs at once, and fails when a run stops or prints no
figure. `make crossings BLOCKS=ota2` runs one block. The figures of a run are in
build/crossings/BLOCK/CORNER.log.

| block | bench | why this bench |
|---|---|---|
| bias | bias_tr | the only bias bench |
| ota1 | ota1_ol | gain, GBW and swing in one AC run (noise1 carries noise_ota1, a typical row) |
| int1 | stab1 | carries pm_int1 and pm_int1_hold |
| ota2 | ota2_ac | gain, GBW and power-down in one run |
| int2 | stab2 | carries pm_int2 and pm_int2_hold |
| cmp | cmp_tr | +-1 mV decisions, decision time, hold and current |
| clkgen | clkgen_tr | gaps, leads, edges, start and stop, currents |
| ashmod_ctrl | ctrl_pd | the shortest sequencer bench (clock held) |

Every figure below is a schematic simulation with the kit models (estimated wire loads, no layout). All were made
on the cells of commit a44657d with `make crossings`. The working copy of ip/clkgen.spice changed while the
first run was going, and its x_ff_wcs run took the changed file. That case was run again with signoff sim on a
copy of the committed clkgen, with the same bench and corner, and the table gives that run. The tt and ff_hot
columns are the same benches on the committed cells at the locked corners, run the same way
(`make crossings CROSSING_CORNERS="tt ss_cold ff_hot"` repeats them). The ss_cold run gave the x_ss_cold
figures to the last digit, so it has no column of its own. Two more ota1 benches (ota1_slew and ota1_pd) were
run at the crossings with signoff sim to judge slew and power-down.

All 32 runs of `make crossings` ended with their figures, and none stopped.

## Results

Limits marked "row" are the locked ones. The others are the targets of the design notes and the architecture
(Budgets). A figure in bold misses its limit or target.

### bias (bias_tr)

| figure | limit or target | x_ss_cold | x_ff_low | x_ss_bcs | x_ff_wcs | tt | ff_hot |
|---|---|---|---|---|---|---|---|
| ib1 = ib2 (uA) | 0.25 | 0.2509 | 0.2567 | 0.2510 | 0.2564 | 0.2521 | 0.2575 |
| within 2 % of final after en (us) | 20 | 0.11 | 0.10 | 0.11 | 0.10 | 0.10 | 0.10 |
| distance from final 30 us after en (ppm) | 2 % | 0 | 0 | 0 | 0 | 0 | 0 |
| i(vdd), en low (nA) | | 0.12 | 2.65 | 0.12 | 3.09 | 0.061 | 3.09 |

### ota1 (ota1_ol, with slew from ota1_slew and power-down from ota1_pd)

| figure | limit or target | x_ss_cold | x_ff_low | x_ss_bcs | x_ff_wcs | tt | ff_hot |
|---|---|---|---|---|---|---|---|
| supply current with the 0.25 uA ib sink (uA) | 3.0 at tt | 2.42 | 2.62 | 2.42 | 2.64 | 2.53 | 2.64 |
| DC gain at vo = vcm (dB) | 60 min | 70.3 | 62.8 | 70.3 | 62.9 | 68.2 | 62.9 |
| DC gain at vo = vcm -150 / +150 mV (dB) | 60 min | 69.0 / 71.4 | 62.2 / 63.1 | 69.0 / 71.4 | 62.3 / 63.4 | 66.9 / 69.3 | 62.3 / 63.4 |
| GBW, 1.4 pF load (MHz) | 0.5 min | 0.69 | 0.52 | 0.80 | **0.45** | 0.61 | 0.52 |
| phase margin as a follower, 1.4 pF (deg) | | 68.1 | 60.1 | 61.6 | 66.4 | 64.5 | 60.3 |
| slew up / down, 30-70 % of 200 mV (V/us) | 0.2 min | 0.26 / 0.23 | 0.26 / 0.24 | 0.31 / 0.26 | 0.22 / 0.21 | not run | 0.26 / 0.24 |
| settling to 1 mV after the 200 mV step, up / down (us) | | 0.95 / 0.99 | 0.95 / 0.92 | 0.78 / 0.77 | 1.13 / 1.15 | not run | 0.95 / 0.92 |
| power-down current, 15-20 us after en falls (nA) | | 2.6 | 5.4 | 2.2 | 6.2 | not run | not run |

ota1_ol printed its GBW in Hz under the name gbw_mhz in these runs (mended since), and the table gives it in MHz.

### int1 (stab1)

| figure | limit or target | x_ss_cold | x_ff_low | x_ss_bcs | x_ff_wcs | tt | ff_hot |
|---|---|---|---|---|---|---|---|
| pm_deg, integrating (deg) | 55 min (row pm_int1), 65 target | 82.2 | 67.5 | 78.4 | 70.5 | 70.2 | 67.3 |
| pm_hold_deg, sampling (deg) | 45 min (row pm_int1_hold) | 80.1 | 74.4 | 76.0 | 78.4 | 77.4 | 74.5 |
| loop crossover, integrating / sampling (kHz) | | 606 / 703 | 482 / 553 | 721 / 831 | 409 / 469 | 551 / 633 | 486 / 555 |
| vo - vcm at the operating point, integrating / sampling (mV) | 20 max (bench) | 1.9 / 4.6 | 13.5 / 13.2 | 1.9 / 4.6 | 16.7 / 13.4 | 7.1 / 7.8 | 16.7 / 13.4 |
| reset pair (GOhm) | 1 min (bench) | 1.08 | 1.04 | 1.08 | 1.04 | 1.05 | 1.04 |

### ota2 (ota2_ac)

| figure | limit or target | x_ss_cold | x_ff_low | x_ss_bcs | x_ff_wcs | tt | ff_hot |
|---|---|---|---|---|---|---|---|
| supply current with the 0.25 uA diode (uA) | 1.5 at tt | 1.250 | 1.260 | 1.250 | 1.268 | 1.262 | 1.268 |
| DC gain at out = 0.50 V (dB) | | 75.3 | 66.9 | 75.3 | 67.3 | 73.1 | 67.3 |
| DC gain at out = 0.35 / 0.65 V (dB) | | 73.8 / 75.9 | 65.9 / 67.4 | 73.8 / 75.9 | 66.1 / 68.0 | 71.5 / 74.2 | 66.1 / 68.0 |
| GBW, 0.25 pF load (MHz) | 0.3 min | 1.55 | 0.84 | 1.56 | 0.73 | 1.07 | 0.85 |
| open-loop unity-gain phase margin (deg) | | 115 | 88 | 101 | 98 | 100 | 88 |
| power-down current, en low, no sink (nA) | | 0.003 | 3.8 | 0.003 | 4.2 | 0.053 | 4.2 |

### int2 (stab2)

| figure | limit or target | x_ss_cold | x_ff_low | x_ss_bcs | x_ff_wcs | tt | ff_hot |
|---|---|---|---|---|---|---|---|
| pm_deg, integrating (deg) | 45 min (row pm_int2) | 109.8 | 90.4 | 102.2 | 95.1 | 97.2 | 90.3 |
| pm_hold_deg, sampling (deg) | 45 min (row pm_int2_hold) | 121.6 | 95.1 | 109.0 | 102.9 | 106.4 | 95.3 |
| loop crossover, integrating / sampling (kHz) | | 719 / 1369 | 486 / 779 | 827 / 1411 | 412 / 676 | 585 / 981 | 490 / 786 |
| loop gain at low frequency, integrating (dB) | | 75.4 | 66.7 | 75.4 | 68.7 | 73.3 | 68.7 |
| vo - vcm at the operating point, integrating / sampling (mV) | 20 max (bench) | 0.41 / 0.38 | 2.46 / 1.14 | 0.40 / 0.38 | 11.95 / 2.97 | 1.37 / 0.77 | 11.95 / 2.97 |

The resized ota2 of the offset attempt (commit abbe155, withdrawn; Attempts, ota2's offset) was also run at
the crossings (`make crossings BLOCKS="ota2 int2"`): GBW 0.84 / 0.52 / 0.89 / 0.46 MHz and stab2 86.7 / 86.3,
70.0 / 65.4, 77.8 / 74.1 and 76.4 / 74.6 deg at x_ss_cold, x_ff_low, x_ss_bcs and x_ff_wcs.

### cmp (cmp_tr)

The cmp and clkgen tables come from `make crossings` on the cells of commit b054299 (the first comparator and the
nine-stage clock generator; clkgen's runs were made on 63565ab, whose clkgen is the same); tt and ff_hot are
`make block` runs of the same cells. The decision is done when q toggles, counted from the rise of pc, which
follows the fall of p1 (clkgen_tr at the same corner). It must come at least 2 ns before p2e rises.

| figure | limit or target | x_ss_cold | x_ff_low | x_ss_bcs | x_ff_wcs | x_ss_high | tt | ff_hot |
|---|---|---|---|---|---|---|---|---|
| wrong decisions of 6 at +-1 mV | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| q held through each precharge | yes | yes | yes | yes | yes | yes | yes | yes |
| input time, ck -> outputs split by vdd/10, worst of 6 (ns) | | 6.69 | 2.18 | 6.10 | 2.15 | 5.27 | 3.01 | 1.98 |
| ck -> SR-latch input, worst of 6 (ns) | | 8.10 | 2.99 | 7.41 | 3.28 | 6.46 | 3.84 | 3.03 |
| ck -> q toggle, worst of 6 (ns) | | 8.74 | 3.32 | 8.03 | 3.54 | 6.87 | 4.23 | 3.28 |
| decision done before p2e rises (ns) | at least 2 | 11.9 | 12.0 | 9.8 | 10.6 | 4.4 | 10.0 | 8.9 |
| decision done after p1 falls / half the gap (ns) | | 12.7 / 12.3 | 5.7 / 8.8 | 11.6 / 10.7 | 5.5 / 8.0 | 8.9 / 6.6 | 6.6 / 8.3 | 5.0 / 6.9 |
| supply current, ck low / ck high (nA) | | 0.25 / 0.014 | 20.3 / 30.7 | 0.25 / 0.014 | 23.1 / 36.4 | 0.27 / 0.039 | 0.52 / 0.39 | 23.1 / 36.4 |
| kickback peak on inm (mV) | | 2.4 | 2.9 | 2.4 | 3.8 | 3.4 | 3.3 | 3.8 |

x_ss_high (ss devices, 1.32 V, -40 C, bcs passives) leaves the least room before p2e, 4.4 ns, because the
chains' stages speed up with the supply far more than the comparator does (review of the clock change, C1).
With the review's cmp_clk bench (comparator on clkgen's pc, q on y) that corner leaves 4.5 ns at 1 mV and 3.3 ns
at 0.1 uV. The plan's target of a decision within half the gap is missed by 0.4 ns at x_ss_cold, 0.9 ns at
x_ss_bcs and 2.3 ns at x_ss_high; the 22-stage clkgen met it with 2.5 ns to spare at x_ss_bcs (commit a44657d).
Only clkgen and cmp ran at x_ss_high. A faster comparator (2u/0.4u pair, 0.5u/0.5u tail: ck to q 3.90 ns at
x_ss_cold, 2.90 ns at x_ss_high, commit 63565ab) was withdrawn after a soak stop (Design notes, cmp).

### clkgen (clkgen_tr)

| figure | limit or target | x_ss_cold | x_ff_low | x_ss_bcs | x_ff_wcs | x_ss_high | tt | ff_hot |
|---|---|---|---|---|---|---|---|---|
| gap p1 fall -> p2e rise / p2 fall -> p1e rise (ns) | holds the decision / 2 min | 24.7 / 4.32 | 17.6 / 2.70 | 21.4 / 3.86 | 16.1 / 2.26 | 13.3 / 2.22 | 16.6 / 2.67 | 13.9 / 2.00 |
| lead p1e / p2e (ns) | 1.5 min | 3.87 / 3.89 | 2.45 / 2.46 | 3.45 / 3.46 | 2.07 / 2.08 | 1.97 / 1.99 | 2.41 / 2.42 | 1.82 / 1.82 |
| pc rise after p1 fall (ns) | | 3.99 | 2.33 | 3.55 | 1.96 | 2.02 | 2.39 | 1.72 |
| pc rise before p2e rise (ns) | | 20.7 | 15.3 | 17.8 | 14.1 | 11.3 | 14.2 | 12.1 |
| slowest 20-80 % edge of a node that drives a gate (V/ns) | about 0.1 min | 0.159 | 0.139 | 0.182 | 0.176 | 0.291 | 0.194 | 0.198 |
| runts / DAC select errors | 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| supply current running (uA) | 0.3 at tt | 0.051 | 0.190 | 0.048 | 0.240 | 0.060 | 0.059 | 0.234 |
| supply current, en low, clock held (nA) | | 0.064 | 117 | 0.064 | 138 | 0.153 | 1.23 | 138 |

The plan's 10 to 50 ns gaps and 3 to 15 ns leads gave way to the fewest stages that do each job (Design notes,
clkgen). The first clock generator's figures at the crossings (commit a44657d): gaps 21.3 to 32.7 ns, leads 7.4
to 11.9 ns, slowest edge 0.134 V/ns at x_ff_low.

### ashmod_ctrl (ctrl_pd)

| figure | limit or target | x_ss_cold | x_ff_low | x_ss_bcs | x_ff_wcs | tt | ff_hot |
|---|---|---|---|---|---|---|---|
| i(vdd), en low, clock held (nA) | 8 at tt (kit cells) | 0.27 | 395 | 0.27 | 476 | 5.02 | 476 |
| i(vdd), en high, clock held (nA) | | 0.28 | 395 | 0.28 | 476 | 5.08 | 476 |
| en high with no clock: bias_en and rst high, rsh and valid low | yes | yes | yes | yes | yes | yes | yes |

## Open case

ota1's GBW is 0.45 MHz at x_ff_wcs, against the 0.5 MHz of the settling budget. Fast devices at 105 C lower the
input pair's gm/ID, and the wcs Cc (2.2 pF for the 2.0 pF drawn) divides it further. At ff_hot the bcs Cc (1.8 pF)
makes up the difference, which is why no locked corner shows the miss. The first integrator still holds its
rows there (stab1 70.5 deg integrating and 78.4 deg sampling, crossover 409 kHz). Slew at x_ff_wcs is 0.21 V/us
falling, close to the 0.2 V/us target, and the 200 mV step settles to 1 mV in 1.15 us of the phase of about
7.5 us. Two mends were tried and not kept (Design failures, ota1): a 0.75 uA tail reached 0.51 MHz but raised
the pair's gate current past stab1's 20 mV offset check at ff_hot, and Cc 1.7 pF reached 0.51 MHz at the cost
of 5 deg of pm_int1 at tt and ff_hot. The case stays open, listed in signoff/pending.

No block stopped at a crossing, and every locked row that the benches carry (pm_int1, pm_int1_hold, pm_int2,
pm_int2_hold) holds at all four.

## The other blocks at x_ss_high

`make crossing/BLOCK/x_ss_high` for bias, ota1, int1, ota2, int2 and ctrl, on the cells of commit 02c76a6 (the
ip/ netlists are unchanged since), schematic int1 as benches/crossings.toml lists it:

| figure | x_ss_high | ss_cold or tt (CI of 02c76a6 or the tables above) |
|---|---|---|
| bias_tr: branch currents (uA), settling (us), power-down (nA) | 0.252 / 0.105 / 0.29 | |
| ota1_ol: current (uA), DC gain (dB), GBW (MHz), follower pm (deg) | 2.45 / 70.5 / 0.81 / 61.5 | |
| ota2_ac: current (uA), gain (dB), GBW (MHz), open-loop pm (deg) | 1.26 / 75.7 / 1.61 / 101.6 | |
| stab2: pm_deg / pm_hold_deg | 99.0 / 109.7 | 109.8 / 121.6 at ss_cold |
| ctrl_pd: i(vdd) en low / en high, clock held (nA) | 0.74 / 0.75 | |
| stab1: pm_deg / pm_hold_deg | no figure: the operating point failed | 77.9 / 74.9 at ss_cold |

stab1 stopped at x_ss_high in its first operating point, before the sweeps: Newton, gmin and source stepping and
the 100 ms transient fallback all failed ('Transient op failed, timestep too small'). The bench's nodesets are
to blame, not the loop. A copy of the run without the nodeset on ib, or without the two on ota1's tail node
(0.82 V, set for 1.2 V), ran whole: pm_deg 69.0 and pm_hold_deg 75.9 to 76.0 deg, vo 4.8 to 8.2 mV from vcm. The
same change in benches/stab1.sp broke stab1 at tt (the op 12.9 mV from its sweep, the reset pair at 0.89 GOhm)
and was not kept. The integrator holds its margins at x_ss_high; the bench's start-up there stays open.

## Power-down at 105 C

No row applies at the crossings, but the figures break down the ff_hot power-down current that pd measures for
the whole macro (665.6 nA in the CI of 8c96b7d, against the 300 nA stretch row). At ff_hot the sequencer's kit
cells draw 476 nA with en low and the clock held (ctrl_pd) and clkgen 146 nA (clkgen_tr). ota1 (6.1 nA in the
design notes), ota2 (4.2 nA), bias (3.1 nA) and cmp with ck low (23 nA) bring the sum to about 658 nA.
The kit cells alone are above 300 nA. At x_ff_low (1.08 V) the same parts draw 395 and 123 nA. The sequencer on its own supply behind a header was tried after these runs and withdrawn (Design notes,
power-down by block); ctrl_pd measures the sequencer alone on a full supply.

## Not run

- The whole circuit (mod, pd) at the crossings. ones_density, i_active, bias_settle and int_settle are rows of
  those benches and were not judged here.
- The other block benches: ota1_int, ota1_ron, ota2_int2_tr, cmp_pin, cmp_meta, ctrl_seq, ctrl_seq2 and the
  soak decks. The sequencer's timing at the crossings is therefore not checked.
- noise1 (noise_ota1 is a typical row), mismatch samples, and any extracted netlist.
- ota1_slew at tt and ota1_pd at tt and ff_hot (the design notes give 0.27 / 0.24 V/us and 2.8 / 6.1 nA).
- The comparator's decision with pc from clkgen itself at the crossings. The margin above adds two block figures
  at the same corner. The review of the clock change ran the comparator on clkgen's pc (its cmp_clk bench) at
  ss devices, 1.32 V, -40 C and bcs, outside these four (Design notes, clkgen).
