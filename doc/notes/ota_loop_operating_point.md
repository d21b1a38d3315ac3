# ota_loop operating point

**What failed.**
- The first bench stopped in its transient with "Timestep too small; initial timepoint: trouble with node vdd".
- Without that transient the next-stage bootstraps sat at a gate of vdd instead of vout plus the boost, and the load looked lighter than it is.
- The first point of the DC gain sweep came back with the summing nodes 16 mV apart, which read as 33 dB of gain.

**Cause.**
- The 1 TH inductors that hold the charge-held nodes at DC cannot be stepped by the transient solver.
- A tracking bootstrap's boosted gate has no DC path, so an operating point leaves it at vdd.
- The first point of a DC sweep can settle before the hold inductors bring the summing nodes onto the swept level.

**Fix.**
- The bench cuts the hold inductors to 1 uH for the boost transient and restores 1 TH before the operating point and the AC runs.
- A spare bootstrap is clocked once, and its measured boost holds the two next-stage gates through the inductors.
- Sweep points whose summing nodes are off the swept level by more than 0.1 uV are left out of the gain.
