# Ashmod

Ashmod is a second-order, single-bit, switched-capacitor delta-sigma modulator (Boser-Wooley, single-ended),
delivered as a hard macro in IHP SG13G2 on sg13_lv devices, for a loop-powered industrial sensor transmitter. It
turns a sensor voltage around the common mode into a 64 kHz bitstream with 70 dB SNDR in a 250 Hz band (OSR 128)
on under 10 uA from 1.08 to 1.32 V and -40 to 105 C, powers down to under 30 nA between readings, and raises
`valid` exactly on the first good bit after enable.

```
 vin ─S1(p1)─┐        Ci1 10p (vof ≡ vo at top)                 Ci2 0.5p
 vref(y,p2)──┴─Cs1 1p─vg1─[ota1]─ x1 ─S(p1)─Cs2 .25p─┬─vg2─[ota2]─ x2 ─[cmp]─ y ─[ctrl]─ bs, valid
 vcm(p1e)──────────┘                   vref(y,p2)─Cd2 .05p┘     vcm─┘     ^pc
 clk, en ─[clkgen]─ p1 p1e p2 p2e (both polarities), pc, dpb/dn        ibias ─[bias]─ ib1, ib2
```

Pins: `vdd vss vin vcm vrefp vrefn ibias clk en bs valid`. vcm 0.50 V, vrefp 0.90 V, vrefn 0.10 V (full scale
vcm +- 0.4 V); ibias is a 1.0 uA reference current that the host gates with en.

The first OTA is a two-stage Miller OTA in weak inversion with voltage-buffer compensation: a source follower in
series with the compensation capacitor blocks the feed-forward path through it and removes the right-half-plane
zero (C. Enz, "Single-ended Differential Amplifier Part 2", the two-stage OTA, mitigating the RHP zero with a
voltage follower).

## Results

<!-- results: written by scripts/readme_results.py from signoff's spec/table.md; rerun it, do not edit -->

Written by scripts/readme_results.py from spec/table.md of `signoff run signoff/ashmod.toml` in CI of commit a51b763 (2026-12-27, a clean clone with an empty HOME; schematic netlists with the kit's models and a 1 fF floor on every node; SIGNOFF OPEN; the sign-off's wall time 893 s and CPU time 6259 s, 104 CPU-minutes, user plus system of its children; CI 901 s).
Worst is the least favourable figure over every corner and sample the row names, at the corner in Where.

| row | limit | worst | where | least to greatest | status |
|---|---|---|---|---|---|
| Ones density over the 128 bits after data valid, DC input vcm + 100 mV, typical (transistors) | at least 0.605, at most 0.645 | 0.625 | tt | 0.625 to 0.625 | met on the schematic |
| Ones density over the 128 bits after data valid, DC input vcm + 100 mV, every corner (transistors) | at least 0.605, at most 0.645 | 0.625 | tt | 0.625 to 0.625 | met on the schematic |
| Ones density as above with untrimmed offset: fixed-seed mismatch, typical (transistors) | at least 0.605, at most 0.645 | 0.61719 | tt sample 4 | 0.61719 to 0.625 | met on the schematic |
| Active supply current (transistors) | at most 10 uA | 3.9012 uA | tt | 3.9012 to 3.9012 uA | met on the schematic |
| Power-down supply current, clock held (transistors) | at most 30 nA | 8.6112 nA | tt | 8.6112 to 8.6112 nA | met on the schematic |
| Power-down supply current at 105 C, fast corner (transistors, stretch) | at most 300 nA | 658.24 nA | ff_hot | 658.24 to 658.24 nA | missed on the schematic (stretch) |
| Worst bias current's distance from its final value, 30 us after enable (transistors) | at most 2 % | 3.9845e-05 % | ss_cold | 0 to 3.9845e-05 % | met on the schematic |
| Worst integrator output's distance from vcm, 30 us after enable (transistors) | at most 5 mV | 0.5709 mV | ff_hot | 0.3008 to 0.5709 mV | met on the schematic |
| First-integrator loop phase margin, integrating phase (extracted layout once drawn) | at least 55 deg | 67.293 deg | ff_hot | 67.293 to 82.178 deg | met on the schematic |
| First-integrator loop phase margin, sampling phase (stability) | at least 45 deg | 74.515 deg | ff_hot | 74.515 to 80.088 deg | met on the schematic |
| Second-integrator loop phase margin, integrating phase (stability) | at least 45 deg | 90.333 deg | ff_hot | 90.333 to 109.8 deg | met on the schematic |
| Second-integrator loop phase margin, sampling phase (stability) | at least 45 deg | 95.272 deg | ff_hot | 95.272 to 121.58 deg | met on the schematic |
| First-OTA input-referred noise, 1 to 250 Hz (schematic .noise estimate) | at most 25 uV | 8.6396 uV | tt | 8.6396 to 8.6396 uV | met on the schematic |
| SNDR at -6 dBFS in 250 Hz (model, parameters from this corner's block simulations) | at least 70 dB | - | - | - | not measured |
| SNDR at -6 dBFS in 250 Hz, typical (model, stretch) | at least 78 dB | - | - | - | not measured (stretch) |
| Model's ones density against the transistors' on the DC input | at most 0.016 | - | - | - | not measured |
| Sequencer self-checking bench: failed checks | at most 0 | - | - | - | not measured |
| Sequencer reset test in Icarus: outputs unknown after reset | at most 0 | - | - | - | not measured |
| Sequencer through the stock OpenROAD flow: routing, DRC and antenna violations | at most 0 | - | - | - | not measured |
| Sequencer worst setup and hold slack, slow corner, 5% derate | at least 0 ns | - | - | - | not measured |
| Sequencer worst setup and hold slack, fast corner, 5% derate | at least 0 ns | - | - | - | not measured |
| Area of the drawn first integrator (reported) | no limit | - | - | - | not measured (stretch) |

<!-- end of results -->

In that CI every mod and pd run ran to its end. The ones density was 0.625 at the three corners and 0.617 to
0.625 on the 8 samples. mod ran the sequencer as its RTL in d_cosim at trtol 20 and reltol 3e-4 under the
phase-window step guard, pd its kit cells. A mod run took 6.8 to 8.2 min with eight at once (16.3 to 17.1 min in
CI of ab79f66, 32 to 35 min before the short clock chains and the d_cosim sequencer) and pd 7.2 to 7.4 min. The
sign-off took 893 s of wall time (against the 30-minute aim) and 104 CPU-minutes (against 200). Rows not met or not measured, and parts not built yet, stand in signoff/pending.

## Use

Set-up on a fresh machine of this kind (the EDA tools and the IHP kit under PDK_ROOT are part of the machine):

    make typical     # the main job: builds the sequencer and int1's layout, runs the whole circuit (mod) at tt
    make test        # the project's tests (installs pytest first): mod's, pd's and cmp_tr's measurements, the
                     # soak's reading of runs, the Tian fragment, gm/ID sweep, netlist writer, results table,
                     # the layout rule measure

`make layout` draws int1 (layout/int1.py writes build/int1.gds with gdstk around the kit's PCells, installing
gdstk from PyPI when it is missing); `make layout-rules` measures LU.b and the wide-line spacings on it; `make
layout-png` renews doc/layout_int1.png. `make signoff` runs the whole sign-off (`signoff run signoff/ashmod.toml`);
`make gmid` writes the device tables;
`make block BENCH=NAME CORNER=C` runs one block bench (benches/blocks.toml). `make soak` (outside CI) runs the block soak decks and CI's decks at full length, each once more perturbed, and adds every
stop and the stop rate to doc/soak.md; PART=blocks or PART=decks runs one part. `make crossings` (outside CI)
runs each block's shortest bench at the five crossings of supply, temperature and passives (doc/crossings.md);
`make pd-samples` runs pd on the 8 mismatch samples at tt and lists int2's reset error on each. `make model-sweep`
(outside CI) runs the model bench at tt, ss_cold and ff_hot and the model's SNDR against input level on each
corner's parameters (doc/model_sweep.md).
CI (`.ci/run`) installs what it uses, builds the sequencer and int1's layout, runs `make test`, then `signoff run`
on every configuration in signoff/ (ashmod.toml, whose benches simulate int1's extracted netlist, and int1.toml:
DRC, LVS, extraction, pm_int1 on the extracted netlist and the layout faults), prints `make layout-rules`,
signoff/pending and the sign-off's wall and CPU times, and fails on SIGNOFF FAIL or ERROR.

## Tools the project needs

- `signoff`, the sign-off command installed on the machine. It judges every row of the locked limits
  (signoff/ashmod.limits.toml, a byte-equal copy of the lock) at the tt, ss_cold and ff_hot corners and on
  mismatch samples. Its last line is the verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that
  everything that fails stands in signoff/pending.
- ngspice (with the kit's OSDI models), Yosys (with read_slang), Icarus Verilog (mod runs the sequencer's RTL in
  d_cosim, benches/ctrl_cosim.inc; pd runs its kit cells), Python 3 with pytest, NumPy and gdstk, KLayout's Python module
  ($PYTHON_EXE, for the kit's PCells and the layout rule measure), GNU make.

## Layout of the project

| folder | what |
|---|---|
| ip/ | one SPICE subcircuit a file: bias, ota1, int1, ota2, int2, cmp, clkgen and the top ashmod (sequencer and ashmod_core) |
| layout/ | int1.py, the gdstk script that draws int1 around the kit's PCells |
| model/ | the loop model in numpy (`python3 -m model sndr|density|sweep`), its equations in doc/model.md |
| faults/ | planted faults, patches that the sign-off applies to a copy (each says that it is a deliberate test bug) |
| rtl/ | the sequencer, ashmod_ctrl.sv |
| benches/ | plain ngspice decks: mod, pd, stab1, stab2, noise1 (locked), the model's parameter decks (model_*), each block's own benches, the power-down breakdown (pd_blocks), the block soak decks; blocks.toml and crossings.toml configure them |
| scripts/ | the command benches model and agree (model_bench.py, model_params.py), the model sweep, gm/ID table sweep, sequencer synthesis and its SPICE writer, the soak, the README's results table, the layout rule measure, the layout PNG |
| signoff/ | the sign-off configurations (ashmod.toml, int1.toml), the locked limits copy, the pending list |
| tests/ | the project's own tests; tests/cases/ holds the inputs they write |
| doc/ | design notes (design.md), design failures (failures.md), the review table (design_review.rst), the soak record (soak.md), the crossings (crossings.md), attempts at unmet figures (attempts/) |
