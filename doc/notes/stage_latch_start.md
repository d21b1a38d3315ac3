# Latch and clock start states of the stage benches

**What failed.**
- The operating point of every stage_ramp run fell back to dynamic gmin stepping and cost about 20 s of CPU at typ, as much as half a conversion.
- After the clock generator moved to NAND and NOR gates with five RC sections, the operating point at slow_cold failed outright at reltol=1e-4 (dynamic gmin, true gmin and source stepping all failed, NaN on every node). At reltol=1e-3 it still converged, after 22 to 24 s of gmin stepping.

**Cause.** The SR latches of the comparators, the pn launch register and the clock loop through phi2_off have no defined state at the start, and the solver starts every node at 0 V. With no node of the logic near its working level, Newton does not converge in 100 iterations and gmin stepping has to walk the whole netlist in.

**Fix.** The stage fixture gives the operating point the state the stage has in the track phase at t = 0 (clk high):
- each SR latch cleared (t and t_b low, both hold nodes at vdd) and the launch register's master at the pn data;
- phi1, phi1e high, phi2, phi2e, strobe and clear low, with their complements;
- every DAC, shift and PN control open and every mid control closed.

These are `.nodeset` lines, so the solver only starts from them. With them the slow_cold operating point converged again at reltol=1e-4 (562 iterations, 6.6 s including two time steps, timing copy of stage_ramp at slow_cold). Newton alone still does not converge: a test with every node set from a converged solution took 54 iterations, and removing the nodesets of any one block (core, logic, input switches, bench) brought gmin stepping back. We kept the nodes whose state follows from clk alone, because the analog nodes move with the corner.
