# Clock pins past the rails from their own drivers

**What failed.** With phi1 and phi1_b split one gate before their drivers and the core's phi1 tracks shielded, bootstrap_stress at fast_cold still read 1.3442 V. The shields had taken the pins' couplings to each other and to phi2_b below 1 fF (extracted core), and the edges met within 5 ps, yet phi1 went 12.4 mV over vdd and 10.7 mV under ground, and phi1_b 8.7 mV over and 6.4 mV under. Each excursion sat at the start of that pin's own edge.

**Cause.** A driver's input edge couples through its own gate-drain capacitance into the pin while the device that holds the pin is still on, so the pin first moves away from its edge by that current times the holding device's resistance. Alignment and shields remove the kicks from other nets, not this one. A weaker split inverter and transmission gate (0.3 and 0.45 um) slowed the drivers' input edges and left 9.9 mV, with 21 ps between the pins' edges.

**Fix.** A 20 kohm rppd between phi1 and phi1_b (xphi1_hold in cells/clockgen.spice) holds the high pin below vdd and the low pin above ground by its current times each driver's resistance. At 40 kohm phi1 still reached 1.2 mV over vdd, and at 30 kohm the pins stayed only 0.8 mV inside the rails at slow_cold with 1.32 V, so the resistor is 20 kohm, 87 uW at 1.32 V; the pins then stayed 6.7 to 13.8 mV inside the rails at every corner (`signoff sim signoff/stage.toml bootstrap_stress`). The other figures are from scratch copies of bootstrap_stress at fast_cold (ngspice directly, 40 ps largest step).

With the split drivers, `signoff sim signoff/stage.toml stage_ramp --corner fast_cold -j 1` stopped at 601.5 ns with 'Timestep too small' on vdd_stage, and a copy without the resistor at 901.5 ns; a copy with the old drivers and the same shielded core converted (0.727 mW). At typ a copy with the split drivers converted (0.425 LSB, 0.131 mV, 0.628 mW). The cells of e5d6581 with the core before the shields stopped the same way at typ (153.5 ns), so the split drive moves that known stop (note on stage_ramp's time step) rather than causing it, and it is adopted.
