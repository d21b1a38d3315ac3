# Operating point stuck at zero current

**What failed.** Once iota drove the OTA instead of a single diode, the operating point of bias_startup failed at slow_hot and slow_cold (gmin and source stepping failed, singular matrix near the OTA's divider) and returned 0.0002 to 0.0009 uA. settle_us then read nan at both corners although the transients ended at 18.2 and 14.0 uA.

**Cause.** In its amplify state the OTA's CMFB sense and refresh caps leave nodes with no DC path.

**Fix.** The deck sets rshunt = 1e12, 1 TOhm from every node to ground (1 pA per volt). The operating point now agrees with the end of both transients to within 0.01% at every corner. The deck also refuses an operating point under 1 uA and prints settle_us = nan for it.
