# Fillers and the antenna repair in the calibration flow

**What failed.** With the fillers placed before detailed routing (a hook ahead of the router), a run of the calibration logic with four free sites beside every cell stopped at the end of detailed routing with DPL-0036. The router had finished with no violation, then the flow's antenna check found one violation, and the detailed placer could not place the diode (ANTENNA_1) that the repair inserts.

**Cause.** The stock flow repairs antennas after detailed routing by inserting diodes and legalising them. Fillers placed before the router leave no free site, so the diode has nowhere to go. Earlier runs passed only because their routing left no antenna violation.

**Fix.** The fillers go in at the stock flow's own fill step, after routing and its antenna repair. FILL_CELLS lists only sg13g2_fill_8, _4, _2 and _1, which carry nothing but the two supply rails on the rails of the power grid, so they add no shape that the router's count could miss. The decap cells stay out because they carry Metal1 inside the cell.

# Run time of the calibration flow

**What failed.** The first run on the real logic took 18 minutes and 32 CPU-minutes, 13 minutes of it in the detailed router, which would have taken a sixth of CI's CPU budget.

**Cause.** Nearly all of the router's violations were Metal2 conflicts at the cells' pins, and ABC's speed-oriented mapping gave 6,651 cells where the logic needs far fewer to meet 100 ns.

**Fix.**
- Two free sites beside every cell (CELL_PAD_IN_SITES_*) halved the router's time: 9 min 29 s and 15.2 CPU-minutes.
- ABC_AREA = 1 maps for area: 5,752 cells after synthesis (71,580 um2 in place of 83,655 um2), 6 min wall and 9.7 CPU-minutes for the whole flow, with setup slack of 44.43 and 44.65 ns and hold slack of 0.310 and 0.099 ns at the slow and fast corners, and no routing violation.
