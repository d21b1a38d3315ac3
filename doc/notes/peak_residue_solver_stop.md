# peak_residue stopped by the solver in mismatch samples

**What failed.** peak_residue converted about 20 times in one transient and paused 6 ns after each sampling instant to read the decision and set the next input. In the sign-off run of commit 2ca8a37 at reltol 3e-4, samples 12, 17 and 19 of 20 stopped with 'Timestep too small ... trouble with node "vdd_stage"'. At reltol 1e-3 about one sample in four stopped. The stops fell in two places:
- on the first step after a pause at which the bench had changed its sources (sample 17 at 1.48 us and sample 19 at 1.38 us, both at the first trial of the +3Vref/4 comparator, where the input moves by 0.25 V and PN from 0 to vdd);
- 3.1 to 3.3 ns after a falling clk edge, at the phi2 edge, where a trial had left a comparator within 1 mV of its threshold (in stage_ramp, far from the thresholds, the supply gate capacitor had removed this stop).

Each stop is deterministic for one netlist and one sample, but almost any change of step, stimulus or options moves it to another cycle or removes it, and a fresh clone's extraction moved it too.

**What we tried** (single-thread copies of the sign-off run folders at reltol 1e-3, then 20-sample runs of `signoff sim signoff/stage.toml peak_residue --corner typ --samples 20 -j 8`):
- The stop after a pause stayed at 1.48 us in sample 17 with the pause at 56 or 80 ns into the cycle, with KLU in place of Sparse, and with cshunt of 10 or 100 aF.
- Moving the input, PN and width by 1 ns ramps 2 ns after the pause (PWL sources rewritten by `alter`) in place of stepped DC sources let samples 17 and 19 past those pauses. The 20-sample run still lost three samples at a pause and one at a phi2 edge. Rewriting the sources with unchanged values did not stop sample 2, and starting its ramps 10 ns after the pause moved the stop away, so no single setting is the cause.
- At the phi2 edge (a fast copy that stops at 53.3 ns): 100 Newton iterations a step (itl4=100), backward Euler (maxord=1), trapezoidal integration, trtol=2, abstol=1e-9, vntol=1e-5, gmin=1e-11, plain resistors in place of every rppd, the stage's supply resistor at 1 ohm and the supply gate capacitor removed all stopped, at the same point or in a later cycle. A largest step of 0.5 ns, or breakpoints every 0.2 ns over the edge, passed it.
- After the first failed step, every step cut by 8 down to 6e-22 s fails again, even with 100 iterations. Reading ngspice's transient loop and its OSDI load routine shows why a failure does not recover: after a rejected step the Newton iteration starts again from the failed iterate, and the PSP devices take their voltages from it, where built-in devices predict from the accepted history. We did not prove that this is the whole cause.
- Restarting a stopped search inside the deck with a shorter largest step finished every sample in one sign-off run, but signoff voids a run whose log holds an ngspice error, so five samples gave no value. That was dropped.

**Fix.** The search runs the four comparators in rounds, one trial each, so the transient pauses once a round (about 6 pauses a sample in place of 20). Every change is a 1 ns ramp 8 ns after the previous sampling instant, written for the whole round at its pause. The bench clock is a PWL source with flat corners every 0.2 ns from 2.4 to 7 ns after its falling edge. ngspice takes each corner as a breakpoint, so the step stays short over the phi2 edge and on the first steps after the pause at 6 ns. The largest step is 0.5 ns and reltol 1e-3. The conversions are the same as before, but a trial now follows another comparator's trial, so its previous input is far away.

| deck | samples that stopped, of 20 |
|---|---|
| a pause every cycle, sources stepped, reltol 3e-4 (sign-off run of 2ca8a37) | 3 |
| a pause every cycle, ramps, reltol 1e-3 | 4 |
| rounds, ramps, reltol 1e-3 | 1 (sample 13, phi2 edge) |
| rounds, ramps, clock corners to 5.2 ns | 1 (sample 18, first step after a pause) |
| rounds, ramps, clock corners to 7 ns (adopted) | 0 |

The 20-sample runs are `signoff sim signoff/stage.toml peak_residue --corner typ --samples 20 -j 8`, on the extracted core. With the adopted deck a sample costs 5 to 6 min of CPU with eight runs on the eight cores (112 CPU-minutes for the 20), against 8 to 11 min at 3e-4. The peak is 0.686 Vref (sample 2) as at 3e-4, and 0.744 Vref with wide PN.

The cause is still not known, and the stop may come back in another sample or netlist. The breakpoints change only where ngspice places its time points, and no figure moved by more than 0.00001 Vref between the last two decks.
