# Plate switch pedestal moves the thresholds outward

**What failed.** With the plates on the bootstrap's NMOS plate switches (6 um / 0.3 um into the 200 fF plate), a nominal comparator_threshold run at typ put the thresholds at -13, -4, +5 and +14 mV (1 mV steps) from -3Vref/4, -Vref/4, +Vref/4 and +3Vref/4, all outward. The transmission gates before had them 0.5 to 2.5 mV inward.

**Cause.** As the boosted gate falls, each plate drops by a pedestal that grows with its input. The plate tracking study (design/plate_study/plate_tracking.sp) holds each side at a level, opens the plates at the sampling edge and reads plate - vin as the strobe rises:

| input | typ | slow_hot | slow_cold | fast_cold | transmission gate, typ |
|---|---|---|---|---|---|
| 0.3 V | -14.7 mV | -10.6 mV | -12.5 mV | -17.1 mV | +0.6 mV |
| 0.6 V | -27.2 mV | -21.4 mV | -23.0 mV | -31.9 mV | +2.0 mV |
| 0.9 V | -35.0 mV | -26.6 mV | -27.6 mV | -43.1 mV | +3.2 mV |

Each column is `signoff sim design/plate_study/plate_study.toml plate_tracking --corner C -j 1`. The slope, 2.5% (slow_cold) to 4.6% (fast_cold) of the input, is mostly the gate's overlap and weak-inversion capacitance taking the rest of the gate swing, from vin + Vt down to ground, after the switch has opened. The channel charge alone would move the other way, since the higher input has the higher threshold. Between the two sides of a +-3Vref/4 comparator (inputs 375 mV apart) the pedestals differ by 13.7 mV at typ, which the comparator reads as input; the common mode, -23 to -32 mV at mid-scale, only lowers the StrongARM's gates.

**What we did.** Sizing cannot remove it. The pedestal scales with the switch width over the plate capacitance and the plate's time constant with its inverse, and the time constant must stay within the MDAC sampler's. At 6 um and 200 fF the plate's time constant is 0.83 to 0.91 of the sampler's, so a narrower switch or a larger plate would gain at most 10%. We keep 6 um and 200 fF, and count the shift where it matters: stage_sine's tracking figure now fits a gain error beside the offset and the lag, and takes the error at each comparator's own threshold.

**Open.** Two ways would cancel most of it, and both change a block's topology, so neither is built:
- a capacitor of about the switch's overlap capacitance from each side's boosted gate to the other side's four plates, which makes the feedthrough common mode (the bootstrap would export its boosted gate);
- ladder taps scaled by the pedestal's slope, which varies from 2.5% to 4.6% over the corners and so leaves about 4 mV at +-3Vref/4.
