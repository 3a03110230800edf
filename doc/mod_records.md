# Whole-circuit records

Written by scripts/mod_records.py; each make target rewrites its own section. Both run the whole circuit on
transistors as mod does (schematic netlists, int1 extracted from build/int1.gds with capacitance only, the
sequencer as its RTL in d_cosim) at tt. A failed simulation or a log that cannot be read is recorded as a
failure.

- `make mod-second-phase` runs mod through the sign-off configuration with en moved by mod's own shift
  parameter into the middle of the clock's low half. It is judged against the rows of the figures that mod
  prints, and rst and valid must follow the control sequence (rst falls on the 16th rising clock edge after en,
  valid rises on the 32nd).
- `make dc-sweep` runs mod's deck with its input level changed, at seven levels from vcm - 300 mV to
  vcm + 300 mV (benches/records.toml, bench dc_sweep, four runs at once beside the model's parameter decks).
  Each level counts the 128 bits after valid as mod does. The model's density comes from the same bench's
  parameters and the ideal loop's from the designed coefficients without noise, both with the same start
  (reset released in period 16, the 128 bits from period 31 on). The run at vcm + 100 mV also writes the
  waveforms from one period before en to 35 after it (wave.csv in its folder, not committed).

## mod-second-phase

`make mod-second-phase` at tt, commit e2efea3 with uncommitted changes to its inputs, 2026-12-27 09:17 UTC: `signoff sim signoff/ashmod.toml mod --corner tt --samples 0 --at shift=11708.7500n`. Run time 8.3 min wall, 8.3 CPU-minutes.

Result: **PASS**. ones_density_tt reads 0.625, inside its limit (at least 0.605, at most 0.645). ones_density reads 0.625, inside its limit (at least 0.605, at most 0.645). After en, rst falls 4.7 ns after rising clock edge 16 (as the control sequence has it, edge 16) and valid rises 4.7 ns after rising clock edge 32 (as the control sequence has it, edge 32).

en rises 11.719 us after a rising clock edge, in the middle of the clock's low half, where the phase gate latch is transparent. mod itself puts en 10 ns after a rising edge.

| row | limit | figure | status |
|---|---|---|---|
| ones_density_tt (Ones density over the 128 bits after data valid, DC input vcm + 100 mV, typical (transistors)) | at least 0.605, at most 0.645 | 0.625 | met |
| ones_density (Ones density over the 128 bits after data valid, DC input vcm + 100 mV, every corner (transistors)) | at least 0.605, at most 0.645 | 0.625 | met |

| event | after en (us) | rising clock edge after en | after that edge (ns) | control sequence |
|---|---|---|---|---|
| rst falls | 238.2860 | 16 | 4.7 | edge 16, holds |
| valid rises | 488.2860 | 32 | 4.7 | edge 32, holds |

mod also printed ones_count = 80, x1_mean_mv = 18.23 (x1's mean less vcm over the 128 bits) and sim_end_us = 2558.97.

## dc-sweep

`make dc-sweep` at tt, commit cd0da1a with uncommitted changes to its inputs, 2026-12-27 09:34 UTC: `signoff sim benches/records.toml dc_sweep --corner tt`. Run time 16.7 min wall, 60.1 CPU-minutes.

Result: **PASS**. At every level rst fell on rising clock edge 16 after en and valid rose on edge 32. ones_density_tt at vcm +100 mV reads 0.625, inside its limit (at least 0.605, at most 0.645). ones_density at vcm +100 mV reads 0.625, inside its limit (at least 0.605, at most 0.645). model_agreement at vcm +100 mV reads 0, inside its limit (at most 0.016).

| vin - vcm (mV) | vin (V) | transistors, ones of 128 | transistors | model | ideal loop | transistors less model | run (min) |
|---|---|---|---|---|---|---|---|
| -300 | 0.200 | 17 | 0.1328 | 0.1328 | 0.1328 | +0.0000 | 8.5 |
| -200 | 0.300 | 33 | 0.2578 | 0.2500 | 0.2500 | +0.0078 | 8.7 |
| -100 | 0.400 | 48 | 0.3750 | 0.3750 | 0.3750 | +0.0000 | 9.0 |
| 0 | 0.500 | 64 | 0.5000 | 0.5000 | 0.5000 | +0.0000 | 9.1 |
| +100 | 0.600 | 80 | 0.6250 | 0.6250 | 0.6250 | +0.0000 | 7.8 |
| +200 | 0.700 | 96 | 0.7500 | 0.7500 | 0.7500 | +0.0000 | 7.7 |
| +300 | 0.800 | 113 | 0.8828 | 0.8750 | 0.8750 | +0.0078 | 7.6 |

The transistors and the model differ most at -200 mV (+1 of 128) and +300 mV (+1 of 128). The limit of model_agreement (0.016) is set at vcm + 100 mV alone.

| row at vcm + 100 mV | limit | figure | status |
|---|---|---|---|
| ones_density_tt (Ones density over the 128 bits after data valid, DC input vcm + 100 mV, typical (transistors)) | at least 0.605, at most 0.645 | 0.625 | met |
| ones_density (Ones density over the 128 bits after data valid, DC input vcm + 100 mV, every corner (transistors)) | at least 0.605, at most 0.645 | 0.625 | met |
| model_agreement (Model's ones density against the transistors' on the DC input) | at most 0.016 | 0 | met |

The model's parameters are those of the bench's own parameter decks at tt (build/records/dc-sweep/sim/spec/dc_sweep/tt/model.params).
