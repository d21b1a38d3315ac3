# Peak-residue conversions at the bracket edge

**What failed.** In a two-sample peak_residue run at typ, two of the 16 conversions (one in each sample, both in the wide-PN pass) landed in the neighbouring region. For example, sample 1 converted at -0.129 V, the upper edge of the -Vref/4 bracket, and read +0.149 V where about -0.35 V was expected, so the adverse residue was never measured there.

**Cause.** The search brackets each threshold to 1 mV. A decision taken exactly at a bracket edge moved with the previous cycle's input by about a millivolt, so the same input fell on the other side in a later cycle.

**Fix.** Each threshold is now converted 1 mV outside its bracket, on the side where the threshold error makes the residue largest. This understates the peak by at most 3 mV of residue (0.006 Vref). In the whole `.ci/run` on the schematic stage that README commit 596e119 reports (57 minutes on 8 cores, SIGNOFF OPEN), all 20 samples converted on the intended side, and the worst peak was 0.669 Vref (sample 16, schematic). Later runs on the extracted core are in the README.
