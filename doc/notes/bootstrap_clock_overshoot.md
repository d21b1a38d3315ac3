# Bootstrap stress from the clock pins' own overshoot

**What failed.** With phi1 and phi1_b from two sg13g2_inv_4, bootstrap_stress reads 1.3525 V at fast_cold against the project's 1.32 V row. This is the second attempt at that row. The worst pairs in the run log are:

| device | pair | V | when |
|---|---|---|---|
| xmn_input_gate (vin 0.85 to 0.9 V) | gate-bulk, channel off | 1.3525 | start of each phi1 fall |
| xmn_precharge | gate-bulk, channel off | 1.3525 | start of each phi1 fall |
| xmn_precharge | drain-gate | 1.3450 | start of each phi1 rise |
| xmp_charge, xmn_cascode, xmp_release | vdd to the boosted gate | 1.3403 | track start, the gate 20 mV below ground |
| xmn_ground | gate-source | 1.3397 | start of each phi1_b fall |
| xmn_discharge | gate-source | 1.3396 | start of each phi1_b fall |
| xmp_input_gate (vin 0.3 V) | gate-bulk, channel off | 1.3333 | start of each phi1_b rise |

**Cause.** The overshoot is on the clock pins, not in the cell. phi1 reaches 1.3525 V at the start of every falling edge and -25 mV at the start of every rising edge, and phi1_b reaches 1.3397 V and -13 mV in the same way (bootstrap_stress at fast_cold, scratch copy of the signoff deck with its waveforms written). It does not depend on the input. Each inverter's input edge couples through its own gate-drain capacitance before its output turns, so the output first moves the wrong way. The inverter pair of the bench alone, at fast_cold with 100 ps source edges, overshoots by 47 mV into 10 fF, 25 mV into 40 fF, 12 mV into 100 fF, 6 mV into 200 fF and 3 mV into 400 fF (scratch ngspice run of the two sg13g2_inv_4 and a load capacitor, no bootstrap).

At fast_cold vdd is 1.32 V, equal to the row. A device whose gate is a clock pin therefore exceeds the row by the clock's overshoot whenever its other terminal sits at the opposite rail (xmn_ground, source on vss) or its channel is off with its bulk on a rail (xmn_precharge, whose source the cascode holds near vdd - Vt all through track). The 20 mV dip of the boosted gate is the phi1 undershoot coupled through xc_compensate and xmn_precharge.

**Attempt.** We put an rppd in series with each clock pin inside the cell (w 0.5 um, l 15 um and 30 um, about 8 and 16 kohm) to filter the overshoot with the gate load. Both made it worse, 1.3723 V and 1.3907 V, with the worst pair now gate-bulk of xmn_precharge. Once the local clock nets are no longer held by the driver, the discharge node, which rises with the boosted gate at track start, kicks the local phi1 up to 1.385 V through xc_compensate and xmn_precharge. A linear filter cannot remove the overshoot in any case, only scale it. Filtering the recorded phi1 with a 200 ps time constant still leaves 3.5 mV above vdd. The series resistors were taken out again.

| figure | typ | slow_hot | slow_cold | fast_cold | fast_cold, 8 kohm in series | fast_cold, 16 kohm in series |
|---|---|---|---|---|---|---|
| terminal_v_max (V) | 1.2508 | 1.2725 | 1.3158 | 1.3525 | 1.3723 | 1.3907 |
| terminal_channel_v_max (V) | 1.2488 | 1.1541 | 1.1518 | 1.3450 | 1.3680 | 1.3596 |
| ron_low_ohm | 136.3 | 196.5 | 150.5 | 109.0 | 109.0 | 109.2 |
| ron_mid_ohm | 141.9 | 205.3 | 158.6 | 112.7 | 112.7 | 112.9 |
| ron_ohm | 150.9 | 221.4 | 172.4 | 118.2 | 118.2 | 118.4 |
| settle_ns | 3.07 | 4.24 | 4.02 | 2.41 | 2.46 | 2.56 |
| input_kick_mv | 20.2 | 12.2 | 13.2 | 29.6 | 21.6 | 17.8 |
| CPU (s) | 142 | 143 | 127 | 117 | 162 | 161 |

The first four columns are the cell as it stands, from `signoff sim signoff/stage.toml bootstrap_stress --corner CORNER -j 1` (schematic). The last two are scratch runs of the same deck at fast_cold with the series resistors, read from ngspice directly. At slow_cold the figure is the gate-bulk voltage of xmn_sample as its gate falls through vin + Vt at vin = 0.9 V, as in the note on the gate-bulk voltage.

**Where the third attempt must act.** To see what is left once the clock pins stay inside the rails, we supplied the bench's two clock inverters from 0.04 V and vdd - 0.04 V (scratch run at fast_cold, a probe of the cause and not a design, 127 s of CPU). Every pair that involves a clock pin then stays at or under 1.3133 V, and the figure falls to 1.3402 V. What sets it is the boosted gate and the discharge node dipping 20 mV below ground at track start, which puts xmp_charge, xmn_cascode, xmp_release and xmn_precharge at vdd plus 20 mV. phi1_b starts to fall about 50 ps before phi1 starts to rise, and in that gap its fall pulls the bottom plate, the discharge node and the gate down through xmn_ground and xmn_discharge (the bottom plate to -36 mV), before xc_compensate acts on the rise of phi1. Switch resistance, settle_ns and input_kick_mv did not change.

**Not fixed.** The cell is unchanged and the row stays in signoff/pending at 1.3525 V. We found no circuit inside the cell that meets the row while its clock pins overshoot. Every bootstrap needs a clocked device to ground for its bottom plate, and at fast_cold such a device sees vdd plus the overshoot of its gate. A third attempt needs both of the following, and has to keep the boost and the switch resistance at slow_cold:

- clock levels at the bootstrap held inside vss and vdd by more than the drivers' overshoot, for instance final clock drivers on their own rails;
- phi1 and phi1_b edges aligned at track start, or the kick of phi1_b's fall on the bottom plate and the gate cancelled by a net that moves with it.

The same cause set the crossings at 1.32 V, 1.3727 V with slow devices at 0 C and 1.3502 V with fast devices and slow passives (see the corner crossings).

The fourth attempt holds both pins inside the rails with split drivers, a resistor between the pins and shielded tracks in the core (note on the fourth attempt).
