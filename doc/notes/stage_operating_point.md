# Whole-stage operating point

**What failed.** The first stage_ramp runs stopped before their transient: gmin stepping, source stepping and the transient operating point all failed.

**Cause.** Two groups of nodes have no DC path in the track phase, where the benches start. The comparator gates hold the threshold-subtracted charge on their capacitors, and the CMFB control node of the OTA sits between sense and refresh capacitors. With the comparators removed the operating point converged, and later, with the final bias cell, it also needed the core removed.

**Fix.**
- The stage benches start the comparator gates and both outputs at vcm with `.ic`. ngspice holds those nodes only while it solves the operating point and frees them in the transient.
- In the first whole signoff run, mismatch samples 8 and 9 of peak_residue failed the same way, with NaN on every node. With the input switches removed their operating point converged: each boost capacitor floats in the track phase. The benches now also start the boosted plate of each input switch at vcm + 0.86 vdd, and the operating point converged for all 20 samples and the four corners. `rshunt` was tried as well and lost the fast_cold operating point.
- At fast_cold the first fix was not enough. The CMFB control node now starts at mid-supply with `.ic` too, and the bias core gets a `.nodeset` near its running state; with either one the fast_cold operating point converged.
- The control node still starts wherever the solver leaves it. The refresh capacitors went from 125 fF to 0.5 pF (eight sense capacitors), so each track phase removes most of the common-mode error, and the benches convert three times before the first measured conversion. Before the outputs were held, the output common mode at typ went 28 mV, 0.40 V, 0.57 V over the first three track phases.
