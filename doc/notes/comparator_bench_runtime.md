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

**Second fix.** The 30-sample run still took 43 CPU-minutes in the whole sign-off run, with eight runs sharing the cores, which left no room for the model and the calibration benches. Every trial simulated all four comparators to decide one of them.
- Each comparator now has its own input pair, with the same 100 ohm source impedance and 1 pF load as before, so one trial takes a bisection step for all four. A sample takes about 6 trials instead of about 20.
- The trial runs to its fixed end at 58.4 ns. The `stop when` on one comparator's ready no longer fits four searches.
- The three added input networks follow the comparators in the deck. Each mismatch sample then draws the same values for the same devices as the old deck, and the first four samples gave the same thresholds to the bit.
- The 30 samples took 9.5 CPU-minutes alone with two jobs, and 11.6 minutes of wall time in all in the sign-off run of 16fec16. Three of the four sigmas read as before; the -Vref/4 one reads 4.68 in place of 4.64 mV.

**Third change.** The plates now track through the bootstrap's plate switches, so each input pair of the bench drives its comparator through a bootstrap pair, and the stage's clock generator makes the clocks. The bench grew from about 260 to about 480 transistors, and a trial from about 210 to about 460 time points, most of them at the clock generator's edges and the boost. One sample at typ took 9.4 s of CPU before and 36 s after (`signoff sim signoff/stage.toml comparator_threshold --corner typ --samples 4 -j 1`, 143 s for four samples; `--samples 2` on the previous tree, 18.9 s for two). The 30 samples of CI will take about 18 CPU-minutes in place of about 5 run alone.
- The search starts +-16 mV around the nominal threshold moved out by 3.6%, where the plate switches' pedestal puts it at typ. Centred on the nominal threshold, most comparators widened their search, and a sample took 10 to 11 trials in place of 5 to 6.
- The deck runs at reltol 1e-3, which halves the time again (89 s for the same four samples, against 161 s for the same deck at 1e-4 with other runs on the machine). It moved 6 of the 16 thresholds by one 1 mV step, the search's own resolution, which we accept to pay for stage_sine in CI's CPU budget.
- The model bench's threshold_trial (model/decks/threshold_trial.sp) has the same bench and centres its first bracket the same way: 6 rounds and 42.6 s of CPU at typ (`signoff sim signoff/stage.toml model --corner typ -j 1`). Centred on the nominal threshold it took 14 rounds and 109.5 s.
