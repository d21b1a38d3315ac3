# No operating point for ota_loop at two slow crossings on the drawn core

**What failed.** ota_loop through signoff/stage.toml, with the core extracted from its layout, found no operating point with slow devices at 1.32 V and 0 C (`signoff sim signoff/stage.toml ota_loop --corner slow_cold --at vdd=1.32 -j 1`), nor with slow devices and fast passives at 1.08 V and 70 C (`signoff sim crossings/stage_crossings.toml ota_loop --corner slow_devices_fast_passives -j 1`). Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient operating point that ngspice falls back to ran for 9 and 5 min of CPU without an end. The locked corners converge.

**What we looked at.** We ran the operating point alone on copies of the deck that signoff wrote for commit 35dad86 (`op` in place of the bench's analyses, ngspice with signoff's start-up file, a 300 s limit on each trial):
- At the crossing the deck fails in 30 s of CPU: every homotopy fails, the transient operating point stops with 'timestep too small', and every node of the circuit is NaN at the end, so the last node voltages name no single node. The r3_cmc model warns 48 times that a resistor's terminals lie beyond its vmax: the OTA's vcm divider and compensation rppd (x66, x369, x358, x150, x91, x280) and the bias block's. The node voltages went far outside the rails on the way.
- The same deck at slow_cold and 1.08 V converges, but only in dynamic gmin stepping: plain Newton fails at the locked corners too, so the crossings are not a different circuit, only a longer path.
- The CMFB control held at a fixed level converges (0.6 s, with the outputs at the rail, since the level was not the working one).
- Bounding the bench's CMFB control source to 0 to vdd converges in 1.2 s with no rppd warning. Bounding only the two next-stage boost sources to 0 to 2 vdd also converges (1.3 s), with the rppd warnings still on the way. Starting the outputs at vcm with a .nodeset also converges.
- The rppd body and thermal nets, held by `rshunt=1e12`, and the 1 TH inductors are not the cause: at DC the inductors are shorts and the same at every corner, and the deck converges with both unchanged once the sources are bounded.

**Cause.** Three behavioural sources of the bench copy the outputs without bound: the CMFB control level (reference plus the output common-mode error) and the two next-stage boost levels (output plus the measured boost). They stand in for charge-held nodes at DC, and a real capacitor node never leaves the rails, but these sources follow any value that Newton tries. From the starting guess the first iterations put the outputs volts outside the rails; the sources carry that onto the OTA's CMFB control and onto the gates of the next-stage switches, the CMFB loop at full gain throws the outputs further, and the device models go to NaN. Whether gmin stepping finds its way around depends on the path, so it failed at two crossings and not at the locked corners. Once the stage's own switches were in the bench (note on ota_loop without the stage's switches), the slow-device, fast-passive crossing happened to converge unchanged, and slow_cold at 1.32 V still did not.

**Fix.** The bench bounds the sources to what the nodes can reach: the CMFB control to 0 to vdd, each boosted gate to 0 to 2 vdd (`min(max(...))` in benches/ota_loop.sp, and the control in benches/ota_loop_core.sp). The working point lies well inside these bounds, so the solution and every AC figure are unchanged at the locked corners (pm_deg and cm_pm_deg the same to the last printed digit, dc_gain_swing_db within 0.04 dB, where a point of the DC sweep settles differently); the bounds only stop the iterations from leaving the rails. The circuit is not changed.

**Figures.** Each run took 9 to 11 s (4 s for the core alone):

| crossing | command | pm_deg | cm_pm_deg | unity_mhz | dc_gain_db | output_cm_mv |
|---|---|---|---|---|---|---|
| slow devices, 0 C, 1.32 V | `signoff sim signoff/stage.toml ota_loop --corner slow_cold --at vdd=1.32 -j 1` | 79.4 | 85.0 | 42.2 | 91.5 | 6.0 |
| slow devices, fast passives, 70 C, 1.08 V | `signoff sim crossings/stage_crossings.toml ota_loop --corner slow_devices_fast_passives -j 1` | 72.8 | 78.5 | 47.8 | 82.4 | 4.0 |
| slow devices, 0 C, 1.32 V, core alone | `signoff sim signoff/mdac_core.toml ota_loop --corner slow_cold --at vdd=1.32 -j 1` | 83.4 | | 49.0 | 90.7 | 5.9 |
| fast devices, 70 C, 1.08 V | `signoff sim signoff/stage.toml ota_loop --corner fast_cold --at vdd=1.08 --at temp=70 -j 1` | 68.6 | 78.1 | 49.9 | 69.5 | 2.3 |
| fast devices, slow passives, 0 C, 1.32 V | `signoff sim crossings/stage_crossings.toml ota_loop --corner fast_devices_slow_passives -j 1` | 80.0 | 85.8 | 47.5 | 89.3 | 7.6 |

Every run printed its working state: output common mode 2 to 8 mV above vcm, vcmi within 1 uV of vcm/2, the summing nodes held with under 0.08 nA, the OTA's gain in place over 69 dB. All runs are on the bench with the stage's switches.
