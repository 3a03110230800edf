.subckt cmp vdd vss inp inm ck q qb
* --- StrongARM ---
XM0 tail ck vss vss sg13_lv_nmos w=0.3u l=1u            $ tail: weak on purpose, the tail node (precharged near 0.5 V) falls over ns: slow kick on the inputs
XM1 di1 inp tail vss sg13_lv_nmos w=1u l=0.3u           $ input pair, L 0.3: lower Vth than L 0.13 (0.40 vs 0.50 V ss_cold); 1 um for small kickback
XM2 di2 inm tail vss sg13_lv_nmos w=1u l=0.3u           $ input pair, equal to XM1
XM3 outn outp di1 vss sg13_lv_nmos w=1u l=0.13u         $ cross-coupled NMOS, short: fast regeneration
XM4 outp outn di2 vss sg13_lv_nmos w=1u l=0.13u         $ cross-coupled NMOS
XM5 outn outp vdd vdd sg13_lv_pmos w=1u l=0.13u         $ cross-coupled PMOS, short
XM6 outp outn vdd vdd sg13_lv_pmos w=1u l=0.13u         $ cross-coupled PMOS
XP1 outn ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u         $ precharge of the outputs
XP2 outp ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u         $ precharge
XP3 di1 ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u          $ precharge of the pair drains: no memory of the last decision
XP4 di2 ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u          $ precharge
* --- output inverters: equal, state-independent loads on outn/outp (a NAND latch input loads its node more
* when the other input holds its series device on, which tipped 1 mV decisions toward the last one). Skewed low
* (NMOS 4x the PMOS): s or r rises only once its latch node is well below mid-rail, by when the other node is on
* its way back up, so s and r never rise together near balance and the SR latch flips once, after the decision ---
XI1n s outn vss vss sg13_lv_nmos w=0.6u l=0.13u         $ s = NOT outn: high when inp > inm; strong NMOS, threshold ~0.35 V
XI1p s outn vdd vdd sg13_lv_pmos w=0.15u l=0.13u        $ minimum PMOS: small load on the latch node, low threshold
XI2n r outp vss vss sg13_lv_nmos w=0.6u l=0.13u         $ r = NOT outp: high when inp < inm; equal to XI1n
XI2p r outp vdd vdd sg13_lv_pmos w=0.15u l=0.13u        $ equal to XI1p
* --- NOR SR latch: s sets q, r resets it, both low (precharge) hold ---
XN1a q r vss vss sg13_lv_nmos w=0.5u l=0.13u            $ q = NOR(r, qb), parallel NMOS
XN1b q qb vss vss sg13_lv_nmos w=0.5u l=0.13u           $ parallel NMOS
XN1c n1 r vdd vdd sg13_lv_pmos w=1u l=0.13u             $ series PMOS (2x width for the stack)
XN1d q qb n1 vdd sg13_lv_pmos w=1u l=0.13u              $ series PMOS
XN2a qb s vss vss sg13_lv_nmos w=0.5u l=0.13u           $ qb = NOR(s, q), mirror of the q side
XN2b qb q vss vss sg13_lv_nmos w=0.5u l=0.13u           $ parallel NMOS
XN2c n2 s vdd vdd sg13_lv_pmos w=1u l=0.13u             $ series PMOS
XN2d qb q n2 vdd sg13_lv_pmos w=1u l=0.13u              $ series PMOS
* --- wire loads ---
XCw1 outn vss cparasitic c=5f                           $ latch node: its wire to the inverter and the cross pair, drawn or not
XCw2 outp vss cparasitic c=5f                           $ latch node
XCw5 di1 vss cparasitic c=3f                            $ pair drain: the wire between the pair and the cross-coupled NMOS
XCw6 di2 vss cparasitic c=3f                            $ pair drain
XCw7 s vss cparasitic c=3f                              $ SR latch input
XCw8 r vss cparasitic c=3f                              $ SR latch input
XCw3 q vss cparasitic c=5f                              $ q line to the sequencer and clock generator
XCw4 qb vss cparasitic c=2f                             $ qb
.ends cmp
