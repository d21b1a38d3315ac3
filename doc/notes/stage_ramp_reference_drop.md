# Residue error from the bench reference drop

**What failed.** The first complete stage_ramp run at typ read a residue error of 1.2 mV and a code error of 2.68 LSB, against the specification's 0.5 mV and 2 LSB.

**Cause.** The error grew with the number of DAC and shift steps in each point: about 0.6 mV for D = +-1 and 1.2 mV for D = S = +-1. The ladder draws 62.5 uA through each 5 ohm bench reference lead, so the reference at the stage's pins was 0.62 mV short of 0.5 V, and the ideal transfer was computed with 0.5 V.

**Fix.** The benches record vrefp - vrefn at the stage's pins for each conversion, and the measurement code takes the transfer, the backend LSB and the peak against that value. With the recorded reference, the same run reads 0.041 mV, and the signoff run reads 0.043 mV and 0.31 LSB at typ.
