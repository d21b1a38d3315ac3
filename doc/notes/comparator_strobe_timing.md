# Strobe while the plates still tracked

**What failed.** With the plates on the bootstrap's plate switches, the strobe could rise before a plate switch had opened. In a whole-stage run of the stage_sine sine at slow_cold (4 um plate switches, the 24 fF strobe delay), the strobe passed half supply 1.465 ns after phi1e fell, while the boosted gate of the side at the lower input fell through vin + Vt up to 1.71 ns after phi1e: the strobe came up to 245 ps early on 8 of 17 conversions. The StrongARM's kickback then reaches the input through a conducting plate switch, and the comparator decides on a plate that still moves.

**Cause.** The strobe waited only one RC of 0.19 ns after phi1_b. The boosted gate discharges through the bootstrap's cascode into the bottom plate only after phi1_b rises, and falls furthest, and so last, at the lowest input; at slow_cold it is slowest, and the four plate switches add to its capacitance.

**Fix.** The strobe delay capacitor (cells/clockgen.spice, STROBE AND CLEAR) grew from 24 fF to 152 fF, an RC of 1.2 ns. We check the order with `make plate-study` (design/plate_study/strobe_timing.sp and strobe_timing.py): the whole stage converts the stage_sine sine, and for each conversion and side we read by interpolation when gate - vin falls through the plate switch's constant-current threshold at that input (0.1 uA a square at 50 mV, from DC sweeps of the switch at the same corner) and when the strobe passes half supply.

| corner | strobe after phi1e | last gate off after phi1e | strobe after the last gate off | phi2 after the last decision |
|---|---|---|---|---|
| slow_cold, before | 1.465 ns | 1.709 ns | -0.245 ns | 2.73 ns |
| slow_cold | 2.76 ns | 1.875 ns | 0.883 ns | 1.32 ns |
| fast_cold | 1.385 ns | 1.111 ns | 0.274 ns | 0.94 ns |

A 123 fF capacitor left 0.131 ns at fast_cold, too little beside the edits under way on the phi1 drivers. phi2 does not wait for the decisions: it resets the StrongARM gates to vcm, so every comparator must decide before phi2 rises. The last column is that margin for the sine's decisions. A comparator 0.1 mV from its threshold decides 0.45 ns later than one 100 mV away at slow_cold (design/tables/strongarm_delay.csv), which the margin holds.
