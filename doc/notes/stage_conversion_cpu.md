# CPU time of a whole-stage conversion

**What failed.** One conversion of the whole stage cost about 47 s of CPU in the first netlist (1,055 PSP devices with the bench), against 8 to 15 s in the plan's CPU table.

**Cause.** Nearly all time points fall in the 5 ns after each clock edge, where the clock generator, the comparators, the decoder and the OTA slewing switch in sequence: about 650 points and 3 to 5 Newton iterations a point each cycle. Every iteration loads all PSP devices, at about 10 us a device. Raising the largest step from 0.2 ns to 5 ns saved only 10%.

**Fix.**
- The clock generator's two long delays (1 ns of non-overlap and 2.3 ns before phi2) are now rppd and cap_cmim sections into an inverter, in place of nine delay cells.
- The benches lost six of their seven registers. Only pn still leaves a register clocked as the calibration launches it; pn_en and pn_wide come from tie cells or a register where the bench changes them, and t[3:0] is read at the rising edge, where the calibration samples it.
- A conversion now costs about 30 s at typ with other runs beside it. stage_ramp therefore converts 16 points after 3 warm-up conversions, not 40, and peak_residue bisects over +-32 mV in 6 steps and converts each threshold on its adverse side only (8 conversions in place of 16).
