# Attempts: power-down current at ff_hot (stretch row i_powerdown_hot, 300 nA)

Best figure kept in the design: 721.3 nA at ff_hot (pd, CI of 6766024, the sequencer as the stock flow's final
netlist); 665.6 nA on the synthesised netlist (CI of 8c96b7d, schematic). The breakdown by block
(Design notes, power-down by block) puts 475 nA in the sequencer's kit cells, 146 nA in clkgen and 44 nA in the
rest, so the row needs the sequencer's share cut.

## 1. Longer PMOS in clkgen

What: 13 minimum-length PMOS of clkgen that are off above low nodes in power-down at L 0.3 (8.1 nA/um at ff_hot
at L 0.13 against 1.1 nA/um at L 0.3). Figure: clkgen 145.8 -> 63.9 nA, pd at ff_hot 583.6 nA, clkgen_tr's gaps,
leads and slowest edge unchanged within 0.3 ns and 0.001 V/ns (scratch runs on the circuit of c678f9d). Why it
was not kept: it alone cannot reach 300 nA, and mod at tt with it stopped at 272.8 us, at the comparator's first
decision after the reset release, where the same deck with the old clkgen ran on.

## 2. The sequencer on its own supply, isolation opened by en or by en_c (scratch runs)

What: a PMOS header gated by NOT en, 1 pF on vddc, the flops' reset released by en_c = en AND vddc, always-on
gates at the outputs. Opened by en, rst fell to 0 V for 2.1 ns at ss_cold while vddc rose (the review of the
change, G1). Opened by en_c, pd at ss_cold still read rst's first fall 7.6 ns after en (the unpowered outputs
float at 0.2 V and rise with vddc before the flops drive them). Figure: pd at ff_hot 178 nA with the clkgen of
attempt 1. Why it failed: rst glitched at enable.

## 3. The sequencer on its own supply, isolation opened by its synchronised enable (commit fcb8402)

What: as attempt 2, with the outputs passed once the sequencer's ready (sync2, clock edge 2) is high, ready_c
clamped to vss until en_c is up, and rst made from rsh_c (Design notes, power-down by block). Figures: pd whole at
tt, ss_cold and ff_hot, rst on edge 16 at each, power-down 4.31 / 2.71 / 259.9 nA (tt / ss_cold / ff_hot); probe
copies show rst, rsh and valid clean from en to edge 16. Why it failed: in the soak of that commit (mod at tt with
en moved 3 ns, nominal and 8 samples with seed 2, together with the resized ota2 of abbe155) five of nine runs
stopped with 'timestep too small' during a StrongARM decision, 9.5 to 15.6 ns after a falling clock edge
(225.95, 335.32, 429.08, 522.82 and 538.45 us). Copies of four of those runs cut just past their stops ran
through with either change alone (the ungated top with the new ota2, or the gated top with the old ota2).
The resized ota2 alone later stopped two of eleven whole mod runs in decisions as well (Attempts, ota2's
offset), so the decision stops are not the header's alone. The header with the first ota2 was not run whole in
mod; it is the next attempt, and it needs a soak of its own.

## 4. No port buffers in the sequencer's flow (commit f44b8cd)

When pd took the stock flow's final netlist (commit 86179ab), the power-down current at ff_hot rose from 656.8 to
798.3 nA (CI of ab029fc): the flow had added seven buf_1 port buffers, a placement buffer and a clock tree of
three buf_2 and a load inverter. What: DONT_BUFFER_PORTS = 1, since at 64 kHz the flops can drive the analog
blocks directly. Figures (the pd part of the soak of f44b8cd, six runs at once): 721.3 nA at ff_hot, 9.86 nA at tt
(10.54 before), 3.05 nA at ss_cold, the other pd figures unchanged (i_active 3.92 uA at tt); slacks 0.297 / 0.125
ns; no stop. Kept, and still 421 nA above the stretch row: the kit cells' leakage at 105 C is the bulk of it.
