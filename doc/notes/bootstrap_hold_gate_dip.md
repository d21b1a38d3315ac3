# Boosted gate below ground in hold

**What failed.** Once the clock pins stayed inside the rails (split clock drive of the fourth attempt), bootstrap_stress at fast_cold read 1.3213 to 1.3226 V. The pairs were vdd to the held gate (xmp_charge, xmp_release, xmn_cascode) and vdd to the discharge node (xmn_precharge): both nodes dipped 1.3 to 2.6 mV below ground.

**Cause.** In hold the gate and the discharge node reach ground only through xmn_cascode, xmn_discharge and xmn_ground, so every kick into them shows as a dip. Two kicks were left. As track starts, phi1_b falls through the gate capacitance of xmn_discharge and xmn_ground. About 1.1 ns before track starts, phi2 falls, and the comparator plates and the Cs bottom plates leave their references, which couples into the gate through the overlaps of the six switches (36 um of channel width).

**What did not help.** A larger xc_compensate (1.5 um and 1.8 um square against 1.14 um) left 1.3213 V, since the later kick does not come from phi1_b. Letting phi1 lead phi1_b by about 20 ps at track start took the figure from 1.3226 V to 1.3214 V.

**Tried, not adopted.** A weak PMOS from vdd to the discharge node, on while phi1 is low (0.15 um by 1 um), passes a few uA through xmn_discharge and xmn_ground in hold, which lifts the discharge node and, through the cascode, the gate about 6 mV over ground at fast_cold. With the switches in the isolated well the figure fell from 1.3213 V to 1.3200 V, which is xmn_cascode's gate on vdd against its bulk (a 0.3 um device gave 12 mV of lift and twice the current). Scratch copies of bootstrap_stress at fast_cold. With the keeper, `signoff sim signoff/stage.toml stage_ramp --corner typ -j 1` stopped at 353 ns with 'Timestep too small' on vdd_stage (the stop of the note on stage_ramp's time step), and a copy of the same deck without it converted (0.425 LSB, 0.131 mV, 0.628 mW). Since the row stays open for larger reasons (note on the fourth attempt), the cell keeps no keeper, and the dip stays at 1.3 to 2.6 mV.
