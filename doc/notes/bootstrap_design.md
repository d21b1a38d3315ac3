# Bootstrapped input switch

One cell a side. Two NMOS switches (10 um / 0.32 um each) share a boosted gate and connect vin to the Cs bottom plate (outs) and the Cf bottom plate (outf) while phi1 is high. A 0.7 pF cap_cmim (xc_boost) is charged to vdd while phi1 is low and is put between vin and the gate while phi1 is high, which gives the switches a gate-source voltage of 0.84 to 0.88 vdd at every input level.

- The gate is precharged from vdd through xmn_precharge and the cascode xmn_cascode at the start of track. This turns xmn_input on before the boost capacitor is connected, so the bottom plate is held by the input and stays within 16 mV of ground while the capacitor charges the gate.
- xmp_connect puts the top plate on the gate. Its gate (connect) is pulled to the bottom plate through xmn_follow once xmn_input conducts, and through the weak xmn_start from the clock edge, which speeds the slow corners. xmn_follow_cascode keeps the kicks on connect away from xmn_follow.
- The bottom plate reaches the input through a transmission gate on phi1 and xmn_input. The transmission gate opens on the phi1 edge, so the input is cut off from the bottom plate before xmn_ground pulls it down.
- At the end of track the gate is discharged into the bottom plate through the cascode. The charge that leaves the top plate then goes back into the bottom plate, so the bottom plate is not pushed below ground.
- Every device that passes the input has L = 0.3 um or more (0.32 um for the two switches). The threshold is about 0.11 V lower than at L = 0.13 um (mos_slow_cold), which keeps the gate-bulk voltage under 1.32 V as the channel disappears at vin = 0.9 V.

## Ports

| port | direction | function |
|---|---|---|
| vin | in | input, vcm +- 0.3 V including overrange |
| outs | out | Cs bottom plate (0.5 pF) |
| outf | out | Cf bottom plate (0.5 pF) |
| phi1, phi1_b | in | track while phi1 is high |
| vdd, vss | supply | 1.08 to 1.32 V |

The internal nets gate and top keep their names, since the ota_loop bench reads them.

## Results

benches/bootstrap_stress.sp drives both sides with 100 Ohm sources and 100 ps clock edges, loads each output with 0.5 pF to a 0.3 V node, and runs three full-scale tracks (each side vcm +- 0.25 V) and three 1.2 Vref overrange tracks (vcm +- 0.3 V). Input steps take 20 ns, still four times the slew of a full-scale 5 MHz sine. Three probe copies on their own clock pass 50 uA into 5 kOhm at vin = 0.35, 0.6 and 0.85 V for the switch resistance. Schematic with estimated wiring, one run per corner.

| figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| terminal_v_max (V) | 1.260 | 1.271 | 1.314 | 1.328 |
| terminal_channel_v_max (V, gs gd ds) | 1.260 | 1.167 | 1.189 | 1.328 |
| gate_bulk_off_v_max (V) | 1.257 | 1.271 | 1.314 | 1.324 |
| ron_low_ohm (vin 0.35 V) | 136 | 197 | 151 | 109 |
| ron_mid_ohm (vin 0.6 V) | 142 | 205 | 159 | 113 |
| ron_ohm (vin 0.85 V) | 151 | 221 | 172 | 118 |
| settle_ns (12 bits of a 0.5 V step, from phi1 rising) | 3.0 | 4.1 | 3.9 | 2.3 |
| input_kick_mv (largest input step after opening) | 21 | 13 | 14 | 31 |
| CPU (s) | 68 | 55 | 60 | 67 |

terminal_v_max misses 1.32 V by 8 mV at fast_cold and is met at the other three corners. At fast_cold the excess comes from the bench clock and from the bottom plate at track start:

- The devices on phi1 couple the discharge node and the input node back into the clock net, which rises 4 mV above vdd at track start and falls 5.5 mV below ground at its end through the 100 Ohm clock source.
- At track start with vin = 0.3 V the bottom plate dips about 5 mV below ground while the boost capacitor charges the gate. xmn_start, between phi1 and the bottom plate, then sees 1.328 V.
- Every device whose figure involves neither a clock net nor the bottom plate stays at or under 1.3204 V (the gate dips 0.4 mV below ground while an input step couples into it), and the boosted ones under 1.315 V.

At slow_cold the figure is the gate-bulk voltage of xmn_sample as the gate falls through vin + Vt at vin = 0.9 V. With L = 0.3 um switches it read 1.3202 V at slow_cold and 1.3255 V at fast_cold, with L = 0.35 um 1.303 V and 1.336 V.

## Input kick

As track ends the channel charge of the two switches leaves on the input line. With 100 Ohm sources the input pin steps by up to 31 mV for about 0.15 ns (fast_cold), about 10 mV of it before phi1 has fallen below 0.4 V. The comparators sample the same line on the same phi1 edge, so part of this step reaches their thresholds. It is signal dependent.

## Not done

- No mismatch run and no run at the crossings of the specification's ranges.
- The terminal figure judges a device's channel as inverted when both its gate-source and gate-drain exceed the threshold that PSP reports for it at that instant. Weak inversion counts as not inverted.
