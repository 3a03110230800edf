# Attempts: SNDR at tt (stretch row sndr_tt, 78 dB)

Best figure: 76.7 dB at -6 dBFS (model bench at tt, CI of 6766024, int1 extracted), against 78 dB. No circuit
attempt has been made yet. This note holds the analysis that any attempt starts from.

## Where the noise comes from

The model with one parameter at its ideal value at a time (Loop model, parameters and SNDR at the corners) puts
ota1's wideband noise sampled each p2 first: 2.6 dB at tt, against 0.6 dB each for its flicker noise and int1's
third-order term, and 0.5 dB or less for every other parameter. We scaled vn_white_v alone in the tt parameters
of that CI (148 uV) and ran the model at three seeds (`python3 -m model sndr --params FILE --seed N`, 65,536
periods):

| vn_white_v | seed 1 | seed 2 | seed 3 |
|---|---|---|---|
| 148 uV (as measured) | 76.6 | 76.9 | 76.4 |
| 104 uV (x 0.7) | 78.0 | 78.0 | 77.3 |
| 74 uV (x 0.5) | 78.3 | 78.5 | 77.7 |
| 52 uV (x 0.35) | 78.2 | 79.0 | 78.1 |
| 0 | 79.3 | 78.7 | 78.6 |

The row needs the sampled wideband noise at about half its value, and even then the seed moves the figure by
+-0.4 dB about 78 dB. With no wideband noise at all the loop reaches 78.6 to 79.3 dB, so the flicker noise, the
third-order term and kT/C leave little room.

## What an attempt must change

The sampled noise goes as kT/Cc times the excess factor of the two-stage OTA (R2), so halving its power needs about
twice the compensation capacitance with the same gm/Cc, which doubles ota1's first-stage current (about 1 uA more
at tt, inside the 10 uA row) and adds about 2 pF of cap_cmim to int1's layout. It also changes pm_int1, int1's
extraction and every whole-circuit run, so it needs a soak and a CI of its own.
