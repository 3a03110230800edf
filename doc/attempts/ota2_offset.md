# Attempts: ota2's offset (review R14, sigma(vos) at most 1.5 mV)

Best figure kept in the design: sigma(vos) 3.48 mV on 30 tt samples (ota2_ac, the 0.3 x 4 um NMOS mirror), and
int2's reset error on pd's 8 samples 0.89, 2.83, 1.21, 0.79, 5.50, 0.54, 1.21 and 3.14 mV (`make pd-samples` on the circuit of 25f4f10), one of them above
the 5 mV of int_settle, which is judged at the corners only. The kit's mismatch library gives A_VT 3.9 mV um (NMOS) and 2.2 mV um (PMOS) and a 4 nm width
spread; a 150-seed scratch split put 2.7 mV of the sigma in the mirror and 0.9 mV in the pair.

## 1. A stacked 10 um2 mirror, a 40 um2 pair and Cc 0.9 pF (commit abbe155)

What: the mirror as two 0.5 x 10 um NMOS in series a side (gm3/gm1 0.35), the pair 20 x 2 um, XM6 six fingers of
each mirror device so the density matches, and Cc 0.9 pF because the 60 um2 of XM6 on n1 took the stab2 sampling
margin at ff_hot to 53.8 deg at Cc 0.6 pF (0.75 pF gave 60.3 deg; Rz 120 and 300 kOhm were worse).
Figures (schematic): sigma(vos) 1.08 mV on the 30 tt samples (-1.75 to +2.30 mV); `make pd-samples`
vint_err_mv 0.91, 0.77, 0.63, 0.68, 1.21, 0.94, 0.49, 0.82 mV; stab2 76.8 / 75.2, 86.7 / 86.3, 69.8 / 65.4 deg
(tt, ss_cold, ff_hot, integrating / sampling); ota2_ac GBW 0.64 / 0.84 / 0.53 MHz, gain 83.5 / 85.3 / 79.3 dB.
Why it was withdrawn: the whole circuit stopped more often. In the soak with the sequencer on its own supply,
five of nine mod runs stopped in a StrongARM decision; with the sequencer back on vdd, mod at ss_cold with en
moved 3 ns stopped at 1319.7 us, 12.5 ns after a falling clock edge, again in a decision (soak of 580437e,
doc/soak.md), and of the nine samples-job runs beside that soak (tt, seed 2, en moved) sample 6 stopped at
2460.33 us, 12.6 ns after a falling clock edge; the other eight ran whole at 0.625. The design before it had run 26 whole mod runs (CI of 8c96b7d and the soak of cce65dc) with no
stop. At a decision the comparator kicks x2, and this ota2's output is softer (1/gm6 126 kOhm against 85 kOhm at
tt, GBW 0.64 against 1.07 MHz): a probe copy of one stop shows x2 moved 7 mV during the regeneration. The link
between that and the Newton failure was not shown.
