# Ashmod

Ashmod is a second-order, single-bit, switched-capacitor delta-sigma modulator (Boser-Wooley, single-ended),
delivered as a hard macro in IHP SG13G2 on sg13_lv devices, for a loop-powered industrial sensor transmitter. It
turns a sensor voltage around the common mode into a 64 kHz bitstream with 70 dB SNDR in a 250 Hz band (OSR 128)
on under 10 uA from 1.08 to 1.32 V and -40 to 105 C, powers down to under 30 nA between readings at typical
devices, 1.2 V and 27 C (9.9 nA; 721 nA at the fast corner, 1.32 V and 105 C; pd on transistors in CI of 6766024),
and raises `valid` exactly on the first good bit after enable.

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

Written by scripts/readme_results.py from spec/table.md of `signoff run signoff/ashmod.toml` in CI of commit 6766024 (2026-12-27, a clean clone with an empty HOME; int1 extracted from its layout with capacitance in mod, pd, stab1, model and agree, the sequencer in pd as the stock flow's final netlist, every other block a schematic netlist with the kit's models and a 1 fF floor on every node; SIGNOFF PASS for signoff/ashmod.toml and signoff/int1.toml; the sign-off's wall time 2327 s and CPU time 12976 s, 216 CPU-minutes, user plus system of its children; CI 2433 s).
Worst is the least favourable figure over every corner and sample the row names, at the corner in Where.

| row | limit | worst | where | least to greatest | status |
|---|---|---|---|---|---|
| Ones density over the 128 bits after data valid, DC input vcm + 100 mV, typical (transistors) | at least 0.605, at most 0.645 | 0.625 | tt | 0.625 to 0.625 | met on the schematic |
| Ones density over the 128 bits after data valid, DC input vcm + 100 mV, every corner (transistors) | at least 0.605, at most 0.645 | 0.625 | tt | 0.625 to 0.625 | met on the schematic |
| Ones density as above with untrimmed offset: fixed-seed mismatch, typical (transistors) | at least 0.605, at most 0.645 | 0.63281 | tt sample 5 | 0.625 to 0.63281 | met on the schematic |
| Active supply current (transistors) | at most 10 uA | 3.9223 uA | tt | 3.9223 to 3.9223 uA | met on the schematic |
| Power-down supply current, clock held (transistors) | at most 30 nA | 9.8637 nA | tt | 9.8637 to 9.8637 nA | met on the schematic |
| Power-down supply current at 105 C, fast corner (transistors, stretch) | at most 300 nA | 721.28 nA | ff_hot | 721.28 to 721.28 nA | missed on the schematic (stretch) |
| Worst bias current's distance from its final value, 30 us after enable (transistors) | at most 2 % | 7.9691e-05 % | ss_cold | 7.764e-05 to 7.9691e-05 % | met on the schematic |
| Worst integrator output's distance from vcm, 30 us after enable (transistors) | at most 5 mV | 0.4385 mV | ss_cold | 0.25 to 0.4385 mV | met on the schematic |
| First-integrator loop phase margin, integrating phase (extracted layout once drawn) | at least 55 deg | 62.552 deg | ff_hot | 62.552 to 77.878 deg | met |
| First-integrator loop phase margin, sampling phase (stability) | at least 45 deg | 68.406 deg | ff_hot | 68.406 to 74.943 deg | met |
| Second-integrator loop phase margin, integrating phase (stability) | at least 45 deg | 90.333 deg | ff_hot | 90.333 to 109.8 deg | met on the schematic |
| Second-integrator loop phase margin, sampling phase (stability) | at least 45 deg | 95.272 deg | ff_hot | 95.272 to 121.58 deg | met on the schematic |
| First-OTA input-referred noise, 1 to 250 Hz (schematic .noise estimate) | at most 25 uV | 8.6396 uV | tt | 8.6396 to 8.6396 uV | met on the schematic |
| SNDR at -6 dBFS in 250 Hz (model, parameters from this corner's block simulations) | at least 70 dB | 75.569 dB | ff_hot | 75.569 to 77.208 dB | met on the schematic |
| SNDR at -6 dBFS in 250 Hz, typical (model, stretch) | at least 78 dB | 76.703 dB | tt | 76.703 to 76.703 dB | missed on the schematic (stretch) |
| Model's ones density against the transistors' on the DC input | at most 0.016 | 0 | tt | 0 to 0 | met on the schematic |
| Sequencer self-checking bench: failed checks | at most 0 | 0 | tt | 0 to 0 | met |
| Sequencer reset test in Icarus: outputs unknown after reset | at most 0 | 0 | tt | 0 to 0 | met |
| Sequencer through the stock OpenROAD flow: routing, DRC and antenna violations | at most 0 | 0 | tt | 0 to 0 | met |
| Sequencer worst setup and hold slack, slow corner, 5% derate | at least 0 ns | 0.2968 ns | tt | 0.2968 to 0.2968 ns | met |
| Sequencer worst setup and hold slack, fast corner, 5% derate | at least 0 ns | 0.1254 ns | tt | 0.1254 to 0.1254 ns | met |
| Area of the drawn first integrator (reported) | no limit | 29310 um2 | the bounding box of int1 | 29310 to 29310 um2 | measured (stretch) |

<!-- end of results -->

In that CI every mod, pd and agree run ran to its end, and both configurations ended SIGNOFF PASS. signoff labels
the whole-circuit rows "on the schematic" because every block but int1 is a schematic; int1 is its extracted layout
(capacitance only) in mod, pd, stab1, model and agree, and pm_int1 and pm_int1_hold are figures of that extracted
netlist. The SNDR rows are the model's, on parameters simulated at the same corner. The ones density was 0.625 at
the three corners, 0.625 to 0.633 on the 8 samples, and the model's matched the transistors' at every corner
(agree). mod ran the sequencer as its RTL in d_cosim; pd ran the stock flow's final netlist (no port buffers), with
9.9 nA of power-down current at tt and 721 nA at ff_hot. The sequencer's rows come from ctrl_tb (RTL, synthesised
and routed netlists in Icarus) and ctrl_flow (the flow's reports and OpenSTA at the slow and fast Liberty corners).

The machine ran slower in that CI than in the two before it. A mod run, unchanged since commit 02c76a6, took 10.3
to 11.2 min in the first wave of eight, against 7.8 to 8.6 min in CI of ab029fc and 7.1 to 8.1 min in CI of
02c76a6. The sign-off took 2327 s and 216 CPU-minutes, against 1867 s and 173 CPU-minutes in CI of ab029fc, whose
decks differed only in the sequencer's seven port buffers in pd. Both miss the 30-minute aim and CI of 6766024
misses the 200 CPU-minutes (signoff/pending). Rows not met or not measured, and parts not built yet, stand in
signoff/pending.

The CI of commit 941f70d, in a clone under a temp folder with capitals in its name, ended SIGNOFF FAIL (sign-off
2845 s, 193 CPU-minutes): agree gave no figure at any corner, because ngspice lowercased the path to the compiled
logic that agree wrote into its own deck, and one pair fault's layout build lost a race with the other on a fixed
temp file of the kit's PCell library (Design failures, final CI of the session). Both are mended in commit e698cf0.
CI of commit bdab664 (a clean clone under a temp folder, an empty HOME) ended SIGNOFF PASS for both configurations
with every figure of the table above unchanged; the sign-off took 1559 s and 147 CPU-minutes, CI 1667 s, with mod
at 7.5 to 8.7 min a run.

## Use

Set-up on a fresh machine of this kind (the EDA tools and the IHP kit under PDK_ROOT are part of the machine):

    make typical     # the main job: builds the sequencer (synthesis and the stock flow) and int1's layout, and
                     # runs the whole circuit (mod) at tt
    make test        # the project's tests (installs pytest first): mod's, pd's and cmp_tr's measurements, the
                     # soak's reading of runs, the Tian fragment, gm/ID sweep, netlist writer, results table,
                     # the layout rule measure, the model, the sequencer bench and flow report readers

`make layout` draws int1 (layout/int1.py writes build/int1.gds with gdstk around the kit's PCells, installing
gdstk from PyPI when it is missing); `make layout-rules` measures LU.b and the wide-line spacings on it; `make
layout-png` renews doc/layout_int1.png. `make signoff` runs the whole sign-off (`signoff run signoff/ashmod.toml`);
`make gmid` writes the device tables;
`make block BENCH=NAME CORNER=C` runs one block bench (benches/blocks.toml). `make ctrl-flow` takes the
sequencer through the kit's stock OpenROAD flow into build/ctrl_flow (its final netlist is what pd simulates), and
`make ctrl-tb` runs its self-checking bench and reset test in Icarus. `make soak` (outside CI) runs the block soak decks and CI's decks at full length, each once more perturbed, and adds every
stop and the stop rate to doc/soak.md; PART=blocks or PART=decks runs one part. `make crossings` (outside CI)
runs each block's shortest bench at the five crossings of supply, temperature and passives (doc/crossings.md);
`make pd-samples` runs pd on the 8 mismatch samples at tt and lists int2's reset error on each. `make model-sweep`
(outside CI) runs the model bench at tt, ss_cold and ff_hot and the model's SNDR against input level on each
corner's parameters (doc/model_sweep.md). `make mod-second-phase` and `make dc-sweep` (outside CI) run the
whole circuit with en in the clock's low half and at seven DC inputs (doc/mod_records.md), and `make
datasheet-plots` draws the datasheet's curves from them (doc/datasheet.md).
CI (`.ci/run`) installs what it uses, builds the sequencer (synthesis and the stock flow) and int1's layout, runs
`make test`, then `signoff run`
on every configuration in signoff/ (ashmod.toml, whose benches simulate int1's extracted netlist, and int1.toml:
DRC, LVS, extraction, pm_int1 on the extracted netlist and the layout faults), prints `make layout-rules`,
signoff/pending and the sign-off's wall and CPU times, and fails on SIGNOFF FAIL or ERROR.

## Tools the project needs

- `signoff`, the sign-off command installed on the machine. It judges every row of the locked limits
  (signoff/ashmod.limits.toml, a byte-equal copy of the lock) at the tt, ss_cold and ff_hot corners and on
  mismatch samples. Its last line is the verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that
  everything that fails stands in signoff/pending.
- ngspice (with the kit's OSDI models), Yosys (with read_slang), Icarus Verilog (mod runs the sequencer's RTL in
  d_cosim, benches/ctrl_cosim.inc; ctrl_tb runs its benches), OpenROAD-flow-scripts with OpenROAD and OpenSTA
  ($FLOW_HOME, platform ihp-sg13g2) and KLayout for the sequencer's flow, Python 3 with pytest, NumPy and gdstk
  (matplotlib for the datasheet's plots), KLayout's Python module ($PYTHON_EXE, for the kit's PCells and the
  layout rule measure), GNU make.

## Layout of the project

| folder | what |
|---|---|
| ip/ | one SPICE subcircuit a file: bias, ota1, int1, ota2, int2, cmp, clkgen and the top ashmod (sequencer and ashmod_core) |
| layout/ | int1.py, the gdstk script that draws int1 around the kit's PCells |
| model/ | the loop model in numpy (`python3 -m model sndr|density|sweep`), its equations in doc/model.md |
| faults/ | planted faults, patches that the sign-off applies to a copy (each says that it is a deliberate test bug) |
| rtl/ | the sequencer, ashmod_ctrl.sv |
| flow/ | the sequencer's stock-flow set-up (flow/ctrl: config.mk, constraint.sdc) |
| benches/ | plain ngspice decks: mod, pd, stab1, stab2, noise1 (locked), the sequencer's Icarus benches (ctrl_tb.sv, ctrl_reset.sv), the model's parameter decks (model_*), each block's own benches, the power-down breakdown (pd_blocks), the block soak decks; blocks.toml and crossings.toml configure them |
| scripts/ | the command benches model and agree (model_bench.py, model_params.py), ctrl_tb (ctrl_tb.py) and ctrl_flow (ctrl_flow.sh, ctrl_sta.tcl, ctrl_flow_report.py), the whole-circuit records and the datasheet's plots, the model sweep, gm/ID table sweep, sequencer synthesis and its SPICE writer, the soak, the README's results table, the layout rule measure, the layout PNG |
| signoff/ | the sign-off configurations (ashmod.toml, int1.toml), the locked limits copy, the pending list |
| tests/ | the project's own tests; tests/cases/ holds the inputs they write |
| doc/ | the datasheet (datasheet.md), design notes (design.md), design failures (failures.md), the review table (design_review.rst), the soak record (soak.md), the crossings (crossings.md), attempts at unmet figures (attempts/) |
