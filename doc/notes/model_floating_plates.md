# Model decks with floating plate switches

**What failed.** The model bench stopped at typ in sampling_noise.sp: dynamic and true gmin stepping, source stepping and the transient operating point all failed. It failed the same way with 4 um plate switches, so the plate ports that the bootstraps gained, and not their size, caused it.

**Cause.** The deck takes its operating point in track, where the next stage's bootstraps are open. Their plate ports were left on nets of their own, eight nodes with no capacitance and no DC path but the 1 TOhm shunt. amplify_fixture.spice had the same for the input bootstraps, which are open in phi2.

**Fix.** In both decks the plate ports of a bootstrap whose plates drive nothing are tied to its own input. The plate switches then carry no current but still load the boosted gate as in a stage.
