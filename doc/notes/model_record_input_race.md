# Input of the record top one conversion early

**What failed.** The first tone record of the model had an SNDR of 43.7 dB, and its words differed from the ideal tone by 844 LSB rms. Against the tone one sample later they differed by 9 LSB rms.

**Cause.** The record top set the next input right after its wait on the falling edge, in the same time step in which the stage model samples Vi at that edge. The order of the two processes is free, so the stage took the next conversion's input.

**Fix.** Every bench top changes the input on the rising edge, 50 ns from the sampling instant, and reads dout on the falling edge, 50 ns from the edge that loads it. The record then read 64.0 dB and 0.86 LSB rms.
