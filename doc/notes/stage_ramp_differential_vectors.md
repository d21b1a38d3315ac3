# Differential vectors in the stage benches

**What failed.** A 24-minute stage_ramp run at typ ended with every residue and input reading 999.

**Cause.** With `save` limited to single nodes, ngspice's control language has no vector `v(vinp,vinn)`, so each `meas ... find v(vinp,vinn)` failed and left the sentinel in place. The post script refused the record, as it should.

**Fix.** The decks form `input_difference` and `residue_difference` with `let` after the transient and measure those. A ten-line deck on two resistors now tries each new control construct before a stage run.
