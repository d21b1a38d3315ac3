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
