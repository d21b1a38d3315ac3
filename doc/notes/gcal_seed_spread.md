# Seeds of the g_cal record

**What failed.** Ten seeds of the 2^23-conversion record gave g_cal errors from 0.0726 to 0.0763%, a spread of 0.001% where the estimator's sigma is about 0.045%.

**Cause.** The seed set only the residue noise. The LFSR starts from its reset state and the tone from phase 0 in every record, and the product of the PN sequence with the tone's residue is most of the estimator's error, so every seed drew the same error.

**Fix.** The seed also sets the tone's starting phase, (7919 seed) mod M in steps of the record, so each seed pairs the PN sequence with another stretch of the tone. Thirty seeds then gave a mean of -0.004% and a sigma of 0.042%.
