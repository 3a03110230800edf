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
Figures from CI's `signoff run signoff/ashmod.toml` on commit 8c96b7d (2026-12-26, a clean clone with an empty
HOME), schematic netlists with the kit's models, a 1 fF floor on every node (no layout is drawn yet, no model is
built yet). Every mod and pd run of that CI ran to its end. Rows not met or not measured stand in signoff/pending.

| row | limit | figure at tt | other corners and samples | view | status |
|---|---|---|---|---|---|
| ones_density_tt | 0.605 to 0.645 | 0.625 (80 of 128) | - | schematic | met |
| ones_density | 0.605 to 0.645 | 0.625 | ss_cold 0.633, ff_hot 0.625 | schematic | met |
| ones_density_mismatch | 0.605 to 0.645, 8 samples | - | samples 1 to 8: 0.625, 0.633, 0.625, 0.633, 0.633, 0.625, 0.625, 0.625 | schematic | met |
| i_active | at most 10 uA | 3.93 uA (pd) | - (tt only) | schematic | met |
| i_powerdown | at most 30 nA | 8.68 nA (pd) | - (tt only) | schematic | met |
| i_powerdown_hot (stretch) | at most 300 nA | - | ff_hot 665.6 nA | schematic | missed (stretch, gates nothing) |
| bias_settle | at most 2 % | 0 % | ss_cold 0.00004 %, ff_hot 0.00004 % | schematic | met |
| int_settle | at most 5 mV | 0.03 mV | ss_cold 0.23 mV, ff_hot 0.10 mV | schematic | met |
| pm_int1 | at least 55 deg | 70.2 deg | ss_cold 82.2, ff_hot 67.3 deg | schematic | met |
| pm_int1_hold | at least 45 deg | 77.4 deg | ss_cold 80.1, ff_hot 74.5 deg | schematic | met |
| pm_int2 | at least 45 deg | 97.2 deg | ss_cold 109.8, ff_hot 90.3 deg | schematic | met |
| pm_int2_hold | at least 45 deg | 106.4 deg | ss_cold 121.6, ff_hot 95.3 deg | schematic | met |
| noise_ota1 | at most 25 uV | 8.64 uV | - (tt only) | schematic (.noise) | met |
| sndr | at least 70 dB | not built (model) | - | model | pending |
| sndr_tt (stretch) | at least 78 dB | not built (model) | - | model | not measured |
| model_agreement | at most 0.016 | not built (agree) | - | model | pending |
| ctrl_bench | 0 failures | not built (ctrl_tb) | - | logic | pending |
| ctrl_reset | 0 unknown outputs | not built (ctrl_tb) | - | logic | pending |
| ctrl_routed | 0 violations | not built (ctrl_flow) | - | layout flow | pending |
| ctrl_slack_slow | at least 0 ns | not built (ctrl_flow) | - | layout flow | pending |
| ctrl_slack_fast | at least 0 ns | not built (ctrl_flow) | - | layout flow | pending |
| area_int1 (stretch) | reported | not drawn yet | - | layout | not measured |

That CI ended SIGNOFF FAIL for one reason: signoff/pending still listed the two ones-density rows, which the run
met; the list was corrected in 04987b6, whose CI ended SIGNOFF OPEN with the same figures in 4547 s. Wall time
4330 s (72.2 min, against the 30-minute aim): a whole mod run took 35.2 to 38.9 min with eight at once (38.9 at
ss_cold), pd 7.1 to 7.8 min, and eleven mod runs on eight cores make two waves (signoff/pending, mod_run_time).
<!-- end of results -->

## Use

Set-up on a fresh machine of this kind (the EDA tools and the IHP kit under PDK_ROOT are part of the machine):

    make typical     # the main job: builds the sequencer and runs the whole circuit (mod) at the typical corner
    make test        # the project's tests (installs pytest first): mod's and pd's measurements, the soak's
                     # reading of runs, the Tian fragment, gm/ID sweep, netlist writer, results table

`make signoff` runs the whole sign-off (`signoff run signoff/ashmod.toml`); `make gmid` writes the device tables;
`make block BENCH=NAME CORNER=C` runs one block bench (benches/blocks.toml). `make soak` (outside CI, about three hours
on eight cores) runs the block soak decks and CI's decks at full length, each once more perturbed, and adds every
stop and the stop rate to doc/soak.md; PART=blocks or PART=decks runs one part. `make crossings` (outside CI)
runs each block's shortest bench at the four crossings of supply, temperature and passives (doc/crossings.md);
`make pd-samples` runs pd on the 8 mismatch samples at tt and lists int2's reset error on each.
CI (`.ci/run`) installs what it uses, builds, runs `make test`, then `signoff run` on every configuration in
signoff/, prints signoff/pending and fails on SIGNOFF FAIL or ERROR.

## Tools the project needs

- `signoff`, the sign-off command installed on the machine. It judges every row of the locked limits
  (signoff/ashmod.limits.toml, a byte-equal copy of the lock) at the tt, ss_cold and ff_hot corners and on
  mismatch samples. Its last line is the verdict: only **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that
  everything that fails stands in signoff/pending.
- ngspice (with the kit's OSDI models), Yosys (with read_slang), Icarus Verilog (the sequencer's RTL for
  d_cosim, benches/ctrl_cosim.inc), Python 3 with pytest, GNU make.

## Layout of the project

| folder | what |
|---|---|
| ip/ | one SPICE subcircuit a file: bias, ota1, int1, ota2, int2, cmp, clkgen and the top ashmod (sequencer and ashmod_core) |
| rtl/ | the sequencer, ashmod_ctrl.sv |
| benches/ | plain ngspice decks: mod, pd, stab1, stab2, noise1 (locked), each block's own benches, the power-down breakdown (pd_blocks), the block soak decks; blocks.toml and crossings.toml configure them |
| scripts/ | gm/ID table sweep, sequencer synthesis and its SPICE writer, the soak, the README's results table |
| signoff/ | the sign-off configuration, the locked limits copy, the pending list |
| tests/ | the project's own tests; tests/cases/ holds the inputs they write |
| doc/ | design notes (design.md), design failures (failures.md), the review table (design_review.rst), the soak record (soak.md), the crossings (crossings.md), attempts at unmet figures (attempts/) |
