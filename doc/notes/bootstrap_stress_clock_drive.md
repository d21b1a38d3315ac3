# Bootstrap stress with the clock from kit inverters

**What failed.** With phi1 and phi1_b from 100 ohm bench sources, bootstrap_stress read 1.3283 V at fast_cold. With the clocks from two sg13g2_inv_4, as clockgen drives them in the stage, it reads 1.3525 V, and the worst pair is gate to bulk of a switch while its channel is off. The project's row holds every terminal pair to 1.32 V.

**Cause.** The inverter edges are faster than the resistive source's, and the boosted gate overshoots as the switch turns off. This is not mended yet.

**Fix.** The bench now makes its clocks with clockgen itself, and clockgen holds phi1 and phi1_b inside the rails (note on the fourth attempt). The second attempt and its cause are in the note on bootstrap stress from the clock pins' own overshoot.
