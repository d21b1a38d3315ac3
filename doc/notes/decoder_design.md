# Decoder and clock generator

The decoder turns the comparators' decisions and the registered PN inputs into the controls of the DAC, shift and PN transmission gates. Every control is one NAND of phi2 and the decided levels, followed by one inverter. The NAND output drives the PMOS gates of its switches and the inverter drives the NMOS gates, so each gate is sized for its own load. The mid (vcm) controls are a NAND of the two outer controls' NAND outputs, so they are closed whenever no outer switch is chosen, which includes the whole sampling phase.

| control | closes when | gate |
|---|---|---|
| dac_pos | phi2, t1, t2 | NAND3 |
| dac_mid | phi2, t1, t2_b | NAND3 |
| dac_neg | phi2, t1_b, t2_b | NAND3 |
| shift_pos | phi2, t0, t3 | NAND3 |
| shift_neg | phi2, t0_b, t3_b | NAND3 |
| shift_mid | neither shift | NAND2 of shift_pos_b, shift_neg_b |
| pn_pos, pn_neg | phi2, pn_en held, pn held (or its complement) | NAND3 |
| wide_pos, wide_neg | as pn_pos, pn_neg, and pn_wide held | NAND4 |
| pn_mid, wide_mid | neither outer switch | NAND2 |

t and t_b are the SR-latch outputs of each comparator. Both are low from the clear pulse at the sampling edge until the decision, so a control that needs a decided level cannot close on an old or missing code. A code with t2 above t1 (or t3 above t0) cannot occur, because those thresholds are 250 mV or more apart, and it would close no DAC (or shift) switch. The decisions are made about 1 ns before phi2 rises and hold until the next sampling edge, after phi2 has fallen, so only the phi2 input ever moves a NAND output while phi2 is high. Only that input's PMOS is sized for the load; the others are 0.42 um.

comparator_threshold loads each comparator's t and t_b with a kit inv_2 (3.7 um of gate), between the 1.9 and 5.3 um of NAND inputs that each drives in the stage, and leaves ready unloaded as in the stage. With 3 samples at typ it found all four thresholds, unchanged by the new loads (`signoff sim signoff/stage.toml comparator_threshold --corner typ --samples 3 -j 1`, schematic), and the slowest decision went from 1.66 to 1.60 ns.

## PN latches

pn, pn_en and pn_wide pass three static latches, each a transmission gate, an inverter and a clocked inverter (8 devices). They are transparent while phi1e is high and close when phi1e falls at the sampling instant, 50 ns after the calibration launches the bits on the rising clk edge. Their outputs change only while phi2 is low, so the PN switches cannot glitch in the amplify phase. The three latches replace three kit flip-flops with reset (96 devices).

## Clock generator

The clock generator keeps the structure of the first cut with one NAND or NOR for each clock and an inverter for each polarity. The four delays are rppd and cap_cmim sections into an inverter.

| delay | section | what it sets |
|---|---|---|
| phi2 low to phi1e high | 3.7 kohm, 0.2 pF from phi2_b | non-overlap before the track phase |
| phi1e to phi1 | 6.6 kohm, 46 fF from phi1e | bottom-plate sampling after the top plates |
| phi1 to strobe | 8 kohm, 24 fF from phi1_b | comparator plates open and clear ended before the strobe |
| phi1 low to phi2 high | 16 kohm, 0.2 pF from phi1 | comparators decided before any DAC switch closes |
| clk to the end of phi2 | 11 kohm, 46 fF from clock | phi2 ends after phi2e |

## Device counts

| block | first cut | now |
|---|---|---|
| decoder | 248 | 118 |
| clock generator | 98 | 56 |
| stage | 743 | 571 |
| stage_ramp bench with the stage | 821 | 635 |

## Timing

Times are 50% crossings at the driven nets, from timing copies of stage_ramp (5 conversions at slow_cold and fast_cold, 3 at typ, reltol=1e-4, largest step 1 ns, schematic). The bench clk edge takes 0.1 ns.

| event | typ | slow_cold | fast_cold | planned |
|---|---|---|---|---|
| phi1e falls, after clk falls | 0.25 ns | 0.42 ns | 0.17 ns | 0 |
| phi1 falls, after phi1e | 0.66 ns | 1.03 ns | 0.47 ns | 0.5 ns |
| strobe rises, after phi1e | 0.94 ns | 1.41 ns | 0.69 ns | 0.7 ns |
| clear ends, before the strobe | 0.14 ns | 0.15 ns | 0.12 ns | |
| phi2 rises, after phi1e | 3.70 ns | 5.36 ns | 2.81 ns | 3.5 ns |
| phi2e falls, after clk rises | 0.14 ns | 0.21 ns | 0.10 ns | 0 |
| phi2 falls, after clk rises | 0.93 ns | 1.37 ns | 0.68 ns | 0.5 ns |
| DAC, shift and PN PMOS gates open, after phi2 falls | 0.14 to 0.15 ns | 0.24 to 0.26 ns | 0.09 to 0.10 ns | |
| NMOS gates open, after phi2 falls | 0.20 to 0.23 ns | 0.34 to 0.40 ns | 0.13 to 0.15 ns | |
| phi1e rises, after clk rises | 2.40 ns | 3.64 ns | 1.72 ns | 1.5 ns |
| smallest gap from an opening switch gate to phi1e rising | 1.25 ns | 1.87 ns | 0.89 ns | 0.3 ns at least |

The slow corner stretches every RC delay by about half. phi1 then falls 1.03 ns after phi1e, so the comparators sample about 1 ns after the MDAC and a 1 MHz full-scale tone moves their thresholds by up to 3 mV, against 1.5 mV for 0.5 ns. phi2 rises 5.4 ns after the sampling edge and leaves 45.6 ns of amplify phase, where stage_ramp's residue error at slow_cold stayed at 0.22 mV. The PMOS and NMOS gates of a switch open 0.04 to 0.13 ns apart and close 0.06 to 0.18 ns apart.
