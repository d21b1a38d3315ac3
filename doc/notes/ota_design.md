# OTA and the amplify-phase loop

The OTA is a fully differential two-stage Miller amplifier with a PMOS input pair at vcmi = 0.3 V. The first stage is telescopic: PMOS pair, PMOS cascodes, NMOS cascodes and NMOS loads. The second stage is an NMOS common source under an NMOS cascode, loaded by a PMOS current source. Each side has a 0.91 pF cap_cmim in series with a 2.1 kOhm rppd from the output back to the first-stage output.

- Every current is a multiple of one 10 uA PMOS mirror unit fed from iota through a two-unit diode: 14 units in the tail, 10 in each output branch, one in each of four bias branches. This gives 431 uA from 1.2 V at typ (0.52 mW).
- The input pair (65 um / 0.3 um) gives 0.89 mS a side at the slow_hot bias. Its cascodes are gated at vcm/4 from an rppd divider on vcm, which leaves the pair about 0.15 V of VSD at every corner with the input at 0.3 V.
- The stack under a 0.3 V input leaves 0.15 to 0.25 V per device, so the NMOS loads and cascodes use L = 1 um and the output stage is cascoded. The DC gain is 81 dB or more over the output swing.
- The Miller nodes are shorted in phi1, together with the outputs in mdac_core, so an offset cannot drive them apart while the OTA is open.

## Common-mode feedback

Sense caps of 62 fF tie each output to the node control. Refresh caps of 0.5 pF, eight times the sense caps, take vcm - reference in phi2 and are put across the sense caps in phi1, which removes 8/9 of the common-mode error each cycle, so a start from an operating point near ground takes about three cycles.

We do not drive a first-stage device from control directly. Each gate inverts and so does the second stage, so either choice closes a positive loop. control drives a small PMOS replica instead, and an NMOS diode mirrors its current into two of the seven load units of each side. reference is the gate voltage of a copy of that replica at its nominal 10 uA. The mirror references sit under cascode copies and are fed through a copy of the input pair, so every load sees the tail's own ratio. The output common mode then lands 4 to 7 mV above vcm.

## Ports

| port | direction | function |
|---|---|---|
| inp, inn | in | summing nodes, near vcmi = 0.3 V; outp falls when inp rises |
| outp, outn | out | residue, vcm +- 0.2 V |
| vcm | in | common-mode reference for the CMFB and the cascode divider (6 uA) |
| iota | in | 20 uA sunk by the bias cell |
| phi1, phi1_b | in | CMFB charge sharing, Miller-node short |
| phi2, phi2_b | in | CMFB refresh |
| vdd, vss | supply | 1.08 to 1.32 V |

## Loop results

benches/ota_loop.sp holds mdac_core in phi2 with its bias cell, the input bootstraps open, the sub-DAC at mid code and the next stage (0.25 pF on each of its two plates a side, through its bootstrap) tracking. Schematic with estimated wiring, one run per corner.

| figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| pm_deg | 81.1 | 80.3 | 80.0 | 80.5 |
| cm_pm_deg | 76.3 | 75.8 | 76.8 | 75.6 |
| unity_mhz (loop crossover) | 53.3 | 39.9 | 39.4 | 71.1 |
| cm_unity_mhz | 21.7 | 17.0 | 16.7 | 27.7 |
| ota_unity_mhz (in place) | 134.6 | 97.9 | 98.2 | 181.5 |
| dc_gain_db | 87.0 | 83.8 | 89.6 | 87.6 |
| dc_gain_swing_db (+-0.2 V a side) | 85.9 | 81.5 | 87.8 | 86.8 |
| feedback_factor | 0.275 | 0.279 | 0.280 | 0.271 |
| summing_cap_ff | 222 | 215 | 212 | 230 |
| iota_supply_ua | 431 | 381 | 292 | 512 |
| output_cm_mv | 5.9 | 4.4 | 4.4 | 7.2 |

The supply current follows the bias cell's iota, which falls to about 14 uA at slow_cold.

## How the bench measures

- The loops are broken by Middlebrook's voltage and current injection. The differential break is between the Cf array and the rest of each summing node, the common-mode break between the sense caps and the rest of control.
- A series source at such a break is applied as its Norton equivalent, a current of Y v between the two plates, with Y taken from a replica cap_cmim in the same corner. This keeps every real impedance in place. We checked the method against a true series source on a small linear loop, where both agree exactly.
- The summing nodes and control have no DC path in phi2. 1 TH inductors set them to vcmi and to reference plus the output common-mode error, the levels the switched circuit settles to, and are open at every AC frequency.
- The next-stage bootstraps are held at their boosted gate level, which a short transient of a spare bootstrap measures first. An operating point alone would leave their gates at vdd.
- The bench reaches the CMFB control and reference through the core's pins cmfb_control and cmfb_reference, and the next-stage bootstrap's top and gate by name.

## Not done

- No .noise run, so the OTA noise share of the budget is not checked here.
- No run at the crossings of the specification's ranges (fast and hot at low supply).
- The table above is the schematic with estimated wiring. The extracted figures are in the MDAC core layout note.
