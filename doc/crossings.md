# Corner crossings

The locked corners pair slow devices with the low supply and slow passives, and fast devices with the high supply, 0 C and fast passives. The specification's ranges (1.08 to 1.32 V, 0 to 70 C) also allow the crossings below, so we ran each block's shortest bench once at each of them, outside CI. The first table is from the schematic with estimated wiring, one ngspice run a bench and crossing, on the circuits of commit 4b071c0, which has the new vcmi divider (see the note on the vcmi step at reset) and the logic before its cut.

| crossing | devices | vdd (V) | temp (C) | res, cap | command |
|---|---|---|---|---|---|
| slow, cold, high supply | ss | 1.32 | 0 | wcs | `signoff sim signoff/stage.toml BENCH --corner slow_cold --at vdd=1.32 -j 1` |
| fast, hot, low supply | ff | 1.08 | 70 | bcs | `signoff sim signoff/stage.toml BENCH --corner fast_cold --at vdd=1.08 --at temp=70 -j 1` |
| slow devices, fast passives | ss | 1.08 | 70 | bcs | `signoff sim crossings/stage_crossings.toml BENCH --corner slow_devices_fast_passives -j 1` |
| fast devices, slow passives | ff | 1.32 | 0 | wcs | `signoff sim crossings/stage_crossings.toml BENCH --corner fast_devices_slow_passives -j 1` |

The passive crossings need corners with other res and cap settings than the locked ones, so they live in crossings/stage_crossings.toml. It includes signoff/stage.toml and adds the two corners, and `signoff validate` accepts it. It stays outside signoff/ because CI runs every configuration there. comparator_threshold was run with `--samples 0`, its nominal sample.

## Results

| bench | figure | slow, cold, high supply | fast, hot, low supply | slow devices, fast passives | fast devices, slow passives |
|---|---|---|---|---|---|
| bias_startup | startup_time row: settle_us, 1 us / 100 us ramp | 0.539 / 0 | 0.393 / 0 | 0.633 / 0 | 0.390 / 0 |
| | startup_current row: ibias_ua | 16.83 | 25.72 | 23.04 | 18.77 |
| | startup_branch_ua | 1.1e-11 | 1.1e-6 | 3.1e-9 | 1.6e-8 |
| | bias_power_uw | 42.4 | 53.9 | 49.6 | 46.0 |
| ota_loop | phase_margin row: pm_deg | 83.7 | 72.6 | 74.1 | 85.2 |
| | cm_phase_margin row: cm_pm_deg | 79.8 | 71.0 | 71.8 | 80.3 |
| | unity_mhz | 45.3 | 54.7 | 51.1 | 51.0 |
| | dc_gain_db | 91.5 | 69.5 | 82.4 | 89.3 |
| | dc_gain_swing_db (+-0.2 V a side) | 90.8 | not reached | 79.9 | 88.6 |
| | output_cm_mv (above vcm, operating point) | 6.0 | 2.3 | 4.0 | 7.6 |
| | iota_supply_ua | 340 | 514 | 451 | 387 |
| bootstrap_stress | bootstrap_stress row: terminal_v_max (V) | **1.3727** | 1.1814 | 1.2784 | **1.3502** |
| | terminal_channel_v_max (V) | 1.3701 | 1.1146 | 1.1370 | 1.3435 |
| | ron_low / ron_mid / ron (ohm) | 113 / 117 / 123 | 178 / 186 / 199 | 205 / 214 / 233 | 106 / 109 / 114 |
| | settle_ns | 3.19 | 2.99 | 3.75 | 2.80 |
| | input_kick_mv | 21.9 | 18.1 | 12.4 | 29.0 |
| comparator_threshold | vth_m3 / m1 / p1 / p3 (mV from nominal, 1 mV steps) | 2.5 / 0.5 / -0.5 / -2.5 | 2.5 / 0.5 / -0.5 / -2.5 | 2.5 / 0.5 / -0.5 / -2.5 | 2.5 / 0.5 / -0.5 / -2.5 |
| | decision_ns | 1.78 | 1.64 | 2.20 | 1.36 |
| CPU (s) | bias_startup, ota_loop, bootstrap_stress, comparator_threshold | 53, 28, 133, 101 | 44, 22, 163, 79 | 48, 22, 297, 95 | 56, 19, 239, 91 |

At typ, comparator_threshold's nominal sample reads the same thresholds (decision_ns 1.65, 69 s of CPU). The bootstrap_stress runs at the two passive crossings also ran the bench at 1.32 V, because signoff sim takes the `at` of the new slow, high-supply row at every corner it is given. That doubled their CPU and added 1.3681 V for slow devices with fast passives at 1.32 V.

The operating point of ota_loop was checked before its figures. The summing nodes are held at vcmi by the bench, and the output common mode sits 2 to 8 mV above vcm at every crossing, so the CMFB holds its working point.

## Findings

- bootstrap_stress misses the project's 1.32 V row at both crossings with a 1.32 V supply: 1.3727 V (slow, cold) and 1.3502 V (fast devices, slow passives). The cause is the one of the fast_cold figure, the overshoot of the clock pins, which is larger with slow devices (phi1 reaches 1.3727 V). At slow, cold and high supply xmn_sample also reaches 1.3201 V gate to bulk as it opens at vin = 0.9 V. The slow, high-supply case is now its own row in signoff/stage.toml (`at = {vdd = 1.32}` at slow_cold) and stands in signoff/pending. The fast-device, slow-passive case cannot be a row there, since its corner is not a locked one, and is listed in signoff/pending under its own key.
- The OTA's DC gain falls to 69.5 dB with fast devices at 70 C and 1.08 V, under the 74 dB of the plan's budget. There the constant-gm bias gives 25.7 uA (20.2 uA at typ) through the bcs rppd, at the lowest supply. We did not trace which device loses the gain. ota_loop sweeps the input over +-60 uV, which cannot reach +-0.2 V a side below 76.5 dB, so its swing gain reads not reached. No row holds the DC gain. stage_ramp at that crossing judges what it does to the residue (below).
- bias_startup, the phase margins and the comparators hold at every crossing.

## ota_loop on the drawn core

The table above ran ota_loop on the schematic core with estimated wiring. Once the core was drawn we ran ota_loop again at the four crossings, with the core extracted from its layout (fingers merged), the rest schematic and `rshunt=1e12`, on commit 2ca8a37:

| crossing | pm_deg | cm_pm_deg | unity_mhz | dc_gain_db | dc_gain_swing_db | output_cm_mv |
|---|---|---|---|---|---|---|
| slow, cold, high supply | no operating point | | | | | |
| fast, hot, low supply | 68.3 | 78.2 | 50.0 | 69.5 | 66.8 | 2.3 |
| slow devices, fast passives | no operating point | | | | | |
| fast devices, slow passives | 80.8 | 85.9 | 47.7 | 89.3 | 88.6 | 7.6 |

At the two crossings with slow devices and passives that the locked corners do not pair, the operating point failed dynamic and true gmin stepping and source stepping, and the transient operating point that follows had not finished after 9 min of CPU (slow, cold, high supply) and 5 min (slow devices, fast passives), when we stopped them. The locked slow corners converge (71.8 deg at slow_cold). The schematic core converged at both crossings (83.7 and 74.1 deg above). The cause was in the bench: its behavioural sources for the CMFB control and the next-stage boost followed Newton's iterations far outside the rails. They are now bounded to the rails, and on the bench with the stage's own switches the two crossings read 79.4 and 72.8 deg, with cm_pm_deg 85.0 and 78.5 (the note on the operating point of ota_loop at the crossings). The widened DC sweep now reaches the swing at the fast, hot, low-supply crossing, where the first table read "not reached".

## stage_ramp, fast, hot and low supply

`signoff sim signoff/stage.toml stage_ramp --corner fast_cold --at vdd=1.08 --at temp=70 -j 1`, whole stage on transistors with the drawn core extracted and the rest schematic, on commit dbde1c7: the cut logic, the stage's supply decoupling at reltol 1e-3, and the core with symmetric summing nodes.

| figure | fast, hot, low supply | typ, for comparison |
|---|---|---|
| function row: code_error_lsb | 0.420 | 0.393 |
| residue_error row: residue_error_mv | 0.093 | 0.128 |
| power row: power_mw | 0.624 | 0.558 |
| stage_gain | 0.9990 | 0.9995 |
| CPU (min) | 4.0 | 4.3 |

The typ column is the same bench at typ on the same core (`signoff sim signoff/stage.toml stage_ramp --corner typ -j 1`, residue and code error from the run on the layout of commit f430644). Every conversion's output and summing-node common mode lay within the 50 mV that the bench's post script allows, so the figures come from the working point. The lower OTA gain at this crossing shows as a fitted stage gain 0.1% under 1, which the calibration takes out.

An earlier run of this crossing, on the logic before the cut and the schematic core, read 0.0094 mV, and signoff judged the residue_error row not measured, because the figure looked to it like one without its unit's prefix. The figure is in mV, so signoff/stage.toml lists residue_error_mv and code_error_lsb under the bench's as_printed.
