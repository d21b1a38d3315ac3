# stage_sine time step and tolerance

**What failed.** The first stage_sine deck, with a pulse clock and reltol 1e-3, stopped at slow_cold with 'timestep too small' on vdd_stage at 1.155 us, 5 ns after a sampling edge, where phi2 and the switch groups close. The same deck at reltol 1e-4 converged.

**Cause.** The same as in peak_residue (the note on its solver stops): after a failed step the step shrinks at the phi2 edge until ngspice gives up. A smooth sine leaves no breakpoint near that edge.

**Fix.** The bench clock is peak_residue's PWL, whose flat corners from 2.4 to 7 ns after the falling edge are breakpoints over the phi2 edge. stage_sine now runs at reltol 1e-3.

We checked the tolerance at slow_cold on the stage of commit f3c1e77 with the clock of b713ee8 (boosted plate switches of 4 um, strobe not yet delayed), 7 cycles in 15 conversions, with the deck's reltol line set to each value (`signoff sim signoff/stage.toml stage_sine --corner slow_cold -j 1`, extracted core):

| figure | reltol 1e-3 | reltol 1e-4 |
|---|---|---|
| code_error_lsb | 1.412 | 1.343 |
| residue_error_mv | 0.586 | 0.550 |
| tracking_error_mv | 26.89 | 26.70 |
| plate_lag_ns | -1.810 | -1.758 |
| sampling_delay_ns | -0.779 | -0.758 |
| peak_residue_vref | 0.4401 | 0.4402 |
| CPU | 2 min 17 s | 2 min 59 s |

The code error moves by 0.07 LSB and the tracking error by 0.2 mV, against limits of 2 LSB and 25.75 mV.
