# Comparator threshold bench over its CPU target

**What failed.** The first comparator_threshold deck took 14 minutes of CPU for one run at typ, against a target of 20 s a sample.

**Cause.**
- The transient was started as `tran 10p`, and ngspice caps its internal step at the print step. Each 58 ns trial took 5900 time points.
- A plain bisection over +-64 mV takes 7 trials a comparator.

**Fix.**
- The print step and the largest step are 5 ns, so the 49 ns track phase takes a few steps and the edges set the step size.
- The input step and the end of the clear pulse of the operating point share the phi2 edge.
- A `stop when` on the comparator's ready ends each trial once it has decided.
- The search first halves +-16 mV around the nominal threshold and widens to +-64 mV only when the first search ends at a bound, so most comparators take 5 trials.

One sample now takes 34 s of CPU run alone, and the 30-sample run with two jobs took 21.5 CPU minutes (43 s a sample). Each sample is 20 trials of about 1.7 s, each about 210 time points on about 260 PSP devices. That is still over the 20 s target. The next saving would come from fewer devices a comparator, not from the deck.
