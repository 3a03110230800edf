# SNDR against input level (model)

Written by scripts/model_sweep.py (`make model-sweep`) on commit 8aeeb0c, 2026-12-27. Each corner's parameters come
from the model bench at that corner (block simulations with int1 extracted), the SNDR from
`python3 -m model sweep` over 65,536 periods, seed 1. A corner whose parameters failed shows its reason.

| level (dBFS) | tt | ss_cold | ff_hot |
|---|---|---|---|
| -80 | 3.3 dB | 3.7 dB | 2.7 dB |
| -60 | 23.5 dB | 23.9 dB | 22.6 dB |
| -40 | 43.6 dB | 43.8 dB | 42.2 dB |
| -30 | 53.5 dB | 53.8 dB | 52.3 dB |
| -20 | 63.3 dB | 63.5 dB | 62.2 dB |
| -12 | 71.2 dB | 71.8 dB | 70.7 dB |
| -6 | 76.7 dB | 77.2 dB | 75.6 dB |
| -3 | 76.1 dB | 76.5 dB | 75.6 dB |
| -2 | 73.8 dB | 74.0 dB | 73.7 dB |
| -1 | 69.3 dB | 69.1 dB | 69.1 dB |
