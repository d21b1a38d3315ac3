# peak_residue stopped by the solver in mismatch samples

**What failed.** peak_residue converts about 20 times in one transient, pausing 6 ns after each sampling instant to read the decisions and set the next input. In the sign-off run of commit 2ca8a37 at reltol 3e-4, samples 12, 17 and 19 of 20 stopped with 'Timestep too small ... trouble with node "vdd_stage"'. At reltol 1e-3 the same happened to about one sample in four. The stops fell in two places:
- on the first step after a pause, where the bench had just changed its sources (sample 17 at 1.48 us and sample 19 at 1.38 us, both at the first trial of the +3Vref/4 comparator, where the input moves by 0.25 V and PN from 0 to vdd);
- about 3.1 to 3.3 ns after a falling clk edge, at the phi2 edge, as in the note on the timestep of stage_ramp.

Each stop is deterministic for one deck and one sample, but almost any change of step, stimulus or options moves it to another cycle or removes it.

**What we tried** (single-thread copies of the sign-off run folders, reltol 1e-3):
- The stop after a pause stayed at 1.48 us in sample 17 with the pause at 56 or 80 ns into the cycle, with KLU in place of Sparse, and with cshunt of 10 or 100 aF.
- With the input, PN and width moved by 1 ns ramps that start 2 ns after the pause (PWL sources rewritten by `alter`) in place of stepped DC sources, samples 17 and 19 got past those pauses. In a 20-sample run (`signoff sim signoff/stage.toml peak_residue --corner typ --samples 20 -j 8`) three other samples still stopped at a pause and one at a phi2 edge. Rewriting the sources with unchanged values did not stop sample 2, and starting the ramps 10 ns after the pause moved its stop away, so no single setting is the cause.
- At the phi2 edge (a fast copy that stops at 53.3 ns): 100 Newton iterations a step (itl4=100), backward Euler (maxord=1), trapezoidal integration, trtol=2, abstol=1e-9, vntol=1e-5, gmin=1e-11, plain resistors in place of every rppd, the stage's supply resistor at 1 ohm and the supply gate capacitor removed all stopped, at the same point or in a later cycle.
- The step after the last accepted point fails with 100 iterations, and every step cut by 8 down to 6e-22 s fails again. Reading ngspice's transient loop and its OSDI load routine shows why a failure does not recover: after a rejected step the Newton iteration starts again from the failed iterate, and the PSP devices take their voltages from it, where built-in devices predict from the accepted history. We did not prove that this is the whole cause.

**Fix.** The bench keeps its ramps after each pause and its largest step of 0.5 ns, and a search that stops starts again from the operating point with a largest step 0.8 times the last, five attempts at most. The deck checks after each resume that the transient reached the pause. A sample whose five attempts all stop writes no conversions, and its figures fail. The threshold record and the conversions come from the attempt that finished. At reltol 1e-3 a sample costs about 3.5 min of CPU alone, against 8 to 11 min at 3e-4, and a stopped attempt adds up to one more.
