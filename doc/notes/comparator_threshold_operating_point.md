# Comparator bench operating point with the bootstraps

**What failed.** Once comparator_threshold and threshold_trial drove the plates through the bootstrap's plate switches, with the stage's clock generator, every trial's operating point failed dynamic and true gmin stepping and source stepping, and fell back to a transient operating point. A sample took several minutes.

**Cause.** The operating point is taken in phi2, where the bootstraps are open. The Cs and Cf bottom plates and the three unused plate switches of each bootstrap then had no DC path but the 1 TOhm shunt of every node. With 1 GOhm to ground on those nodes (a test only) the same deck converged in 1.9 s.

A second hazard came with the clock generator: in phi2 it holds the strobe high, so with the SR latches cleared each StrongARM would evaluate at balance. The stage fixture starts in track, where the strobe is low.

**Fix.**
- The bottom plates and the unused plate switches of each side share one 1.6 pF node (their capacitance in the stage), which a 1 um / 2 um transmission gate returns to vcm in phi2, as the sub-DAC's mid switch does.
- The latches start set, with ready high, which holds each StrongARM in reset as in the stage after a decision. The boost capacitors start across the supply with the gates low.

Each trial's operating point now converges in dynamic gmin stepping. A nominal run at typ takes 33 s of CPU (5 trials).
