# Gate-bulk voltage as the switch opens

**What failed.** With L = 0.13 um switches, terminal_v_max read 1.33 to 1.34 V at typ and 1.41 V at slow_cold, while every gate-source, gate-drain and drain-source voltage stayed within a few mV of vdd.

**Cause.** As the boosted gate falls at the end of track it passes vin + Vt, where the channel stops being inverted and the gate-bulk voltage counts. At vin = 0.9 V (1.2 Vref overrange) that is 0.9 V plus a body-affected threshold of 0.43 to 0.51 V. The crossing cannot be avoided, since bulk is vss.

**Fix.** Every device that passes the input has a longer channel: 0.32 um for xmn_sample and xmn_feedback, 0.3 um for xmn_input and xmn_follow. At L = 0.3 um the threshold is 0.11 V lower than at 0.13 um (VGS at gm/ID 18: 0.41 V against 0.52 V, mos_slow_cold). The switch resistance at vin = 0.85 V and slow_cold rose from 133 to 172 Ohm, and the boost capacitor went from 0.5 to 0.7 pF for the larger gate. The figure is now 1.260 V at typ and 1.314 V at slow_cold. Longer switches take more gate charge, so the bottom plate dips further at track start at fast_cold: 0.3 um gave 1.320 V at slow_cold and 1.326 V at fast_cold, 0.35 um 1.303 V and 1.336 V.

Those figures were read at the first time point after the crossing. Interpolated, with the comparator plates on their taps, the crossing reads 1.3265 V for xmn_sample and 1.3601 V for the 4 um plate switches at slow_cold, so the row is not met there (note on the fourth attempt, which also has the isolated well and the longer channels that we tried).
