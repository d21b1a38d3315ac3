# Core starting without its start-up branch

**What failed.** In the first cut the mirror gates had no decoupling. With the start-up branch disconnected, the core still reached its full current within the 1 us supply ramp at typ, so bias_startup could not show what the branch does.

**Cause.** With every node at zero and the supply ramping, the displacement current through the gate capacitances puts tens of nA into the core. At such currents both NMOS are in weak inversion and the loop gain is the width ratio of 4, so the current grows within a fraction of a microsecond.

**Fix.** nbias is decoupled to vss and pbias to vdd by 2 pF each, which keeps the mirror gates still against supply steps and kicks from the OTA. The gates now follow their own rails during the ramp. With the branch connected the core settles within 1% of its final current 0.24 to 0.86 us after full supply. With it disconnected it is still at 0.011 uA 20 us after a 1 us ramp at typ. Note that the zero-current state is not stable in the models: with the 100 us ramp the core starts from leakage before the ramp ends, with or without the branch.
