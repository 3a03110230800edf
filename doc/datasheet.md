# Ashmod datasheet

Ashmod is a second-order, single-bit, switched-capacitor delta-sigma modulator for a loop-powered sensor
transmitter. It is a hard macro in IHP SG13G2 on sg13_lv devices. The macro samples a single-ended input around
the common mode at 64 kHz and delivers one bit a period (bs) with a `valid` flag that rises on the first good bit
after enable. With a decimation filter of OSR 128 (250 Hz band, not part of the macro) the loop gives at least
70 dB SNDR at -6 dBFS at every corner. It draws about 4 uA while converting and powers down to under 30 nA at
typical between readings.

Every figure below is a simulation with the kit's models. A figure's view is one of:
- model: the Python loop model (model/) on parameters that block simulations measure at the same corner;
- schematic: transistors, the netlists in ip/ with estimated wire loads, int1 as its extracted layout;
- extracted: a figure of int1 alone on its extracted layout (capacitance only).

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vdd | supply | 1.08 to 1.32 V | the only supply |
| vss | ground | 0 V | |
| vin | analog in | 0.3 to 0.7 V (-6 dBFS is 0.2 V peak; full scale vcm +- 0.4 V) | signal input, sampled on Cs1 (1 pF) while clk is high |
| vcm | analog in | 0.50 V | common mode and the virtual grounds' reference |
| vrefp | analog in | 0.90 V | upper DAC level |
| vrefn | analog in | 0.10 V | lower DAC level |
| ibias | current in | 1.0 uA into the pin | bias reference, gated by the host with en; tied to vss inside while en is low |
| clk | digital in | vss to vdd | 64 kHz sampling clock: high half samples, low half integrates |
| en | digital in | vss to vdd | enable, active high, asynchronous |
| bs | digital out | vss to vdd | the bitstream, 1 when the loop's DAC selected vrefp; changes on clk rising |
| valid | digital out | vss to vdd | 1 while bs carries good data |

vcm, vrefp and vrefn are sampled by switched capacitors and must come from low-impedance sources (the benches use
1 kOhm with 1 pF at each pin). The ones density of bs is (1 + (vin - vcm)/0.4)/2 on a DC input, so 0.625 at
vcm + 100 mV.

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.08 | 1.20 | 1.32 | V |
| temperature | -40 | 27 | 105 | C |
| clock frequency | | 64 | | kHz |
| clock duty cycle | | 50 | | % |
| ibias reference | | 1.0 | | uA |

## Operating sequence

Power-up. en must be low while vdd ramps. The references and the common mode may ramp with vdd, and the ibias
reference is off while en is low.

Enable. en high enables the bias at once and opens the clock generator, so the integrators' phases run within one
clock period of en. Both integrators are held in reset while the bias settles. The reset is released on the 16th
rising clk edge after en rises (250 us at 64 kHz), and valid rises on the 32nd (500 us). From then on bs is the
comparator's decision of each period, registered on the clk rising edge, and the first bit with valid high is a
good one. The host gates the ibias reference with en.

Disable. en low acts at once, with or without a clock: the bias is cut, both integrators go into reset, valid
falls and the phases stop. The clock may then be held at either level.

Clock rule. en must fall before clk stops. valid means good data only while clk runs: with the clock stopped and en
high the sequencer holds valid, the integrators leak, and the first bits after the clock resumes are wrong. en
must stay low for at least one clock period before it rises again.

| event | clk rising edges after en rises | time at 64 kHz |
|---|---|---|
| bias enabled, phases start | 0 (at once) | within 15.6 us |
| reset released (rst falls) | 16 | 250 us |
| valid rises, first good bs | 32 | 500 us |

## Performance

Figures from CI of commit 6766024 (`signoff run signoff/ashmod.toml` on a clean clone, SIGNOFF PASS). Worst is
over the corners the row names (tt 1.2 V 27 C; ss_cold 1.08 V -40 C with wcs passives; ff_hot 1.32 V 105 C with
bcs) and, for the mismatch row, over 8 fixed-seed samples at tt.

| row | limit | figure | corner | view | run |
|---|---|---|---|---|---|
| ones density at vcm + 100 mV, 128 bits after valid | 0.605 to 0.645 | 0.625 at each corner | tt, ss_cold, ff_hot | schematic | CI of 6766024 |
| the same with mismatch, 8 samples | 0.605 to 0.645 | 0.625 to 0.633 | tt | schematic | CI of 6766024 |
| active supply current | at most 10 uA | 3.92 uA | tt | schematic | CI of 6766024 |
| power-down current, clock held | at most 30 nA | 9.86 nA | tt | schematic | CI of 6766024 |
| power-down current at 105 C (stretch) | at most 300 nA | 721.3 nA, missed | ff_hot | schematic | CI of 6766024 |
| bias currents 30 us after enable, from final | at most 2 % | 0.00008 % | ss_cold | schematic | CI of 6766024 |
| integrator outputs 30 us after enable, from vcm | at most 5 mV | 0.44 mV | ss_cold | schematic | CI of 6766024 |
| first-integrator phase margin, integrating | at least 55 deg | 62.6 deg | ff_hot | extracted | CI of 6766024 |
| first-integrator phase margin, sampling | at least 45 deg | 68.4 deg | ff_hot | extracted | CI of 6766024 |
| second-integrator phase margin, integrating | at least 45 deg | 90.3 deg | ff_hot | schematic | CI of 6766024 |
| second-integrator phase margin, sampling | at least 45 deg | 95.3 deg | ff_hot | schematic | CI of 6766024 |
| first-OTA input noise, 1 to 250 Hz | at most 25 uV rms | 8.64 uV | tt | schematic (.noise estimate) | CI of 6766024 |
| SNDR at -6 dBFS in 250 Hz | at least 70 dB | 75.6 dB (76.7 / 77.2 / 75.6) | ff_hot | model | CI of 6766024 |
| SNDR at -6 dBFS in 250 Hz (stretch) | at least 78 dB | 76.7 dB, missed | tt | model | CI of 6766024 |
| model against transistors, ones density at vcm + 100 mV | at most 0.016 | 0 at each corner | tt, ss_cold, ff_hot | model and schematic | CI of 6766024 |
| sequencer bench, failed checks | 0 | 0 | none (logic) | RTL, gates, routed | CI of 6766024 |
| sequencer reset test, unknown outputs | 0 | 0 | none (logic) | RTL, gates, routed | CI of 6766024 |
| sequencer flow, violations | 0 | 0 | slow and fast Liberty | layout | CI of 6766024 |
| sequencer worst slack, slow corner, 5 % derate | at least 0 ns | 0.297 ns | slow Liberty | layout | CI of 6766024 |
| sequencer worst slack, fast corner, 5 % derate | at least 0 ns | 0.125 ns | fast Liberty | layout | CI of 6766024 |
| area of int1 (reported) | none | 29310 um2 | | layout | CI of 6766024 |

## Characteristics at the corners

Transistors (schematic, int1 extracted), CI of 6766024: pd gives the currents and start-up, mod the conversion.

| figure | tt | ss_cold | ff_hot | unit |
|---|---|---|---|---|
| active supply current, converting vcm + 100 mV | 3.92 | 3.75 | 5.06 | uA |
| power-down current, clock held (larger of two windows) | 9.86 | 3.05 | 721.3 | nA |
| ibias pin current in power-down | 0.001 | 0.001 | 0.015 | nA |
| bias currents 30 us after enable, from final | 0.00008 | 0.00008 | 0.00008 | % |
| integrator outputs at the last phase end before 30 us, from vcm | 0.33 | 0.44 | 0.25 | mV |
| reset released after en | 249.99 | 249.99 | 249.99 | us |
| valid after en (mod) | 499.99 | 499.99 | 499.99 | us |
| ones density at vcm + 100 mV | 0.625 | 0.625 | 0.625 | |
| x1 mean from vcm over the 128 bits | 18.2 | 20.1 | 17.8 | mV |
| SNDR at -6 dBFS in 250 Hz (model) | 76.7 | 77.2 | 75.6 | dB |

Power-down current at ff_hot is leakage, mostly of the sequencer's kit cells and clkgen, and misses the 300 nA
stretch row.

## Curves

The model's output spectrum at -6 dBFS on the tt parameters (model, 65,536 periods, Hann window):

![Output spectrum](spectrum.png)

SNDR against input level at each corner (model, make model-sweep):

![SNDR against input level](sndr_level.png)

Ones density against DC input on transistors at tt, with the model on the same run's tt parameters and the ideal
loop (make dc-sweep). The transistors' count lies within one bit of 128 of the ideal loop at every level:

![Ones density against DC input](density_dc.png)

Enable to valid on transistors at tt, vin = vcm + 100 mV (the vcm + 100 mV run of make dc-sweep). The phases start
at the first rising edge after en, rst falls on edge 16 and valid rises on edge 32. Before en the integrators are
unpowered:

![Enable to valid](enable_valid.png)

## Layout

int1 (ota1, Cs1, Ci1 and their switches) is drawn by layout/int1.py around the kit's PCells and judged by
signoff/int1.toml (DRC clean, LVS match, capacitance extraction). Its bounding box is 29310 um2. The sequencer
is placed and routed by the kit's stock flow on a 93.12 x 94.50 um die (8800 um2). The other blocks are not drawn
yet.

![int1 layout](layout_int1.png)

## Not characterised

- Mismatch beyond the 8 fixed-seed samples at tt; mismatch of the model's SNDR.
- SNDR on transistors: the SNDR rows are the model's, whose noise terms are .noise estimates of a clocked circuit.
- The drawn blocks other than int1, and the macro's full layout.
- en changes within 1 ns of a clk rising edge, where the release may count from either of two edges.
