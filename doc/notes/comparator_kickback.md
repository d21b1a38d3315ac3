# Comparator decisions flipped by strobe kickback

**What failed.** In the first cut the threshold capacitors had no capacitance of their own to ground, and their bottom plates stayed on the input through 1u/2u transmission gates until the comparator had decided. At typ the +3Vref/4 comparator, 5 mV above its threshold, decided low.

**Cause.** When the strobe turned the tail on, the pair's source fell from 0.64 V to ground and drew about 4 fC of channel charge from each gate. The gates fell by 110 to 160 mV together, and the plates followed through the switches. The switch on the vinp side sits at vcm + 187.5 mV and the one on the vinn side at vcm - 187.5 mV, and their conductances differ by up to 2:1 across the corners (12 kohm at vcm at mos_ss, 5 kohm at mos_tt). The plates recovered at different rates, and 30 mV of the common-mode step turned differential within the first 100 ps of the decision.

**Fix.**
- The plates now float while the StrongARM decides. phi1 opens the input switches 0.2 ns before the strobe.
- Each plate has 200 fF of cap_cmim to ground, so the floating plate is stiff. The kickback only moves both gates together, by about 110 mV.
- The unequal switch charge of plates at vcm +-187.5 mV now lands on 0.22 pF. It leaves a systematic error of 1.5 to 3.5 mV on the +-3Vref/4 thresholds and 0.5 to 1.5 mV on the +-Vref/4 thresholds (slow_hot to fast_cold), which shows in the mean threshold error.

The same comparator now decides correctly down to 0.1 mV at all four corners (design/tables/strongarm_delay.csv).
