# Weight of the held gain at a change of PN width

**What failed.** With the step counter restarted at 2^18 on a change of pn_wide, cal_bench read g_cal 0.22% low after switching to the wide mode and 0.40% high after switching back, and the Dout error rose to 1.4 LSB rms.

**Cause.** After the restart the held g_cal weighs as much as 2^18 weight units, about 2^16 conversions of a full-scale tone. The new updates then add noise of up to 2.3 / (2 sqrt(2^18)) = 0.22% one sigma before the counter grows again.

**Fix.** The restart value is 2^20, which bounds that noise at 0.11% one sigma. A mismatch between the normal and wide PN units moves the target by about 0.2%, and the restart still pulls g_cal there in about 2^21 conversions. The bench's 1% gain step with a change of width reads 0.11% after 2^21 conversions, where 0.5% would remain without the restart.
