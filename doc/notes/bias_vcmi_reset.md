# vcmi moves by about 1 mV at each summing-node reset

**What failed.** vcmi was to move by well under 0.1 mV when the top-plate switches put the summing nodes back on it. We sized the decoupling for the channel charge of those switches (about 2 fC each, under 0.1 mV for both on 42 pF) and then measured it in a scratch transient of the whole stage at typ (cells/stage.spice with benches/stage_fixture.spice, nine conversions of the stage_ramp staircase, 277 s of CPU). vcmi steps up by 1.07 to 1.29 mV at every reset and spans 0.3 mV in the 4 ns around each sampling instant.

**Cause.** Between the end of phi2 and the closing of the top-plate switches the loop is open, and the summing nodes are kicked by the output short and the opening flip switches. When the switches close they sit about 150 mV apart and roughly 10 mV above vcmi in common mode, so each reset moves about 50 fC into vcmi, over ten times the switch charge. A step of well under 0.1 mV would need more than 500 pF. The opening at the sampling instant moves vcmi down by 0.29 mV, which is the switch charge alone.

**Fix.** The step does not reach the residue. Both summing nodes take their charge against the same node, so the level of vcmi at the sampling instant cancels in the differential residue and only sets the OTA's input common mode in the amplify phase. vcmi has to come back near 0.3 V within each track phase and no more. We dropped the 42 pF (five 75 um x 75 um cap_cmim, about 28,000 um2) for a stiffer divider and a small capacitor:

- xr_upper and xr_lower are 38.5 um rppd, about 10 kohm each (30 uA from vcm at typ, against 7.5 uA before). vcmi sees 5 kohm.
- One 36 um x 36 um cap_cmim (2 pF, 1,300 um2) holds vcmi against the switch charge at the sampling instant. With the 3.8 pF of the two summing nodes during reset the step settles with about 29 ns, within the 48 ns of track.
- The 30 uA come from the bench reference, like the ladder's 62.5 uA, so they are outside the power row. 0.15 mV drops across the 5 ohm vcm lead of the stage benches, which is common mode.

stage_ramp, schematic, before (five 75 um units, 40 kohm segments) and after. typ is `signoff sim signoff/stage.toml stage_ramp --corner typ -j 1` both times. slow_cold after is `signoff sim crossings/stage_crossings.toml stage_ramp --corner slow_cold -j 1`, which takes the locked slow_cold corner through its include. slow_cold before is the deck of that run with the old bias cell, run by ngspice in a scratch folder and read by measure/stage_ramp.py.

| figure | typ before | typ after | slow_cold before | slow_cold after |
|---|---|---|---|---|
| residue_error_mv | 0.0432 | 0.0433 | 0.2169 | 0.2175 |
| code_error_lsb | 0.308 | 0.308 | 0.579 | 0.579 |
| stage_gain | 1.0002 | 1.0002 | 1.0007 | 1.0007 |
| power_mw (stage supply) | 0.5591 | 0.5591 | 0.3492 | 0.3491 |
| summing-node common mode at the end of amplify (V) | 0.2936 to 0.2938 | 0.2937 to 0.2940 | 0.2930 to 0.2960 | 0.2947 to 0.2969 |
| output common mode at the end of amplify (V) | 0.5916 to 0.5918 | 0.5915 to 0.5917 | 0.5889 to 0.5970 | 0.5890 to 0.5970 |
| vcmi at the sampling instants (V) | 0.30001 to 0.30009 | 0.30024 to 0.30031 | 0.29881 to 0.29977 | 0.30022 to 0.30067 |
| CPU (min) | 17.2 | 15.3 | 14.4 | 14.1 |

The summing nodes and the outputs sit at their working levels in every run, so the figures come from the circuit's working point. The residue and code errors do not move, and vcmi at the sampling instants stays within 0.7 mV of 0.3 V. With the old divider vcmi was still moving with its 0.8 us time constant, by 1 mV over the run at slow_cold. bias_startup is unchanged at the four corners (typ, slow_hot, slow_cold, fast_cold: ibias_ua 20.19, 18.25, 14.03, 23.47 and settle_us 0.48, 0.86, 0.76, 0.24, 48 to 55 s of CPU a run). ota_loop returns its next-stage load to vcmi. At fast_cold its common-mode phase margin went from 74.9 to 75.9 degrees and the differential one stayed at 79.2 degrees (the signoff deck with the old bias cell in a scratch folder, 12 s of CPU, against `signoff sim signoff/stage.toml ota_loop --corner fast_cold -j 1`, 17 s). At the other three corners the margins after the change are 78.8 to 79.9 and 76.2 to 77.2 degrees.
