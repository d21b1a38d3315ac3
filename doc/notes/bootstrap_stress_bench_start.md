# bootstrap_stress on the stage's clocks and core

**What failed.** The first runs of the bench with clockgen, the drawn core, its bias and the comparator plates failed in three ways.

- Starting in hold, the operating point failed at fast_cold (dynamic and true gmin stepping, source stepping and the transient operating point) and left NaN on every node.
- Every clock edge measurement failed, and one run printed 'ambiguous output redirect'.
- settle_ns read 48 ns, the whole track, at fast_cold.

**Cause.**

- In hold the summing nodes and the CMFB control node have no DC path, as the note on the whole-stage operating point found for the stage benches.
- ngspice reads `<` and `>` in a control line as redirects, also inside a `let` expression. The name vdd is both the supply node and the corner parameter, and `let half = vdd / 2` took the node's vector.
- phi1e's own edge kicks the Cs plate by up to 1.5 mV through Cs in the 40 ps before it reaches mid-rail, and the window ran to that crossing. The plate had settled to 3 uV before it.

**Fix.**

- The bench starts in track like the stage benches: the outputs at vcm, the CMFB control node at mid-supply, the boosted plates at the input plus 0.86 vdd and the bias near its running state, held only through the operating point. A 20 ns warm-up track ends at the first falling clk edge, and the six measured tracks start at 70 ns. That first sampling edge, from a guessed boost charge, lifted the discharge node 23 mV over vdd once, so the figures count from 30 ns.
- The control section uses `gt`, `lt` and `le`, and takes half of `v(vdd)[0]`.
- Each settling window ends at the clk edge that ends the track.
