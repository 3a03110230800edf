# Soak record

Written by scripts/soak.py (`make soak`); the newest soak comes first.

## Soak of commit f44b8cd (decks)

Run by `scripts/soak.py` on 2026-12-27, one ngspice thread a run, 6 at once, step limit as each deck sets; 6 runs, 3.24 simulated ms, 0 stops, 0 runs that ended in another error. Stop rate 0.000 per simulated ms, 95 % upper bound 0.924 per ms. Wall time 11 min.

| job | run | perturbation | seed | reached (ms) | result | stop site | wall (min) |
|---|---|---|---|---|---|---|---|
| pd_ff_hot | ff_hot | - | - | 0.540 | whole |  | 11.1 |
| pd_ff_hot_moved | ff_hot_shift_3n | shift 3n | - | 0.540 | whole |  | 10.8 |
| pd_ss_cold | ss_cold | - | - | 0.540 | whole |  | 10.9 |
| pd_ss_cold_moved | ss_cold_shift_3n | shift 3n | - | 0.540 | whole |  | 11.1 |
| pd_tt | tt | - | - | 0.540 | whole |  | 10.8 |
| pd_tt_moved | tt_shift_3n | shift 3n | - | 0.540 | whole |  | 10.8 |

Only pd ran (`--only '^pd_'`), in a clone of f44b8cd: the change since the last soak is the sequencer's netlist
without port buffers, which pd alone simulates.

## Soak of commit 09a83da (decks)

Run by `scripts/soak.py` on 2026-12-27, one ngspice thread a run, 6 at once, step limit as each deck sets; 6 runs, 3.24 simulated ms, 0 stops, 0 runs that ended in another error. Stop rate 0.000 per simulated ms, 95 % upper bound 0.924 per ms. Wall time 11 min.

Only pd ran (`--only '^pd_'`): the change since the last soak is the sequencer's netlist, now the stock flow's final
netlist with its fill cells, and pd alone simulates it (mod and agree run the RTL in d_cosim).

| job | run | perturbation | seed | reached (ms) | result | stop site | wall (min) |
|---|---|---|---|---|---|---|---|
| pd_ff_hot | ff_hot | - | - | 0.540 | whole |  | 10.5 |
| pd_ff_hot_moved | ff_hot_shift_3n | shift 3n | - | 0.540 | whole |  | 10.8 |
| pd_ss_cold | ss_cold | - | - | 0.540 | whole |  | 10.7 |
| pd_ss_cold_moved | ss_cold_shift_3n | shift 3n | - | 0.540 | whole |  | 10.7 |
| pd_tt | tt | - | - | 0.540 | whole |  | 10.6 |
| pd_tt_moved | tt_shift_3n | shift 3n | - | 0.540 | whole |  | 10.6 |

## Soak of commit 8afc299 (decks)

Run by `scripts/soak.py` on 2026-12-27, one ngspice thread a run, 8 at once, step limit as each deck sets; 30 runs, 64.38 simulated ms, 0 stops, 0 runs that ended in another error. Stop rate 0.000 per simulated ms, 95 % upper bound 0.047 per ms. Wall time 50 min.

| job | run | perturbation | seed | reached (ms) | result | stop site | wall (min) |
|---|---|---|---|---|---|---|---|
| mod_ff_hot | ff_hot | - | - | 2.547 | whole |  | 10.9 |
| mod_ff_hot_moved | ff_hot_shift_3n | shift 3n | - | 2.547 | whole |  | 11.3 |
| mod_samples | tt | - | - | 2.547 | whole |  | 11.6 |
| mod_samples | tt_sample_1 | - | - | 2.547 | whole |  | 11.5 |
| mod_samples | tt_sample_2 | - | - | 2.547 | whole |  | 11.5 |
| mod_samples | tt_sample_3 | - | - | 2.547 | whole |  | 11.7 |
| mod_samples | tt_sample_4 | - | - | 2.547 | whole |  | 11.9 |
| mod_samples | tt_sample_5 | - | - | 2.547 | whole |  | 11.4 |
| mod_samples | tt_sample_6 | - | - | 2.547 | whole |  | 11.9 |
| mod_samples | tt_sample_7 | - | - | 2.547 | whole |  | 11.9 |
| mod_samples | tt_sample_8 | - | - | 2.547 | whole |  | 11.5 |
| mod_samples_moved | tt_shift_3n | shift 3n | 2 | 2.547 | whole |  | 15.8 |
| mod_samples_moved | tt_shift_3n_sample_20001 | shift 3n | 2 | 2.547 | whole |  | 16.1 |
| mod_samples_moved | tt_shift_3n_sample_20002 | shift 3n | 2 | 2.547 | whole |  | 15.7 |
| mod_samples_moved | tt_shift_3n_sample_20003 | shift 3n | 2 | 2.547 | whole |  | 16.2 |
| mod_samples_moved | tt_shift_3n_sample_20004 | shift 3n | 2 | 2.547 | whole |  | 15.8 |
| mod_samples_moved | tt_shift_3n_sample_20005 | shift 3n | 2 | 2.547 | whole |  | 15.6 |
| mod_samples_moved | tt_shift_3n_sample_20006 | shift 3n | 2 | 2.547 | whole |  | 15.9 |
| mod_samples_moved | tt_shift_3n_sample_20007 | shift 3n | 2 | 2.547 | whole |  | 15.9 |
| mod_samples_moved | tt_shift_3n_sample_20008 | shift 3n | 2 | 2.547 | whole |  | 16.3 |
| mod_ss_cold | ss_cold | - | - | 2.547 | whole |  | 10.2 |
| mod_ss_cold_moved | ss_cold_shift_3n | shift 3n | - | 2.547 | whole |  | 9.9 |
| mod_tt | tt | - | - | 2.547 | whole |  | 10.7 |
| mod_tt_moved | tt_shift_3n | shift 3n | - | 2.547 | whole |  | 11.3 |
| pd_ff_hot | ff_hot | - | - | 0.540 | whole |  | 9.8 |
| pd_ff_hot_moved | ff_hot_shift_3n | shift 3n | - | 0.540 | whole |  | 10.2 |
| pd_ss_cold | ss_cold | - | - | 0.540 | whole |  | 10.2 |
| pd_ss_cold_moved | ss_cold_shift_3n | shift 3n | - | 0.540 | whole |  | 9.7 |
| pd_tt | tt | - | - | 0.540 | whole |  | 9.4 |
| pd_tt_moved | tt_shift_3n | shift 3n | - | 0.540 | whole |  | 9.1 |

## Soak of commit 1424903 (decks)

Run by `scripts/soak.py` on 2026-12-27, one ngspice thread a run, 8 at once, step limit as each deck sets; 30 runs, 64.38 simulated ms, 0 stops, 0 runs that ended in another error. Stop rate 0.000 per simulated ms, 95 % upper bound 0.047 per ms. Wall time 36 min.

| job | run | perturbation | seed | reached (ms) | result | stop site | wall (min) |
|---|---|---|---|---|---|---|---|
| mod_ff_hot | ff_hot | - | - | 2.547 | whole |  | 8.8 |
| mod_ff_hot_moved | ff_hot_shift_3n | shift 3n | - | 2.547 | whole |  | 7.7 |
| mod_samples | tt | - | - | 2.547 | whole |  | 11.1 |
| mod_samples | tt_sample_1 | - | - | 2.547 | whole |  | 10.7 |
| mod_samples | tt_sample_2 | - | - | 2.547 | whole |  | 11.0 |
| mod_samples | tt_sample_3 | - | - | 2.547 | whole |  | 10.9 |
| mod_samples | tt_sample_4 | - | - | 2.547 | whole |  | 11.6 |
| mod_samples | tt_sample_5 | - | - | 2.547 | whole |  | 11.2 |
| mod_samples | tt_sample_6 | - | - | 2.547 | whole |  | 10.8 |
| mod_samples | tt_sample_7 | - | - | 2.547 | whole |  | 11.0 |
| mod_samples | tt_sample_8 | - | - | 2.547 | whole |  | 10.5 |
| mod_samples_moved | tt_shift_3n | shift 3n | 2 | 2.547 | whole |  | 7.9 |
| mod_samples_moved | tt_shift_3n_sample_20001 | shift 3n | 2 | 2.547 | whole |  | 8.0 |
| mod_samples_moved | tt_shift_3n_sample_20002 | shift 3n | 2 | 2.547 | whole |  | 8.0 |
| mod_samples_moved | tt_shift_3n_sample_20003 | shift 3n | 2 | 2.547 | whole |  | 8.4 |
| mod_samples_moved | tt_shift_3n_sample_20004 | shift 3n | 2 | 2.547 | whole |  | 8.1 |
| mod_samples_moved | tt_shift_3n_sample_20005 | shift 3n | 2 | 2.547 | whole |  | 7.9 |
| mod_samples_moved | tt_shift_3n_sample_20006 | shift 3n | 2 | 2.547 | whole |  | 8.2 |
| mod_samples_moved | tt_shift_3n_sample_20007 | shift 3n | 2 | 2.547 | whole |  | 8.1 |
| mod_samples_moved | tt_shift_3n_sample_20008 | shift 3n | 2 | 2.547 | whole |  | 8.1 |
| mod_ss_cold | ss_cold | - | - | 2.547 | whole |  | 7.9 |
| mod_ss_cold_moved | ss_cold_shift_3n | shift 3n | - | 2.547 | whole |  | 7.2 |
| mod_tt | tt | - | - | 2.547 | whole |  | 8.1 |
| mod_tt_moved | tt_shift_3n | shift 3n | - | 2.547 | whole |  | 8.0 |
| pd_ff_hot | ff_hot | - | - | 0.540 | whole |  | 8.0 |
| pd_ff_hot_moved | ff_hot_shift_3n | shift 3n | - | 0.540 | whole |  | 7.0 |
| pd_ss_cold | ss_cold | - | - | 0.540 | whole |  | 7.0 |
| pd_ss_cold_moved | ss_cold_shift_3n | shift 3n | - | 0.540 | whole |  | 8.4 |
| pd_tt | tt | - | - | 0.540 | whole |  | 7.9 |
| pd_tt_moved | tt_shift_3n | shift 3n | - | 0.540 | whole |  | 8.4 |

## Soak of commit b054299 (decks)

Run by `scripts/soak.py` on 2026-12-26, one ngspice thread a run, 8 at once, step limit as each deck sets; 30 runs, 64.24 simulated ms, 1 stops, 0 runs that ended in another error. Stop rate 0.016 per simulated ms, 95 % upper bound 0.074 per ms. Wall time 67 min.

| job | run | perturbation | seed | reached (ms) | result | stop site | wall (min) |
|---|---|---|---|---|---|---|---|
| mod_ff_hot | ff_hot | - | - | 2.547 | whole |  | 15.8 |
| mod_ff_hot_moved | ff_hot_shift_3n | shift 3n | - | 2.547 | whole |  | 14.9 |
| mod_samples | tt | - | - | 2.547 | whole |  | 20.5 |
| mod_samples | tt_sample_1 | - | - | 2.547 | whole |  | 20.1 |
| mod_samples | tt_sample_2 | - | - | 2.547 | whole |  | 19.5 |
| mod_samples | tt_sample_3 | - | - | 2.547 | whole |  | 20.1 |
| mod_samples | tt_sample_4 | - | - | 2.547 | whole |  | 20.5 |
| mod_samples | tt_sample_5 | - | - | 2.547 | whole |  | 19.7 |
| mod_samples | tt_sample_6 | - | - | 2.547 | whole |  | 19.6 |
| mod_samples | tt_sample_7 | - | - | 2.547 | whole |  | 20.4 |
| mod_samples | tt_sample_8 | - | - | 2.547 | whole |  | 20.4 |
| mod_samples_moved | tt_shift_3n | shift 3n | 2 | 2.547 | whole |  | 17.5 |
| mod_samples_moved | tt_shift_3n_sample_20001 | shift 3n | 2 | 2.547 | whole |  | 17.5 |
| mod_samples_moved | tt_shift_3n_sample_20002 | shift 3n | 2 | 2.547 | whole |  | 17.2 |
| mod_samples_moved | tt_shift_3n_sample_20003 | shift 3n | 2 | 2.547 | whole |  | 17.2 |
| mod_samples_moved | tt_shift_3n_sample_20004 | shift 3n | 2 | 2.547 | whole |  | 17.3 |
| mod_samples_moved | tt_shift_3n_sample_20005 | shift 3n | 2 | 2.547 | whole |  | 17.8 |
| mod_samples_moved | tt_shift_3n_sample_20006 | shift 3n | 2 | 2.547 | whole |  | 17.7 |
| mod_samples_moved | tt_shift_3n_sample_20007 | shift 3n | 2 | 2.547 | whole |  | 17.7 |
| mod_samples_moved | tt_shift_3n_sample_20008 | shift 3n | 2 | 2.547 | whole |  | 17.7 |
| mod_ss_cold | ss_cold | - | - | 2.547 | whole |  | 15.9 |
| mod_ss_cold_moved | ss_cold_shift_3n | shift 3n | - | 2.547 | whole |  | 16.2 |
| mod_tt | tt | - | - | 2.547 | whole |  | 14.9 |
| mod_tt_moved | tt_shift_3n | shift 3n | - | 2.547 | whole |  | 15.3 |
| pd_ff_hot | ff_hot | - | - | 0.540 | whole |  | 8.6 |
| pd_ff_hot_moved | ff_hot_shift_3n | shift 3n | - | 0.540 | whole |  | 8.8 |
| pd_ss_cold | ss_cold | - | - | 0.540 | whole |  | 9.7 |
| pd_ss_cold_moved | ss_cold_shift_3n | shift 3n | - | 0.402 | stopped | +8.5 ns from the falling clock edge at 401.562 us; fastest: v(xdut.xctrl.x_38_.clkpos) 18 V/ns, v(n.xdut.xctrl.x_38_.xp4.nsg13_lv_pmos#gp) 18 V/ns, v(n.xdut.xctrl.x_38_.xp11.nsg13_lv_pmos#gp) 18 V/ns, v(n.xdut.xctrl.x_38_.xn5.nsg13_lv_nmos#gp) 18 V/ns, v(n.xdut.xctrl.x_38_.xn9.nsg13_lv_nmos#gp) 18 V/ns | 7.0 |
| pd_tt | tt | - | - | 0.540 | whole |  | 9.0 |
| pd_tt_moved | tt_shift_3n | shift 3n | - | 0.540 | whole |  | 9.2 |

Note to the line above: the stop is pd at ss_cold with en moved 3 ns, with the kit-cell sequencer. A probe copy
of that run (all nodes saved from 401.27 us) stopped again at 401.571 us, 8.8 ns after the falling clock edge:
g1_1, the first stage of clkgen's gap chain, was rising through 0.45 to 0.58 V at 0.21 V/ns, past the threshold
of the minimum inverter that makes p1d for pc, and the steps had grown to 0.6 ns; pc and the comparator had not
moved yet. The fastest nodes listed above are the falling clock edge itself, 8.5 ns earlier. Every deck as CI
runs it (mod at the three corners and the 9 samples job, pd at the three corners) ran whole. The wall times are
those of runs sharing the eight cores with one to three other runs.

## Soak of commit 63565ab (decks, stopped early; notes only)

The short-chain clkgen (six gap stages), the faster comparator (2u/0.4u pair, 0.5u/0.5u tail) and mod's
sequencer in d_cosim, at trtol 7. Stopped by hand after 38 minutes, once mod at ss_cold had stopped, so
scripts/soak.py wrote no record line; the figures come from the run folders.
- The samples job (nominal tt and 8 samples, nine at once): all whole, ones density 0.625 on eight and 0.633 on
  sample 7, 19 to 20 minutes a run with four other runs on the machine.
- mod at ss_cold stopped at 569.7 us, near the falling clock edge at 569.6875 us (the decision after p1).
- pd at ff_hot whole (659.9 nA in power-down, i_active 4.99 uA, vint_err 0.57 mV); pd at ss_cold with en moved
  3 ns whole (2.97 nA, 3.73 uA, 0.30 mV).
- mod at tt, ff_hot and the moved copies were stopped by hand after 17 minutes, unfinished; the other pd runs
  and the moved samples job had not finished or not started.

The comparator was withdrawn (Design failures, cmp).

## Soaks of commits fcb8402 and 580437e (decks, stopped early; notes only)

These soaks were stopped by hand once their stops had shown what they needed to, so scripts/soak.py wrote no
record line for them; the figures below come from the run folders. Both ran the perturbed copies (en moved 3 ns;
the samples with seed 2).
- fcb8402 (the sequencer on its own supply and the resized ota2 of abbe155): the samples job, nine mod runs at tt,
  five stopped in StrongARM decisions at 225.95, 335.32, 429.08, 522.82 and 538.45 us (9.5 to 15.6 ns after a
  falling clock edge); the other four were stopped by hand.
- 580437e (the sequencer back on vdd, the resized ota2): pd at tt, ss_cold and ff_hot whole (8.68, 2.97 and
  665.5 nA in power-down); mod at ss_cold stopped at 1319.7 us, 12.5 ns after a falling clock edge; mod at
  ff_hot stopped by hand. The samples job ran beside it as `signoff sim signoff/ashmod.toml mod --corner tt
  --samples 8 --seed 2 --at shift=3n` (the soak's own arguments): eight of nine whole, each at 0.625, and sample 6
  stopped at 2460.33 us, 12.6 ns after a falling clock edge.

Both changes were withdrawn (Attempts). The circuit of 25f4f10 is that of cce65dc below: the netlists differ in
comments only (the cells' headers), and the decks mod and pd are unchanged.

## Soak of commit cce65dc (decks)

Note to the line below: only the perturbed copies ran (`--only '_moved$'`: en moved 3 ns, and the samples with
seed 2); the decks as committed run in CI. The files: the clock-edge step guard (benches/clock_guard.inc) and the
1 fF floor on every node (cshunt) of commit 7fba15e. The samples job ran its nine runs (nominal and 8 samples)
at once on the eight cores it held, hence its 42 minutes; the six other runs followed it.

Run by `scripts/soak.py` on 2026-12-26, one ngspice thread a run, 8 at once, step limit as each deck sets; 15 runs, 32.19 simulated ms, 0 stops, 0 runs that ended in another error. Stop rate 0.000 per simulated ms, 95 % upper bound 0.093 per ms. Wall time 79 min.

| job | run | perturbation | seed | reached (ms) | result | stop site | wall (min) |
|---|---|---|---|---|---|---|---|
| mod_ff_hot_moved | ff_hot_shift_3n | shift 3n | - | 2.547 | whole |  | 33.9 |
| mod_samples_moved | tt_shift_3n | shift 3n | 2 | 2.547 | whole |  | 42.1 |
| mod_samples_moved | tt_shift_3n_sample_20001 | shift 3n | 2 | 2.547 | whole |  | 42.6 |
| mod_samples_moved | tt_shift_3n_sample_20002 | shift 3n | 2 | 2.547 | whole |  | 41.8 |
| mod_samples_moved | tt_shift_3n_sample_20003 | shift 3n | 2 | 2.547 | whole |  | 41.8 |
| mod_samples_moved | tt_shift_3n_sample_20004 | shift 3n | 2 | 2.547 | whole |  | 41.8 |
| mod_samples_moved | tt_shift_3n_sample_20005 | shift 3n | 2 | 2.547 | whole |  | 41.9 |
| mod_samples_moved | tt_shift_3n_sample_20006 | shift 3n | 2 | 2.547 | whole |  | 42.6 |
| mod_samples_moved | tt_shift_3n_sample_20007 | shift 3n | 2 | 2.547 | whole |  | 42.3 |
| mod_samples_moved | tt_shift_3n_sample_20008 | shift 3n | 2 | 2.547 | whole |  | 42.2 |
| mod_ss_cold_moved | ss_cold_shift_3n | shift 3n | - | 2.547 | whole |  | 36.4 |
| mod_tt_moved | tt_shift_3n | shift 3n | - | 2.547 | whole |  | 34.8 |
| pd_ff_hot_moved | ff_hot_shift_3n | shift 3n | - | 0.540 | whole |  | 7.0 |
| pd_ss_cold_moved | ss_cold_shift_3n | shift 3n | - | 0.540 | whole |  | 7.6 |
| pd_tt_moved | tt_shift_3n | shift 3n | - | 0.540 | whole |  | 7.2 |

## Soak of commit 92a80be (blocks)

Note to the line below: six ran at once (`--jobs 6`; the line's count was fixed text then), beside the decks soak
and, for its last twenty minutes, CI. The files: clkgen of b17077e (pc from p1e), cmp with skewed output
inverters. The nine clkgen-with-cmp runs (45 simulated ms near balance) had no stop; the one stop is on a rising
clock edge's breakpoint with clkgen alone.

Run by `scripts/soak.py` on 2026-12-26, one ngspice thread a run, eight at once, step limit 100n; 18 runs, 85.20 simulated ms, 1 stops, 0 runs that ended in another error. Stop rate 0.012 per simulated ms, 95 % upper bound 0.056 per ms. Wall time 64 min.

| job | run | perturbation | seed | reached (ms) | result | stop site | wall (min) |
|---|---|---|---|---|---|---|---|
| clkgen_ff_hot_0 | ff_hot_shift_0.0_tmax_100n | shift 0 | - | 5.000 | whole |  | 22.9 |
| clkgen_ff_hot_1 | ff_hot_shift_3n_tmax_100n | shift 3n | - | 5.000 | whole |  | 16.1 |
| clkgen_ff_hot_2 | ff_hot_shift_7n_tmax_100n | shift 7n | - | 5.000 | whole |  | 16.1 |
| clkgen_ss_cold_0 | ss_cold_shift_0.0_tmax_100n | shift 0 | - | 5.000 | whole |  | 25.1 |
| clkgen_ss_cold_1 | ss_cold_shift_3n_tmax_100n | shift 3n | - | 0.198 | stopped | +0.0 ns from the rising clock edge at 197.500 us; fastest: v(clk) 0 V/ns, v(clkp) 0 V/ns, v(clkr) 0 V/ns, v(dn) 0 V/ns, v(dpb) 0 V/ns | 0.6 |
| clkgen_ss_cold_2 | ss_cold_shift_7n_tmax_100n | shift 7n | - | 5.000 | whole |  | 17.3 |
| clkgen_tt_0 | tt_shift_0.0_tmax_100n | shift 0 | - | 5.000 | whole |  | 17.7 |
| clkgen_tt_1 | tt_shift_3n_tmax_100n | shift 3n | - | 5.000 | whole |  | 18.4 |
| clkgen_tt_2 | tt_shift_7n_tmax_100n | shift 7n | - | 5.000 | whole |  | 18.1 |
| cmp_ff_hot_0 | ff_hot_phase_0.0_tmax_100n | phase 0 | - | 5.000 | whole |  | 24.6 |
| cmp_ff_hot_1 | ff_hot_phase_0.33_tmax_100n | phase 0.33 | - | 5.000 | whole |  | 24.9 |
| cmp_ff_hot_2 | ff_hot_phase_0.67_tmax_100n | phase 0.67 | - | 5.000 | whole |  | 17.4 |
| cmp_ss_cold_0 | ss_cold_phase_0.0_tmax_100n | phase 0 | - | 5.000 | whole |  | 19.5 |
| cmp_ss_cold_1 | ss_cold_phase_0.33_tmax_100n | phase 0.33 | - | 5.000 | whole |  | 19.6 |
| cmp_ss_cold_2 | ss_cold_phase_0.67_tmax_100n | phase 0.67 | - | 5.000 | whole |  | 27.8 |
| cmp_tt_0 | tt_phase_0.0_tmax_100n | phase 0 | - | 5.000 | whole |  | 19.5 |
| cmp_tt_1 | tt_phase_0.33_tmax_100n | phase 0.33 | - | 5.000 | whole |  | 20.0 |
| cmp_tt_2 | tt_phase_0.67_tmax_100n | phase 0.67 | - | 5.000 | whole |  | 19.5 |

## Soak of commit 6f48177 (decks)

Run by `scripts/soak.py` on 2026-12-26, one ngspice thread a run, 2 at once, step limit as each deck sets; 3 runs, 1.21 simulated ms, 1 stops, 0 runs that ended in another error. Stop rate 0.827 per simulated ms, 95 % upper bound 3.925 per ms. Wall time 8 min.

| job | run | perturbation | seed | reached (ms) | result | stop site | wall (min) |
|---|---|---|---|---|---|---|---|
| pd_ff_hot_moved | ff_hot_shift_3n | shift 3n | - | 0.540 | whole |  | 6.6 |
| pd_ss_cold_moved | ss_cold_shift_3n | shift 3n | - | 0.540 | whole |  | 6.9 |
| pd_tt_moved | tt_shift_3n | shift 3n | - | 0.128 | stopped | +0.0 ns from the rising clock edge at 128.125 us; fastest: v(bs) 0 V/ns, v(bsl) 0 V/ns, v(clk) 0 V/ns, v(clkp) 0 V/ns, v(clkr) 0 V/ns | 1.1 |

## Soak of commit 97a6972 (decks)

Correction to the heading: the runs started on the files of commit 4bb0f60 (clkgen of b17077e, cmp with skewed
inverters, mod without its ramp guard); the script read the commit at the end then. Only the corner decks ran
(`--only '^(mod|pd)_(tt|ss_cold|ff_hot)$'`, seven at once), no mismatch samples and no perturbed copies. The
ss_cold stop lies in the supply ramp, 10.8 us before the first clock edge; its probe failed on a relative
start-up path (both fixed in the script since).

Run by `scripts/soak.py` on 2026-12-26, one ngspice thread a run, eight at once, step limit as each deck sets; 6 runs, 6.72 simulated ms, 1 stops, 0 runs that ended in another error. Stop rate 0.149 per simulated ms, 95 % upper bound 0.706 per ms. Wall time 34 min.

| job | run | perturbation | seed | reached (ms) | result | stop site | wall (min) |
|---|---|---|---|---|---|---|---|
| mod_ff_hot | ff_hot | - | - | 2.547 | whole |  | 32.9 |
| mod_ss_cold | ss_cold | - | - | 0.004 | stopped | -2951.6 ns from the falling clock edge at 7.187 us; probe failed: [Errno 2] No such file or directory: 'runs/soak/decks1/mod_ss_cold/spec/mod/ss_cold/probe.raw' | 0.1 |
| mod_tt | tt | - | - | 2.547 | whole |  | 33.6 |
| pd_ff_hot | ff_hot | - | - | 0.540 | whole |  | 6.9 |
| pd_ss_cold | ss_cold | - | - | 0.540 | whole |  | 7.2 |
| pd_tt | tt | - | - | 0.540 | whole |  | 6.9 |

## Soak of commit 4bb0f60 (blocks)

Correction to the heading, which this script then read at the end of the soak: the runs started on the files of
commit 31d60ce (cmp with its wire loads and equal output inverters, before the skew of 73ab4fd). clkgen_soak did not
use its `{shift}` parameter then, so signoff refused seven of its nine runs at the start ('error, no run log');
the two ff_hot runs started after that fix (c57e9bc). The script now reads the commit when the soak starts.

Run by `scripts/soak.py` on 2026-12-26, one ngspice thread a run, eight at once, step limit as each deck sets; 18 runs, 49.49 simulated ms, 2 stops, 7 runs that ended in another error. Stop rate 0.040 per simulated ms, 95 % upper bound 0.127 per ms. Wall time 43 min.

| job | run | perturbation | seed | reached (ms) | result | stop site | wall (min) |
|---|---|---|---|---|---|---|---|
| clkgen_ff_hot_0 | - | shift 0 | - | - | error | no run log | - |
| clkgen_ff_hot_1 | ff_hot_shift_3n | shift 3n | - | 5.000 | whole |  | 20.2 |
| clkgen_ff_hot_2 | ff_hot_shift_7n | shift 7n | - | 5.000 | whole |  | 20.0 |
| clkgen_ss_cold_0 | - | shift 0 | - | - | error | no run log | - |
| clkgen_ss_cold_1 | - | shift 3n | - | - | error | no run log | - |
| clkgen_ss_cold_2 | - | shift 7n | - | - | error | no run log | - |
| clkgen_tt_0 | - | shift 0 | - | - | error | no run log | - |
| clkgen_tt_1 | - | shift 3n | - | - | error | no run log | - |
| clkgen_tt_2 | - | shift 7n | - | - | error | no run log | - |
| cmp_ff_hot_0 | ff_hot_phase_0.0 | phase 0 | - | 5.000 | whole |  | 21.1 |
| cmp_ff_hot_1 | ff_hot_phase_0.33 | phase 0.33 | - | 4.278 | stopped | +2.5 ns from the falling clock edge at 4278.438 us; probe failed: [Errno 2] No such file or directory: 'runs/soak/blocks1/cmp_ff_hot_1/spec/cmp_soak/ff_hot_phase_0.33/probe.raw' | 19.0 |
| cmp_ff_hot_2 | ff_hot_phase_0.67 | phase 0.67 | - | 5.000 | whole |  | 21.9 |
| cmp_ss_cold_0 | ss_cold_phase_0.0 | phase 0 | - | 0.216 | stopped | +8.5 ns from the falling clock edge at 215.937 us; probe failed: [Errno 2] No such file or directory: 'runs/soak/blocks1/cmp_ss_cold_0/spec/cmp_soak/ss_cold_phase_0.0/probe.raw' | 1.0 |
| cmp_ss_cold_1 | ss_cold_phase_0.33 | phase 0.33 | - | 5.000 | whole |  | 22.5 |
| cmp_ss_cold_2 | ss_cold_phase_0.67 | phase 0.67 | - | 5.000 | whole |  | 22.3 |
| cmp_tt_0 | tt_phase_0.0 | phase 0 | - | 5.000 | whole |  | 21.6 |
| cmp_tt_1 | tt_phase_0.33 | phase 0.33 | - | 5.000 | whole |  | 21.6 |
| cmp_tt_2 | tt_phase_0.67 | phase 0.67 | - | 5.000 | whole |  | 21.4 |

