# int1 records

Written by scripts/int1_records.py; each make target rewrites its own section. int1 is simulated as extracted
from build/int1.gds (capacitance only) in benches/records.toml, at the corner named. A failed simulation or a
table that cannot be read is recorded as a failure.

- `make int1-sine` runs benches/int1_sine.sp: int1 in a first-order loop with an ideal comparator on x1, vin a
  -6 dBFS sine of 625 Hz (5 cycles in 512 periods). Its x1 steps are compared with the loop model's int1
  equation (Loop model, Loop equations) on the parameters that the model bench measures at the same corner and
  commit, driven by the same vin and vdac. The residual's 2nd and 3rd harmonics are given in dB of the signal
  step a1 A. Each must stay below -75.2 dBc with twice the floor of the other bins added: two such harmonics
  and the in-band noise at its budget of 74 dB give the 70 dB of the SNDR row.
- `make int1-fullscale` runs benches/int1_fullscale.sp: vin at one end of the range and the DAC at the other,
  both signs, between small steps. The junctions on vg1 and nb stay off when neither node goes below vss in
  any period. The extracted netlist renumbers its devices, so the charges come from replicas of the switches
  on vg1 and nb driven by copies of the labelled nets.

## int1-sine

`make int1-sine` at ss_cold, commit bf0d128, 2026-12-27 06:07 UTC. Run time 6.0 min wall, 8.1 CPU-minutes.

Result: **PASS**. Harmonic 2 is at most -78.3 dBc with twice the floor added, below -75.2 dBc. Harmonic 3 is at most -77.2 dBc with twice the floor added, below -75.2 dBc.

| figure | model as written | S1's settling term left out |
|---|---|---|
| residual rms (uV) | 16.75 | 16.75 |
| residual peak (uV) | 37.22 | 37.22 |
| residual mean (uV) | 1.17 | 1.17 |
| 2nd harmonic (dBc) | -96.5 | -96.5 |
| 3rd harmonic (dBc) | -89.9 | -89.9 |
| at the fundamental (dBc) | -61.7 | -61.7 |
| floor, rms of the other bins (dBc) | -85.5 | -85.5 |

The signal step a1 A is 20.027 mV (A = 200.50 mV, a1 = 0.099885). Over the run x1 - vcm spans -61.1 to 55.1 mV. The model's parameters give S1 at most 7.84 kOhm, so the largest exp(-t_p1_s / tau) over the run is 0, and leaving the settling term out moves the residual by at most 0 uV. The component at the fundamental moves the gain and phase of the signal only.

The residual against the step that S1 puts on na in p1 (vin less the DAC level of the period before) has a slope of -30.1 uV/V; without that part its rms is 12.34 uV. The model has no such term.

## int1-fullscale

`make int1-fullscale` at ff_hot, commit bf0d128, 2026-12-27 06:06 UTC. Run time 0.5 min wall, 0.5 CPU-minutes.

Result: **PASS**. The lowest v(vg1) in p2 is 60.9 mV and the lowest v(nb) 60.9 mV, so no junction on vg1 or nb is forward-biased.

| figure | kick down (vin 0.9 V, vrefn) | kick up (vin 0.1 V, vrefp) |
|---|---|---|
| periods | 3, 7, 11 | 2, 5, 9 |
| lowest v(vg1) in p2 (mV) | 60.9 | 489.4 |
| highest v(vg1) in p2 (mV) | 516.6 | 749.4 |
| lowest v(nb) (mV) | 60.9 | 429.2 |
| highest v(nb) (mV) | 582.1 | 1131.2 |
| lowest v(vo) in p2 (mV) | 15.7 | 419.6 |
| highest v(vo) in p2 (mV) | 527.7 | 755.8 |
| x1 step (mV) | 79.7896 | -79.8002 |
| step that charge conservation gives (mV) | 79.7760 | -79.7743 |
| x1 step less that step (uV) | 13.6 | -25.9 |
| the same, relative to the step (ppm) | 170 | 324 |
| charge through the off switches, largest (aC) | -70.1 | 0.0 |
| reset pair's inner device (aC) | -34.6 | 0.0 |
| p2e switch while off (aC) | 0.0 | 0.0 |
| p1e switch while off (aC) | -35.5 | 0.0 |
| junctions on vg1 and nb (aC) | -3.8 | -4.0 |
| junction current on vg1 and nb, highest (pA, forward positive) | -0.052 | -0.234 |

The small steps give a gain of 0.099719 and a constant step of 0.8 uV (0.1 uV rms about that line). The columns give the worst period of each sign. A positive difference is a step larger than charge conservation gives. The switches' charges are positive when they leave vg1 and nb, the junctions' charge and current when they flow forward (from the substrate into vg1 and nb). 1 aC moves x1 by about 0.1 uV.
