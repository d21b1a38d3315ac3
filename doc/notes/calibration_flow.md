# Fillers and the antenna repair in the calibration flow

**What failed.** With the fillers placed before detailed routing (a hook ahead of the router), a run of the calibration logic with four free sites beside every cell stopped at the end of detailed routing with DPL-0036. The router had finished with no violation, then the flow's antenna check found one violation, and the detailed placer could not place the diode (ANTENNA_1) that the repair inserts.

**Cause.** The stock flow repairs antennas after detailed routing by inserting diodes and legalising them. Fillers placed before the router leave no free site, so the diode has nowhere to go. Earlier runs passed only because their routing left no antenna violation.

**Fix.** The fillers go in at the stock flow's own fill step, after routing and its antenna repair. FILL_CELLS lists only sg13g2_fill_8, _4, _2 and _1, which carry nothing but the two supply rails on the rails of the power grid, so they add no shape that the router's count could miss. The decap cells stay out because they carry Metal1 inside the cell.
