# Bootstrapped input switch

One cell a side. Six NMOS switches share one boosted gate while phi1 is high: two of 10 um / 0.32 um connect vin to the Cs bottom plate (outs) and the Cf bottom plate (outf), and four of 4 um / 0.3 um connect it to the four comparator plates of that side. A 0.7 pF cap_cmim (xc_boost) is charged to vdd while phi1 is low and is put between vin and the gate while phi1 is high, which gives the switches a gate-source voltage of 0.84 to 0.88 vdd at every input level.

- The gate is precharged from vdd through xmn_precharge and the cascode xmn_cascode at the start of track. This turns xmn_input on before the boost capacitor is connected, so the bottom plate is held by the input while the capacitor charges the gate.
- xmp_connect puts the top plate on the gate. Its gate (connect) is pulled to the bottom plate through xmn_follow once xmn_input conducts, and through the weak xmn_start from the clock edge, which speeds the slow corners. xmn_follow_cascode keeps the kicks on connect away from xmn_follow.
- The bottom plate reaches the input through a transmission gate on phi1 and xmn_input. The transmission gate opens on the phi1 edge, so the input is cut off from the bottom plate before xmn_ground pulls it down.
- At the end of track the gate is discharged into the bottom plate through the cascode. The charge that leaves the top plate then goes back into the bottom plate, so the bottom plate is not pushed below ground.
- Every device that passes the input has L = 0.3 um or more (0.32 um for the two switches), for a lower threshold as the channel disappears at vin = 0.9 V.
- phi1 and phi1_b come from clockgen's split drivers with a 20 kohm resistor between them, which holds both pins inside the rails (note on the clock pins' own kicks).

## Ports

| port | direction | function |
|---|---|---|
| vin | in | input, vcm +- 0.3 V including overrange |
| outs | out | Cs bottom plate (0.5 pF) |
| outf | out | Cf bottom plate (0.5 pF) |
| plate0 ... plate3 | out | comparator plates (0.21 pF each), on the ladder taps in phase 2 |
| phi1, phi1_b | in | track while phi1 is high |
| vdd, vss | supply | 1.08 to 1.32 V |

The internal nets gate and top keep their names, since the ota_loop bench reads them.

## Results

benches/bootstrap_stress.sp drives both sides with 100 ohm sources, and makes phi1 and phi1_b with the clockgen cell from a bench clock through 50 ohm. Each side loads the drawn core (Cs, Cf and the core's clock load with its couplings, with its bias cell and 0.5 pF on each output), four plates of 0.21 pF that sit on the ladder's taps through the comparators' tap switches in phase 2, and the sub-DAC switches, which put Cs and Csh on the reference of the input's sign in phase 2 from a bench decision. It runs a warm-up track and then three full-scale tracks (vcm +- 0.25 V) and three 1.2 Vref overrange tracks (vcm +- 0.3 V). Input steps take 20 ns. Every crossing into or out of inversion is interpolated. Switch resistance is xmn_sample's channel conductance 0.5 ns before the sampling instant. Schematic bootstrap and clockgen, extracted core, from `signoff sim signoff/stage.toml bootstrap_stress --corner CORNER -j 1` (the 1.32 V column from `--corner slow_cold --at vdd=1.32`).

| figure | typ | slow_hot | slow_cold | slow_cold, 1.32 V | fast_cold |
|---|---|---|---|---|---|
| terminal_v_max (V) | 1.2914 | 1.3211 | 1.3599 | 1.3548 | 1.3487 |
| terminal_channel_v_max (V, gs gd ds) | 1.2235 | 1.1081 | 1.1459 | 1.3458 | 1.3487 |
| gate_bulk_off_v_max (V) | 1.2914 | 1.3211 | 1.3599 | 1.3548 | 1.3200 |
| clock_outside_mv (worst excursion past a rail) | -9.4 | -13.8 | -12.6 | -6.7 | -7.4 |
| ron_low_ohm, ron_ohm, ron_overrange_ohm (vin 0.35, 0.85, 0.9 V) | 146, 168, 170 | 211, 250, 254 | 163, 197, 200 | 119, 135, 136 | 116, 129, 131 |
| settle_ns (12 bits of a 0.5 V step, from phi1 rising) | 5.1 | 7.9 | 8.2 | 5.0 | 3.9 |
| input_kick_mv (largest input step after opening) | 16 | 10 | 11 | 18 | 23 |
| phi1_lag_ns (phi1 falling after phi1e) | 0.62 | 0.91 | 0.94 | 0.67 | 0.45 |

The row is met at typ only (note on the fourth attempt). At slow_hot and slow_cold the figure is the gate-bulk voltage of the plate switches as their gate falls through vin + Vt at vin = 0.9 V, and at fast_cold vdd to the connect node, which dips 29 mV below ground as track starts.

## Not done

- The project's 1.32 V row is not met (note on the fourth attempt).
- No mismatch run. The corner crossings of the specification's ranges were run for the earlier bench only (doc/crossings.md).
- The terminal figure judges a device's channel as inverted when both its gate-source and gate-drain exceed the threshold that PSP reports for it at that instant. Weak inversion counts as not inverted.
