# Bootstrap stress, third attempt

**What failed.** The project's 1.32 V row on every bootstrap device read 1.3525 V at fast_cold after the second attempt, and its own row at slow_cold with 1.32 V read 1.3727 V. The cause was the overshoot of the phi1 and phi1_b pins themselves (the note on the clock overshoot).

**What the stage does.** A copy of the stage_ramp run folder at fast_cold (`signoff sim signoff/stage.toml stage_ramp --corner fast_cold -j 1`, four conversions, clock nodes saved, core extracted, 223 s of CPU) showed phi1 50.8 mV above vdd and 49.1 mV below ground, phi1_b 9.6 and 7.5 mV, more than the old bench's 32.5 and 25 mV. Two things set it:

- The extracted core couples phi1 to phi1_b by 15.5 fF, to phi2_b by 14.2 fF and to phi2 by 3.9 fF, and whichever pin moves first kicks the other outside its rail.
- phi1 is made from phi1_b by a second inverter, so phi1_b falls about 100 ps before phi1 rises, and the boosted gate is pulled 22 mV below ground at track start.

**What we tried.** Outside the product tree, a bootstrap_stress bench driven by the clockgen cell with kit capacitors for the rest of the stage's clock load, and a clock generator whose phi1 and phi1_b come from the two sides of one small inverter, with a 6 fF and a 9 fF cancel capacitor from the node one gate earlier and a 20 kohm rppd between the pins, which holds both 15 to 22 mV inside the rails. The bootstrap got a weak PMOS that keeps the boosted gate 3.5 mV above ground in hold and a 4 um transmission-gate NMOS. All from `signoff sim signoff/stage.toml bootstrap_stress --corner CORNER -j 1`, schematic:

| terminal_v_max (V) | typ | slow_hot | slow_cold | slow_cold, 1.32 V | fast_cold |
|---|---|---|---|---|---|
| product cells, old bench | 1.2508 | 1.2725 | 1.3158 | 1.3727 | 1.3525 |
| third attempt | 1.2539 | 1.2879 | 1.3272 | 1.3200 | 1.3200 |

The switch resistance read up to 0.8% higher and the resistor between the pins costs 75 uW. stage_ramp at typ still converted (0.852 LSB, 0.635 mW).

**Why the row stays out of reach.**

- At fast_cold vdd is the row's limit. xmn_cascode and xmn_follow_cascode have their gates on vdd and their bulk on vss, so their gate-bulk figure equals vdd, and any driver held at a rail through a finite on-resistance is kicked outward at the start of its edge by its own gate-drain capacitance and by every coupled net.
- At slow_cold the figure is the gate-bulk voltage of xmn_sample as its gate falls through vin + Vt at vin = 0.9 V. PSP gives Vt = 0.435 V there, so the crossing lies near 1.329 V whatever the clocks do. The bench then read the first time point after it, so 1.3158 V and 1.3272 V were the same crossing sampled differently; interpolated, it reads 1.3265 V (note on the fourth attempt). A lower threshold needs a longer channel, paid for in switch resistance.

**Outcome.** The cells stay as they were: the third attempt's worst figure (1.3272 V) still misses the row, it costs 75 uW and moves the phi1 edges by 0.1 ns, and it was not run through a whole sign-off run. The row stayed in signoff/pending with its three attempts. The fourth attempt shielded the clock lines in the core's layout and adopted a clock drive that holds the pins inside the rails (note on the fourth attempt).
