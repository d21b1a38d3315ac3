# Input line pulled down as track ends

**What failed.** With the gate discharged into the bottom plate, the input pin fell 90 mV at the end of each track and stayed there for more than a nanosecond (fast_cold, 100 Ohm source). The switches were still on, so the Cs and Cf plates followed it.

**Cause.** xmn_ground pulls the bottom plate down on phi1_b while xmn_input, gated by the still boosted gate, connects it to the input. The gate can only fall as fast as the bottom plate, since it discharges into it, so the two conducted together until the input source had lost the race.

**Fix.** A transmission gate on phi1 and phi1_b (2 um each) sits in series with xmn_input and opens on the clock edge. A weak device (0.15 um / 1 um on phi1_b) keeps the node between them near the input while the switch is open, so the PMOS of the gate never sees more than vdd - vin. The gate now falls below vin + 0.3 V within 0.2 ns, and the remaining step on the input pin (13 to 31 mV over the corners, about 0.15 ns long) is the channel charge of the two switches. It is reported as input_kick_mv. A narrower NMOS in the transmission gate (0.5 um) let the bottom plate dip 80 mV below ground at track start with vin = 0.3 V.
