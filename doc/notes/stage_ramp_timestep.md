# Timestep too small on vdd_stage at reltol 1e-3

**What failed.** With reltol=1e-3 and a largest step of 1 or 2 ns, stage_ramp stopped now and then with 'Timestep too small ... trouble with node "vdd_stage"'. It hit different conversions in different runs: at typ at 1.153, 1.453 and 1.853 us, at slow_cold at 54, 354, 454 and 854 ns. Every stop fell 3.0 to 3.3 ns (typ) or 4.2 to 4.4 ns (slow_cold) after a falling clk edge, where phi1_gone rises at the end of its 16 kohm, 0.2 pF delay and phi2, its drivers and every phi2 switch of the stage follow. The step was cut eight-fold down to about 1e-21 s and Newton never converged, so a shorter step alone cannot help.

**Cause.** Not found. The solver names vdd_stage, but vdd_stage is among the first nodes of the netlist and every current of the stage passes through it on 0.2 ohm, so it need not be the node that fails. These runs ruled out the obvious suspects (timing copies of stage_ramp and `signoff sim` runs, all at reltol=1e-3):
- 1 pF of cap_cmim from vdd to vss inside the stage did not help (typ and slow_cold both stopped), so supply decoupling is not the cause.
- The KLU solver did not cause it. The default solver stopped in the same way.
- Up to 40 Newton iterations a step (itl4=40) did not help.
- A largest step of 1 ns in place of 2 ns passed one slow_cold run and stopped in the next.
- A 1 Tohm shunt on every node (rshunt=1e12) passed the slow_cold timing copy and stopped in the slow_cold `signoff sim` run at 454 ns.
- An ideal 18 kohm resistor in place of the rppd of the phi1_gone delay passed the slow_cold timing copy. One run is not proof, and an ideal resistor is no design.

**Fix.** The stage stays at reltol=1e-4, where the original netlist passed every corner and mismatch sample, and stage_ramp passed at all four corners with the cut logic and a largest step of 1 ns. The saving comes from the logic cut, the operating point and that step. We keep this case open: a restoring stage after the phi1_gone delay that switches faster, or a delay without the rppd, should be tried next. reltol=1e-3 would then halve the time points again (242 to 278 a conversion against 562 in the timing copies).
