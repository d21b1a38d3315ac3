# OTA gain short of 74 dB

**What failed.** The first cut had a plain common-source output stage and short cascodes (PMOS 0.3 um, NMOS 0.5 um). In place it gave 71 dB at typ, with 44 to 47 dB from the first stage and 25 to 27 dB from the second, against the 74 dB aim over the swing.

**Cause.** With the input at 0.3 V the telescopic first stage has about 0.75 V from the tail node to ground for four devices. Each got 0.15 to 0.2 V, so the input pair ran at gm/gds near 15 (0.92 mS against 59 uS) and the NMOS cascode near 16.

**Fix.**
- We cascoded the output stage from the first-stage cascode bias, which added about 10 dB.
- PMOS cascodes went to L = 0.5 um and NMOS cascodes and loads to L = 1 um, for about 2 dB more.
- A wider drive device (32 um) lowered the Miller node by 40 mV, which gave the PMOS cascode back its VSD.

The gain over +-0.2 V a side is now 81.5 to 87.8 dB across the four corners.
