# Loop model

The model in model/ runs the modulator one clock period at a time with the errors and noise that the block
simulations measure. It reads the parameter file, which is the interface between the characterisation and the
model, and gives the SNDR row's figure (model.sndr_db) and the ones density that agree compares with the whole
circuit. It is Python with numpy only. A run of 65,536 periods takes about 0.1 s.

## Loop equations

Each period n holds p1 and then p2, and both integrators are delaying. x1[n] and x2[n] are the integrator outputs
at the start of period n, and vdac[n-1] is the DAC level that Cs1's input plate holds when p1 starts.

```
tau      = Ron(vin) cs1_f                      Ron interpolated linearly in the nine-entry table
vs       = vin + (vdac[n-1] - vin) exp(-t_p1_s / tau) + e_ktc[n]
y[n]     = 1 if x2[n] - vcm - vos_cmp_v + (hyst_cmp_v / 2) (2 y[n-1] - 1) > 0, else 0
vdac[n]  = vrefp if y[n] else vrefn
u1       = vs - vdac[n] + e_ota1[n]
x1[n+1]  = vcm + (1 - leak1) (x1[n] - vcm) + a1 u1 + k2_1 u1^2 + k3_1 u1^3
           + a1 vos1_v (1 + g_off1_s period_s / cs1_f) + inj1_v
x2[n+1]  = vcm + (1 - leak2) (x2[n] - vcm) + a2 (x1[n] - vcm) - b2 (vdac[n] - vcm) + inj2_v
```

With a1 a2 = b2 / 2 this is the classic second-order loop with NTF (1 - z^-1)^2 and a signal transfer of z^-2.
The comparator decides at the end of p1 on the x2 held since the last p2, and int2 takes x1 as it was sampled in
p1, before the p2 of the same period.

The offset term follows from the circuit. ota1's offset moves vg1, so every p2 transfers a1 vos1_v more, and the
off switches on vg1 leak g_off1_s vos1_v for a period into Ci1, which is the same step times g_off1_s period_s /
cs1_f. A constant settling error of S1 does not move the DC density, because the charge left on Cs1 is
transferred in the next period. Only its dependence on vin and its effect on the loop's dynamics remain.

## Parameters

Every entry must be present once, as `name = value` in SI units. Lines starting with `*` or `#` are comments.
A missing, repeated, unknown or non-numeric entry stops the model with a message that names the entry and its
line. A value out of its range also stops it, so a slipped unit prefix is caught (cs1_f at or below 0, t_p1_s
not inside the period, leak1 or leak2 outside 0 to 1, a negative resistance, conductance or noise). A negative
hysteresis is allowed: the comparator's memory may favour the other decision, and a hysteresis below the
threshold search's resolution (about 0.5 uV) reads with either sign.

| name | meaning | ideal |
|---|---|---|
| vcm, vrefp, vrefn | common mode and DAC levels (V) | 0.5, 0.9, 0.1 |
| period_s | clock period (s) | 15.625e-6 |
| t_p1_s | length of p1, while S1 conducts (s) | 7.4e-6 |
| temp_c | temperature for kT/C (C) | 27 |
| a1 | int1 charge-transfer gain on u1 (Cs1/Ci1, fitted) | 0.1 |
| k2_1, k3_1 | int1 incomplete settling, extra step k2_1 u1^2 + k3_1 u1^3 (V/V^2, V/V^3) | 0, 0 |
| leak1 | int1 leakage a cycle (finite gain, reset pair) | 0 |
| inj1_v | int1 DC step a cycle not explained by vos1_v (charge injection, V) | 0 |
| vos1_v | ota1 input offset (V) | 0 |
| g_off1_s | sum of the off conductances on vg1 (S) | 0 |
| cs1_f | Cs1 (F), for kT/C and S1's time constant | 1.0e-12 |
| a2, b2 | int2 gains on x1 (Cs2/Ci2) and on the DAC (Cd2/Ci2) | 0.5, 0.1 |
| leak2 | int2 leakage a cycle | 0 |
| inj2_v | int2 DC step a cycle (V) | 0 |
| vos_cmp_v | comparator input offset (V) | 0 |
| hyst_cmp_v | comparator hysteresis (V), the threshold moves by half of it to favour the last decision (negative: the other one) | 0 |
| vn_flicker_v | ota1 flicker noise, input-referred rms over 1 to 250 Hz (V) | 0 |
| vn_white_v | ota1 wideband noise sampled at the end of p2, input-referred rms a sample (V) | 0 |
| ron_s1_100mv to ron_s1_900mv | S1 on-resistance at vin = 0.1 to 0.9 V (Ohm), 0 for an ideal switch | 0 |

Outside 0.1 to 0.9 V the end entries of the Ron table hold.

## Noise

All noise is input-referred and drawn from one seed, with a separate stream for each source, so that turning one
source on leaves the others unchanged.

- kT/C is white with variance 2 k T / cs1_f a period (sampling in p1 and in p2). At 27 C and 1 pF this is
  91 uV rms a sample, and 8.0 uV rms in the band.
- The wideband noise of ota1 is white with vn_white_v rms a sample. In the band it gives vn_white_v^2 / 128.
- The flicker noise of ota1 has a 1/f density scaled so that its rms over the bins from 1 to 250 Hz is
  vn_flicker_v. Every bin holds its expected power with a random phase, so the in-band power does not scatter
  with the seed as it would with Gaussian bins, where the few lowest bins carry much of it. The record is at
  least 1 s long, so a short run (the 158 periods of the density) sees the slow part as an offset.

## Reset and count

The integrators are held at vcm in periods 1 to 15 and released in period 16, as in the whole circuit. The
comparator decides in every period, and y before period 1 is taken as 0. The density counts y of periods 31 to
158, the 128 bits that bs shows after valid rises on edge 32.

## SNDR

The sine is placed about vcm at a level in dBFS of the full scale (vrefp - vrefn) / 2, so -6 dBFS is 0.2005 V.
Its frequency is the odd FFT bin nearest 50 Hz (51 bins, 49.8 Hz at 65,536 periods), so the second to fifth
harmonics fall in the band. The 65,536 bits from period 16 on, mapped to +-1, take a periodic Hann window. On
this window a tone on a bin spreads over exactly one bin either side and no further, so the out-of-band
quantization noise does not leak into the band. The signal is its bin and the two beside it. The noise and
distortion are all other bins up to 250 Hz, without the DC bins 0 and 1.

## Command line

Run from the project's root. Every figure is printed as `name = number`. An error in the file, a diverged loop
or a record that the measure cannot use ends with a message and a non-zero exit.

| command | prints |
|---|---|
| `python3 -m model sndr --params FILE [--level-dbfs -6] [--seed 1] [--periods 65536]` | sndr_db and every parameter under its own name |
| `python3 -m model density --params FILE --vin VOLTS [--seed 1]` | ones_count and ones_density of the 128 counted bits |
| `python3 -m model sweep --params FILE --levels -60,-40,... [--seed 1] [--periods 65536]` | sndr_db_at_m60 and so on, one a level (m for minus, p for a decimal point) |

## Parameters from the blocks

The command bench `model` (scripts/model_bench.py, parameters by scripts/model_params.py) runs short block
simulations through signoff's header and netlist at the corner, so int1 is the extracted one wherever signoff has
its layout. Each deck prints a table or a line that the script reads; a deck that stops, prints an error or leaves
out a figure gives no parameter file and no SNDR.

| deck | circuit | parameters |
|---|---|---|
| model_s1 | replicas of S1 and of the off switches on vg1, sized as int1's devices (the script checks the sizes against the netlist simulated) | ron_s1_100mv to ron_s1_900mv, g_off1_s (p2e switch and the reset pair's inner device, 2 mV across) |
| (netlist) | Cs1's cap_cmim units found in the netlist, measured by a small AC current | cs1_f |
| model_flicker | ota1 as a follower loaded as in p2 (noise1's circuit) | vos1_v, vn_flicker_v (1 to 250 Hz less the white floor) |
| model_noise | int1 with its phases held at their p2 levels, the reset pair near 1 GOhm | vn_white_v, the .noise total at vg1 from 1 kHz to 10 MHz |
| model_cmp | the comparator as cmp_tr drives it, two threshold searches (after a 0, after a 1) | vos_cmp_v, hyst_cmp_v |
| model_int1 | int1 in a first-order loop with an ideal sampled comparator, a new input level each period, 120 periods | a1, k2_1, k3_1, leak1, inj1_v (least squares on the steps, with vs from S1's Ron(vin)) |
| model_int2 | int2 driven by stepped x1 levels in the same kind of loop, 80 periods | a2, b2, leak2, inj2_v |

vn_white_v is an estimate: a clocked circuit has no small-signal noise, so the deck freezes p2 and takes the noise
that vg1 carries within the loop's band as the sample that the end of p2 holds. The int1 and int2 steps come from
transients with the real DAC steps, so the kick on vg1 and x1 at the start of p2, the slewing and the recovery are
in a1, k2_1 and k3_1, not only the small-signal bandwidth. x1 and x2 are read late in p2, 80 ns before p2e falls.
Each fit starts at period 2, after the reset's charge injection has settled. The parameter file keeps the fits'
residuals and the measures' resolution as comments.

The command bench `agree` runs the same parameter decks, then one whole-circuit run built from benches/mod.sp at
vcm + 100 mV from enable, and the model's `density` at the same input with the same start (reset released on
period 16, the 128 bits after valid counted). It prints density_transistors, density_model and density_err.

## Figures

Model figures at commit 95a6ec1, seed 1 unless named, from tests/cases/model/ideal.params (the ideal values with
kT/C of 1 pF at 27 C) and noiseless.params (the same at 0 K, quantization alone).

| level (dBFS) | -60 | -40 | -20 | -12 | -6 | -3 | -1 | 0 |
|---|---|---|---|---|---|---|---|---|
| SNDR, ideal (dB) | 28.5 | 48.4 | 68.8 | 76.4 | 81.2 | 82.0 | 72.3 | 41.6 |
| SNDR, noiseless (dB) | 30.3 | 51.5 | 73.2 | 79.6 | 85.3 | 83.1 | 72.4 | 41.3 |

At -6 dBFS the ideal file gives 81.2 to 81.9 dB on seeds 1 to 5. kT/C of 1 pF alone would give 84.9 dB, and with
the quantization noise of 85.3 dB the two add up to 82.1 dB. The ideal density at vcm + 100 mV is 80 of 128
(0.625).

One parameter at a time on the ideal file (tests/test_model.py) moves the SNDR at -6 dBFS as the
small-signal estimates predict:

| change | estimate (dB) | model (dB) |
|---|---|---|
| vn_white_v = 1 mV | 64.0 | 64.2 |
| cs1_f = 10 fF | 64.9 | 64.9 |
| vn_flicker_v = 100 uV | 63.0 | 63.3 |
| k3_1 = 0.01, HD3 of k3_1 A^2 / (2 a1) | 53.9 | 54.1 |
| k2_1 = 0.01, HD2 of k2_1 A / (2 a1) | 40.0 | 40.0 |
| leak1 = 0.05, quantization noise times 1 + (5/3) (leak1 OSR / pi)^2 | 75.8 | 75.3 |

The flicker reads 0.3 dB high because the DC bins and the signal's three bins leave out some 8 % of it.

## Parameters and SNDR at the corners

From the model bench in CI of 02c76a6 (`signoff run signoff/ashmod.toml` on a clean clone, int1 extracted with
capacitance, the other blocks schematic). The fits' residuals were 15 / 14 / 17 uV rms for int1 and 2.5 / 0.4 / 8.2
uV for int2 (tt / ss_cold / ff_hot). g_off1_s reads 2.0 fS at tt and at ss_cold alike, a floor of the deck rather
than a leakage; the hysteresis is below the threshold search's resolution (about 0.5 uV) at every corner.

| parameter | unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| a1 | - | 0.09986 | 0.09989 | 0.09981 |
| k2_1 | 1/V | 6.677e-06 | 1.063e-05 | 3.035e-06 |
| k3_1 | 1/V2 | -0.0002134 | -0.0002069 | -0.0002205 |
| leak1 | - | 7.41e-05 | 6.225e-05 | 0.0001133 |
| inj1_v | uV | -12.67 | -7.971 | -63.61 |
| vos1_v | uV | 501.7 | 620.7 | 588.4 |
| g_off1_s | fS | 2.022 | 2 | 76.53 |
| cs1_f | pF | 0.9995 | 1.099 | 0.9004 |
| a2 | - | 0.4998 | 0.4998 | 0.4995 |
| b2 | - | 0.09996 | 0.09997 | 0.09993 |
| leak2 | - | 0.0001488 | 0.0001086 | 0.0003025 |
| inj2_v | uV | 180 | 209.7 | -190.2 |
| vos_cmp_v | uV | 60.01 | 19.37 | 94.86 |
| hyst_cmp_v | uV | 0.07274 | -0.2294 | -0.02591 |
| vn_flicker_v | uV | 8.56 | 7.718 | 9.333 |
| vn_white_v | uV | 148 | 151.6 | 173.1 |
| ron_s1, 0.1 to 0.9 V | kOhm | 0.92, 1.05, 1.24, 1.53, 1.96, 2.47, 3.05, 3.41, 2.99 | 0.85, 1.05, 1.41, 2.16, 4.13, 7.84, 6.04, 3.72, 2.67 | 1.10, 1.21, 1.35, 1.51, 1.66, 1.80, 1.96, 2.15, 2.34 |

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sndr_db at -6 dBFS (model) | 76.7 | 77.2 | 75.6 |
| ones density at vcm + 100 mV, transistors (agree) | 0.625 | 0.625 | 0.625 |
| ones density at vcm + 100 mV, model (agree) | 0.625 | 0.625 | 0.625 |

At tt the model with one parameter at its ideal value at a time (the same tt parameters, run by hand) gives 79.3 dB
without vn_white_v, 77.3 dB without the flicker and 77.3 dB without k3_1. Every other parameter moves it by 0.5 dB or
less, up or down, which is the scatter that a changed bit sequence gives on its own.
SNDR against input level at each corner is in the model sweep record (make model-sweep).

## What the model leaves out

- The output swing of both OTAs. The ideal loop at -6 dBFS swings x1 by -108 to +109 mV and x2 by -81 to +84 mV
  about vcm, inside the vcm +- 150 mV that the design notes give ota1. At -1 dBFS x2 reaches +181 mV, so the
  figures near full scale hold only for an OTA that swings that far.
- Slewing and finite bandwidth, beyond what the fitted a1, k2_1 and k3_1 capture.
- The noise of int2, ota2 and the comparator, and the kT/C of Cs2 and Cd2. They are shaped by int1's gain.
- The noise and settling of vrefp, vrefn and vcm, clock jitter and the supply.
- Charge injection and leakage that depend on the signal. inj1_v, inj2_v and g_off1_s are constant.
  The int1 sine record (int1 records, ss_cold) shows a part of int1's step that follows the step S1 puts on Cs1's
  left plate in p1 (vin less the previous DAC level), -30.1 uV/V; without it the residual falls from 16.75 to
  12.34 uV rms. It is linear, so it adds no distortion, and its mechanism is not known yet.
- Comparator metastability. The comparator decides every period.
- Mismatch. A sample's parameters must come from that sample's block simulations.
