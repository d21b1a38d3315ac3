# Timestep too small on vdd_stage at reltol 1e-3

**What failed.** With reltol=1e-3 and a largest step of 1 or 2 ns, stage_ramp stopped now and then with 'Timestep too small ... trouble with node "vdd_stage"'. It hit different conversions in different runs: at typ at 1.153, 1.453 and 1.853 us, at slow_cold at 54, 354, 454 and 854 ns. Every stop fell 3.0 to 3.3 ns (typ) or 4.2 to 4.4 ns (slow_cold) after a falling clk edge, where phi1_gone rises at the end of its 16 kohm, 0.2 pF delay and phi2, its drivers and every phi2 switch of the stage follow. The step was cut eight-fold down to about 1e-21 s and Newton never converged, so a shorter step alone cannot help.

**Cause.** Not found. The solver names vdd_stage, but vdd_stage is among the first nodes of the netlist and every current of the stage passes through it on 0.2 ohm, so it need not be the node that fails. These runs ruled out the obvious suspects (timing copies of stage_ramp and `signoff sim` runs, all at reltol=1e-3):
- 1 pF of cap_cmim from vdd to vss inside the stage did not help (typ and slow_cold both stopped), so supply decoupling is not the cause.
- The KLU solver did not cause it. The default solver stopped in the same way.
- Up to 40 Newton iterations a step (itl4=40) did not help.
- A largest step of 1 ns in place of 2 ns passed one slow_cold run and stopped in the next.
- A 1 Tohm shunt on every node (rshunt=1e12) passed the slow_cold timing copy and stopped in the slow_cold `signoff sim` run at 454 ns.
- An ideal 18 kohm resistor in place of the rppd of the phi1_gone delay passed the slow_cold timing copy. One run is not proof, and an ideal resistor is no design.

**Fix.** A gate capacitor on the stage's supply (xsupply_decouple in cells/stage.spice, an NMOS of 500 um by 2 um, about 16 pF in 1000 um2) carries the stage's own switching current at each edge. With it, stage_ramp at reltol 1e-3 and a largest step of 1 ns passed typ, slow_hot, slow_cold, fast_cold and the fast, hot, low-supply crossing, with the figures of 1e-4 within 0.02 mV, in 4.0 to 4.5 min of CPU against 7 to 8 min (`signoff sim signoff/stage.toml stage_ramp --corner CORNER -j 1`, the deck setting `option reltol=1e-3` before its transient). A 20 pF cap_cmim in its place converged the same way at typ and slow_cold, in thirteen times the area. Neither a transmission gate of long devices in place of the rppd of the phi1_gone delay, nor 1 pF of decoupling, had helped.

peak_residue did not follow: at reltol 1e-3 two of two mismatch samples stopped the same way, also with a largest step of 0.5 ns (one of two). At 3e-4 the whole sign-off run of commit 2ca8a37 lost samples 12, 17 and 19 of 20 to the same stop, and a second whole run at 1e-4 lost sample 10 to its operating point (dynamic and true gmin stepping, source stepping and the transient operating point all failed) and was stopped before its end. Changing reltol with `option` while the transient is paused does not help: the next resume starts a new analysis. The note on the solver stops of peak_residue has what we found later and how the bench now runs at 1e-3.

## reltol at the threshold edges

With the threshold points 2 mV outside and 6 mV inside each threshold (note on the threshold edges of stage_ramp), the deck at reltol 1e-3 stopped again at slow_hot and slow_cold, and the bench clock now carries breakpoints over the phi2 edges. We ran that deck at slow_cold with the deck's `option reltol=1e-3` and with a scratch copy at 1e-4 (the same configuration's options, `option reltol=1e-4` in the copy, nothing committed):

| reltol | code_error_lsb | residue_error_mv | stage_gain | time points | CPU (s) |
|---|---|---|---|---|---|
| 1e-3 | 0.4423 | 0.1738 | 1.0005 | 6730 | 104 and 157 (two runs) |
| 1e-4 | 0.4411 | 0.1795 | 1.0005 | 12102 | 254 |

The two agree within 0.006 mV and 0.0012 LSB, and each residue within 0.01 mV, the resolution of the record. The same points with the plain pulse clock at 1e-4 read 0.4412 LSB and 0.1794 mV (10896 time points, 267 s), so the breakpoints do not move the figures either. 1e-3 stays.
