.subckt clkgen vdd vss clk en y p1 p1b p1e p1eb p2 p2b p2e p2eb pc dpb dn
* --- clock complement
XMck1 clkb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ local clk inverter, minimum length
XMck2 clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ local clk inverter
* --- gate latch a: abar = NOT(en*(clkb + a)) (OAI21), a = NOT abar; transparent while clk low, cleared by en low
XMa1 abar en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ OAI21 pull-up, en
XMa2 abar clkb pa1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ OAI21 pull-up, clkb in series with a
XMa3 pa1 a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ OAI21 pull-up, a
XMa4 abar en na1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ OAI21 pull-down, en in series
XMa5 na1 clkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ OAI21 pull-down, clkb
XMa6 na1 a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ OAI21 pull-down, a (holds)
XMa7 a abar vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ latch inverter
XMa8 a abar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ latch inverter
* --- second latch b: bbar = NOT(clk*a + en*b*(clkb + a)), b = NOT bbar; consensus term a*b keeps it hazard-free
XMb1 nb1 clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ pull-down clk*a
XMb2 bbar a nb1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ pull-down clk*a
XMb3 nb2 en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ pull-down en*b*(clkb + a)
XMb4 nb3 b nb2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ pull-down, b
XMb5 bbar clkb nb3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ pull-down, clkb
XMb6 bbar a nb3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ pull-down, a (consensus)
XMb7 pb1 clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ pull-up (clk | a) in series with (en | b | clkb*a)
XMb8 pb1 a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ pull-up, a
XMb9 bbar en pb1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ pull-up, en
XMb10 bbar b pb1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ pull-up, b
XMb11 pb2 clkb pb1 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ pull-up, clkb in series with a
XMb12 bbar a pb2 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ pull-up, a
XMb13 b bbar vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ latch inverter
XMb14 b bbar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ latch inverter
* --- phase requests: g1b = NAND(clk, a), g2b = NAND(clkb, b)
XMg1 g1b clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ NAND2
XMg2 g1b a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ NAND2
XMg3 g1b clk ng1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ NAND2 series pull-down
XMg4 ng1 a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ NAND2 series pull-down
XMg5 g2b clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ NAND2
XMg6 g2b b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ NAND2
XMg7 g2b clkb ng2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ NAND2 series pull-down
XMg8 ng2 b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ NAND2 series pull-down
* --- cross-coupled NOR pair: n1 = NOR(g1b, fb2) is p1e, n2 = NOR(g2b, fb1) is p2e
XMn1 pn1 g1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ NOR2 series pull-up, 2x width for the series pair
XMn2 n1 fb2 pn1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ NOR2 series pull-up
XMn3 n1 g1b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ NOR2 pull-down
XMn4 n1 fb2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ NOR2 pull-down
XMn5 pn2 g2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ NOR2 series pull-up
XMn6 n2 fb1 pn2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ NOR2 series pull-up
XMn7 n2 g2b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ NOR2 pull-down
XMn8 n2 fb1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ NOR2 pull-down
* --- early phases out: p1eb = NOT n1, p1e = NOT p1eb (both sized for a few tens of fF of switch gates)
XMo1 p1eb n1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ driver, 40 fF load in a few ns
XMo2 p1eb n1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ driver
XMo3 p1e p1eb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ driver
XMo4 p1e p1eb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ driver
XMo5 p2eb n2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ driver
XMo6 p2eb n2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ driver
XMo7 p2e p2eb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ driver
XMo8 p2e p2eb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ driver
* --- delay chains of slow stages, nine in all (one for each lead, six for the gap after p1, one for the gap
*     after p2): the whole circuit's transient takes time points while a chain ramps, so each gap or lead has the
*     fewest stages that meet it. A stage is a short switch pair (gates on the stage input) between two long
*     limiters whose gates are en and enb: about 2.6 uA into 12 fF (10 fF of MIM and the next stage's switches),
*     0.2 V/ns and 2-4 ns a stage, the same at every corner within the tables' spread. The long devices' 9.5 um2 of
*     gate never sits at full bias in power-down (thin oxide tunnels about 0.47 nA/um2 NMOS at tt, ten times that
*     at ff_hot), and keepers hold every node at its idle level while en is low (stage outputs alternately high and
*     low, as with p1 and p2 low), so en rising starts the chains already settled: no node ramps at power-up.
XMh1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ local complement of en: drives 4.2 um2 of limiter gate (~35 fF) in well under 1 ns
XMh2 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ local complement of en
* --- early-phase lead: d1 = p1e delayed by one slow stage and an inverter; p1 = p1e OR d1 rises with p1e and
*     falls one stage delay after it (1.8 / 2.4 / 3.9 ns at ff_hot / tt / ss_cold): bottom-plate sampling needs
*     only the early switch off first.
XMl1pl1 l1_p1 enb vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 $ limiter, on while en: 2.6 uA (table P L2 8.8 uA/um at |Vgs| vdd); gate off in power-down
XMl1ps1 l1_1 p1e l1_p1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ switch: the stage input sees 0.06 um2 of gate, so a held-high input tunnels pA, not nA
XMl1ns1 l1_1 p1e l1_n1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ switch
XMl1nl1 l1_n1 en vss vss sg13_lv_nmos w=0.15u l=5u ng=1 $ limiter matched to the PMOS (table N L5 18 uA/um at |Vgs| vdd)
XMl1k1 l1_1 en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ keeper: holds the idle level (input low, output high) while en is low
XCl1_1 l1_1 vss cap_cmim w=2.6u l=2.6u m=1 $ 10 fF: with the inverter's gates and the junctions about 13 fF, 0.2 V/ns at 2.6 uA; keeps the lead above 1.5 ns at ff_hot
XMl1b3 d1 l1_1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ output inverter: holds d1 at the rail against the NOR's Miller kick
XMl1b4 d1 l1_1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ output inverter
XMq1 pq1 p1e vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ q1 = NOR(p1e, d1) = NOT p1, from p1e: p1 rises after p1e
XMq2 q1 d1 pq1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ series pull-up
XMq3 q1 p1e vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ NOR2 pull-down
XMq4 q1 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ NOR2 pull-down
XMl2pl1 l2_p1 enb vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 $ as l1 stage 1
XMl2ps1 l2_1 p2e l2_p1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as l1 stage 1
XMl2ns1 l2_1 p2e l2_n1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ as l1 stage 1
XMl2nl1 l2_n1 en vss vss sg13_lv_nmos w=0.15u l=5u ng=1 $ as l1 stage 1
XMl2k1 l2_1 en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ as l1 stage 1
XCl2_1 l2_1 vss cap_cmim w=2.6u l=2.6u m=1 $ as stage 1
XMl2b3 d2 l2_1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ output inverter: holds d2 at the rail against the NOR's Miller kick
XMl2b4 d2 l2_1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ output inverter
XMq5 pq2 p2e vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ q2 = NOR(p2e, d2) = NOT p2
XMq6 q2 d2 pq2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ series pull-up
XMq7 q2 p2e vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ NOR2 pull-down
XMq8 q2 d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ NOR2 pull-down
* --- phases out: p1 = NOT q1, p1b = NOT p1 (sized for a few tens of fF)
XMo9 p1 q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ driver
XMo10 p1 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ driver
XMo11 p1b p1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ driver
XMo12 p1b p1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ driver
XMo13 p2 q2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ driver
XMo14 p2 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ driver
XMo15 p2b p2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ driver
XMo16 p2b p2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ driver
* --- non-overlap gap after p1: fb1 = p1 delayed by six slow stages and two inverters, so p2e rises six stage
*     delays after p1 falls (24.7 ns at ss_cold). pc rises one stage after p1 falls and the other five stages
*     leave the comparator its window. The stage current grows with the supply much faster than the comparator
*     speeds up: with four stages, ss devices at 1.32 V and -40 C left 7.0 ns for a 6.8 ns decision at 1 mV.
*     fb1's delayed rise is harmless (g2b holds n2 low while clk is high).
XMg1pl1 g1_p1 enb vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 $ limiter, on while en: 2.6 uA (table P L2 8.8 uA/um at |Vgs| vdd); gate off in power-down
XMg1ps1 g1_1 p1 g1_p1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ switch: the stage input sees 0.06 um2 of gate, so a held-high input tunnels pA, not nA
XMg1ns1 g1_1 p1 g1_n1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ switch
XMg1nl1 g1_n1 en vss vss sg13_lv_nmos w=0.15u l=5u ng=1 $ limiter matched to the PMOS (table N L5 18 uA/um at |Vgs| vdd)
XMg1k1 g1_1 en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ keeper: holds the idle level (input low, output high) while en is low
XCg1_1 g1_1 vss cap_cmim w=2.6u l=2.6u m=1 $ 10 fF: with the next stage's switches and the junctions about 12 fF, 0.2 V/ns at 2.6 uA, 2-4 ns a stage
XMg1pl2 g1_p2 enb vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 $ as g1 stage 1
XMg1ps2 g1_2 g1_1 g1_p2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as g1 stage 1
XMg1ns2 g1_2 g1_1 g1_n2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ as g1 stage 1
XMg1nl2 g1_n2 en vss vss sg13_lv_nmos w=0.15u l=5u ng=1 $ as g1 stage 1
XMg1k2 g1_2 enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ as g1 stage 1
XCg1_2 g1_2 vss cap_cmim w=2.6u l=2.6u m=1 $ as stage 1
XMg1pl3 g1_p3 enb vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 $ as g1 stage 1
XMg1ps3 g1_3 g1_2 g1_p3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as g1 stage 1
XMg1ns3 g1_3 g1_2 g1_n3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ as g1 stage 1
XMg1nl3 g1_n3 en vss vss sg13_lv_nmos w=0.15u l=5u ng=1 $ as g1 stage 1
XMg1k3 g1_3 en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ as g1 stage 1
XCg1_3 g1_3 vss cap_cmim w=2.6u l=2.6u m=1 $ as stage 1
XMg1pl4 g1_p4 enb vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 $ as g1 stage 1
XMg1ps4 g1_4 g1_3 g1_p4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as g1 stage 1
XMg1ns4 g1_4 g1_3 g1_n4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ as g1 stage 1
XMg1nl4 g1_n4 en vss vss sg13_lv_nmos w=0.15u l=5u ng=1 $ as g1 stage 1
XMg1k4 g1_4 enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ as g1 stage 1
XCg1_4 g1_4 vss cap_cmim w=2.6u l=2.6u m=1 $ as stage 1
XMg1pl5 g1_p5 enb vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 $ as g1 stage 1
XMg1ps5 g1_5 g1_4 g1_p5 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as g1 stage 1
XMg1ns5 g1_5 g1_4 g1_n5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ as g1 stage 1
XMg1nl5 g1_n5 en vss vss sg13_lv_nmos w=0.15u l=5u ng=1 $ as g1 stage 1
XMg1k5 g1_5 en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ as g1 stage 1
XCg1_5 g1_5 vss cap_cmim w=2.6u l=2.6u m=1 $ as stage 1
XMg1pl6 g1_p6 enb vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 $ as g1 stage 1
XMg1ps6 g1_6 g1_5 g1_p6 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as g1 stage 1
XMg1ns6 g1_6 g1_5 g1_n6 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ as g1 stage 1
XMg1nl6 g1_n6 en vss vss sg13_lv_nmos w=0.15u l=5u ng=1 $ as g1 stage 1
XMg1k6 g1_6 enb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ as g1 stage 1
XCg1_6 g1_6 vss cap_cmim w=2.6u l=2.6u m=1 $ as stage 1
XMg1b1 g1_b g1_6 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum inverter: no slow node drives the NOR itself, little load on g1_6
XMg1b2 g1_b g1_6 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum inverter
XMg1b3 fb1 g1_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ holds fb1 at the rail against the NOR's Miller kick
XMg1b4 fb1 g1_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ as the l1 output inverter
* --- non-overlap gap after p2 (no comparator in it): fb2 = p2 delayed by one slow stage and an inverter, so p1e
*     rises one stage delay after p2 falls (2.0 / 2.7 / 4.3 ns at ff_hot / tt / ss_cold).
XMg2pl1 g2_p1 enb vdd vdd sg13_lv_pmos w=0.3u l=2u ng=1 $ as g1 stage 1
XMg2ps1 g2_1 p2 g2_p1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ as g1 stage 1
XMg2ns1 g2_1 p2 g2_n1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ as g1 stage 1
XMg2nl1 g2_n1 en vss vss sg13_lv_nmos w=0.15u l=5u ng=1 $ as g1 stage 1
XMg2k1 g2_1 en vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 $ as g1 stage 1
XCg2_1 g2_1 vss cap_cmim w=2.6u l=2.6u m=1 $ as stage 1
XMg2b3 fb2 g2_1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ output inverter on the stage, as l1's: holds fb2 at the rail against the NOR's Miller kick
XMg2b4 fb2 g2_1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ output inverter
* --- comparator clock: p1d = NOT g1_1 (p1 delayed by one slow stage), pcb = NOT(NOR3(clk, p1d, bbar)), pc = NOT pcb
XMc11 p1d g1_1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum inverter on the slow node g1_1 (1 fF more on it)
XMc12 p1d g1_1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum inverter
XMc1 pc1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ NOR3 series pull-up
XMc2 pc2 p1d pc1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ NOR3 series pull-up
XMc3 pcn bbar pc2 vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ NOR3 series pull-up
XMc4 pcn clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ NOR3 pull-down
XMc5 pcn p1d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ NOR3 pull-down
XMc6 pcn bbar vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ NOR3 pull-down
XMc7 pcb pcn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ buffer
XMc8 pcb pcn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ buffer
XMc9 pc pcb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ driver of the comparator clock
XMc10 pc pcb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ driver
* --- DAC selects: dpb = NAND(y, p2); dn = NOR(y, p2b) = (NOT y) AND p2
XMd1 dpb y vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ NAND2 pull-up
XMd2 dpb p2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ NAND2 pull-up
XMd3 dpb y nd1 vss sg13_lv_nmos w=1u l=0.13u ng=1 $ NAND2 series pull-down, 2x width
XMd4 nd1 p2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ NAND2 series pull-down
XMd5 pd1 y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ NOR2 series pull-up, 2x width
XMd6 dn p2b pd1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ NOR2 series pull-up
XMd7 dn y vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ NOR2 pull-down
XMd8 dn p2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ NOR2 pull-down
* --- wire loads on the lines that cross the macro
XCw1 p1 vss cparasitic c=10f $ phase line
XCw2 p1b vss cparasitic c=10f $ phase line
XCw3 p1e vss cparasitic c=10f $ phase line
XCw4 p1eb vss cparasitic c=10f $ phase line
XCw5 p2 vss cparasitic c=10f $ phase line
XCw6 p2b vss cparasitic c=10f $ phase line
XCw7 p2e vss cparasitic c=10f $ phase line
XCw8 p2eb vss cparasitic c=10f $ phase line
XCw9 pc vss cparasitic c=10f $ comparator clock line
XCw10 dpb vss cparasitic c=10f $ DAC select line
XCw11 dn vss cparasitic c=10f $ DAC select line
.ends clkgen
