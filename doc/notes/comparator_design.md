# Comparator design

Each of the four comparators subtracts its threshold on capacitors ahead of a StrongARM, so every input pair decides at balance with both gates near vcm. A 152 fF threshold capacitor per side has its top plate on a StrongARM gate and its bottom plate (the plate) switched between a ladder tap and the input. In phi2 the gates are reset to vcm while the plates sit on tapp and tapn. In phi1 each plate follows its side of the input through a plate switch of the input bootstrap, on the same boosted gate as the Cs and Cf sampling switches, so at the end of phi1 the gate difference is (vinp - vinn) - (tapp - tapn), scaled by 0.92. Every side of every comparator is then within a few mV of vcm at its own threshold, so the capacitor ratio plays no part in the threshold.

The plates used to follow the input through 1 um / 2 um transmission gates of the comparator on phi1. At slow_cold those gates tracked with time constants of 0.5 to 11 ns over 0.3 to 0.9 V, and the comparators decided on a 4.7 MHz full-scale sine as it was 2.8 ns before the MDAC's sampling instant. The bootstrap's switches track within the MDAC sampler's time constant at every level and corner (see Results).

We reset the gates to vcm because it is already at every comparator and gives the NMOS pair 0.45 V or more of VGS at 1.08 V.

## Ports

| port | direction | function |
|---|---|---|
| plate_p, plate_n | in | threshold capacitor bottom plates: driven by the bootstrap's plate switch k of each side in phi1, floating from the sampling edge to phi2 |
| tapp, tapn | in | ladder taps, one 0.35 pF plate load a side at the start of phi2 |
| vcm | in | gate reset level |
| phi2, phi2_b | in | gates reset, plates on the taps |
| strobe | in | StrongARM evaluates while high and not ready |
| clear | in | clears out, out_b and ready |
| out | out | 1 when the plates' difference exceeds (tapp - tapn) at the strobe |
| out_b | out | 1 for the opposite decision |
| ready | out | 1 once out or out_b is set |
| vdd, vss | supply | |

The bootstrap (cells/bootstrap.spice) carries the plate switches: ports `vin outs outf plate0 plate1 plate2 plate3 phi1 phi1_b vdd vss`. cells/stage.spice wires plate k of each side to comparator k. out and out_b are both low from clear until the decision, and exactly one of them is high while ready is high. They hold until the next clear.

## Operation

Times are after the falling clk edge.

- phi2 high: the gates are reset to vcm and the plates sit on the taps. The tap switches follow phi2 through two inverters.
- phi2 falls: the gates float, then the tap switches open. phi1 rises and the boosted gates connect the plates to the input.
- phi1e falls (+0.41 ns at slow_cold, +0.16 ns at fast_cold, stage_sine of 47c9d7b): the MDAC samples on its top plates. phi1 follows two gates later (+0.68 and +0.28 ns).
- phi1 falls, and the boosted gates fall: each plate switch opens as its gate passes vin + Vt, 1.3 to 1.9 ns after phi1e, latest at the lowest input. The plates float on 200 fF each.
- strobe rises (+2.65 ns at slow_cold, +1.27 ns at fast_cold, stage_sine of 47c9d7b): the StrongARM evaluates. The kickback only moves the floating plates and gates and never reaches the input, the taps or the other comparators.
- The first side to fall sets its SR latch through a NOR buffer, which also locks the other side out. ready rises and pulls the StrongARM back to reset. phi2 then resets the gates, at least 1.3 ns after the last decision at slow_cold and 0.94 ns at fast_cold.

## Sizing

| devices | size | reason |
|---|---|---|
| input pair | 8 um / 0.3 um | 2.5 mV Pelgrom sigma a device (3.9 mV um), gm/ID 10 at L 0.3 um (mos_typ) |
| latch NMOS, PMOS | 2 / 0.2 um, 2 / 0.15 um | offset divided by the pair gain, common-mode dip held near vdd/2 |
| threshold capacitor | 10 x 10 um, 152 fF | 8% loss against 14 fF of gate load |
| plate capacitor | 11.5 x 11.5 um, 200 fF | takes up the kickback and the pedestal; with the 6 um switch its time constant is within the sampler's |
| plate switch (bootstrap) | 6 um / 0.3 um NMOS on the boosted gate | time constant 0.83 to 0.91 of xmn_sample's at every level and corner; 4 um gave up to 1.38 at slow_cold |
| tap switches | 2 / 4 um | 10 kohm at 0.54 V (mos_ss), 13 time constants in phi2 |
| gate reset | 0.5 / 1 um | 25 kohm at vcm (mos_ss), 11 time constants in phi2 |
| strobe delay (clockgen) | 8 kohm rppd, 152 fF | strobe at least 0.27 ns after every plate switch has opened |

The pedestal and the time constant both scale with the switch width over the plate capacitance, in opposite directions. The time constant must stay within the MDAC sampler's, which leaves 10% at most to win on the pedestal by sizing, so we keep 6 um and 200 fF (the note on the plate switch pedestal). The four switches add 47 to 100 fF to each boosted gate, one and a half times what 4 um would.

## Results

**Plate tracking.** `make plate-study` runs design/plate_study/plate_tracking.sp at each corner (`signoff sim design/plate_study/plate_study.toml plate_tracking --corner C`). Each side of a bootstrap pair, through the stage fixture's 50 ohm, holds a level, steps by 10 mV in a long track phase, and we take the time constant as the area between input and output over the step (the lag behind a slow ramp). The sampler is xmn_sample into a 0.5 pF Cs bottom plate with its top plate held; the plate drives a comparator. The previous transmission gate (cells/comparator.spice of eec4590) drives a comparator from its own input in the same run. slow_cold, p side:

| input | previous transmission gate | plate switch, 6 um | MDAC sampler | plate / sampler |
|---|---|---|---|---|
| 0.3 V | 0.82 ns | 0.082 ns | 0.095 ns | 0.86 |
| 0.4 V | 2.02 ns | 0.083 ns | 0.097 ns | 0.86 |
| 0.5 V | 10.75 ns | 0.069 ns | 0.083 ns | 0.83 |
| 0.6 V | 5.60 ns | 0.087 ns | 0.101 ns | 0.86 |
| 0.7 V | 1.50 ns | 0.077 ns | 0.091 ns | 0.85 |
| 0.8 V | 0.78 ns | 0.101 ns | 0.115 ns | 0.88 |
| 0.9 V | 0.50 ns | 0.091 ns | 0.106 ns | 0.86 |

The n side reads the same within 0.02 in the ratio. Over both sides and every level the ratio is 0.85 to 0.87 at typ, 0.83 to 0.88 at slow_cold, 0.86 to 0.91 at fast_cold and 0.85 to 0.89 at slow_hot. The area carries some numerical noise (the absolute time constants scatter by about 15% between neighbouring levels), which the sampler and the plate share, so the ratio is steadier. With 4 um the ratio was 1.27 to 1.38 at slow_cold.

**Pedestal.** As the plate switch opens, each plate drops by 12 to 43 mV, more at higher input (the note on the plate switch pedestal). The previous transmission gate gave +0.4 to +3.9 mV.

**Thresholds.** comparator_threshold finds each threshold by bisection to 1 mV, each comparator on its own input pair through 100 ohm and a bootstrap pair, clocked by the stage's clock generator. Errors are from the nominal +-125 and +-375 mV.

| run | vth_m3_mv | vth_m1_mv | vth_p1_mv | vth_p3_mv | decision_ns |
|---|---|---|---|---|---|
| typ, nominal, transmission gates (sign-off run of 16fec16) | 2.5 | 0.5 | -0.5 | -2.5 | 1.65 |
| typ, nominal | -13 | -4 | 5 | 14 | 3.03 |
| typ, 4 samples, mean | -11.0 | -4.25 | 5.75 | 16.0 | 2.92 to 3.03 |
| typ, 4 samples, sigma | 5.83 | 4.19 | 4.35 | 6.78 | |
| typ, 30 samples, sigma, transmission gates (16fec16) | 4.54 | 4.68 | 4.45 | 4.72 | |
| typ, model bench's threshold_trial, 0.25 mV steps | -13.9 | -4.9 | 4.9 | 13.9 | |
| typ, 30 samples, sigma (sign-off run of 594d1b6, reltol 1e-3) | 3.61 | 4.29 | 3.97 | 3.95 | |

The nominal run is `signoff sim signoff/stage.toml comparator_threshold --corner typ --samples 0 -j 1`, the samples `--samples 4`, and the model row `signoff sim signoff/stage.toml model --corner typ -j 1` (6 rounds, 42.6 s of CPU; sndr 63.48 dB, gcal 0.0067%, model_gain 0.0067%). The thresholds move outward by 3.6% of their level, the plate switches' pedestal. Four samples say little about the sigma; the 30 samples of the sign-off run of 594d1b6 read 3.61 to 4.29 mV. decision_ns runs from the falling clk edge to ready, for the slowest trial 0.5 to 1.5 mV from the threshold, and grew with the later strobe. The bench also prints phi2_after_decision_ns, the least time from any comparator's ready to phi2 over all trials: 0.79 to 0.91 ns at typ.

**Whole stage.** stage_sine converts a -0.5 dBFS 4.706 MHz sine, 8 cycles in 17 conversions, and fits each comparator's plate difference at the strobe as vin times (1 + gain error) plus an offset, less its lag times the input's slope at phi1e; tracking_error_mv is the largest error this leaves at a comparator's own threshold. Each run is `signoff sim signoff/stage.toml stage_sine --corner C -j 1`. The previous comparator ran on a scratch copy of eec4590 with the same bench (plate nets renamed), and its tracking figure is recomputed with the gain term.

| corner | design | tracking_error_mv (limit 25.75) | plate_lag_ns | decision_error_mv | peak_residue_vref (0.8) | code_error_lsb (2) |
|---|---|---|---|---|---|---|
| slow_cold | transmission gates | 44.73 | 2.83 | 17.20 | 0.649 | 1.446 |
| slow_cold | plate switches | 20.46 | -1.14 | 0 | 0.637 | 1.543 |
| typ | plate switches | 21.37 | -0.83 | 0 | 0.625 | 0.811 |
| slow_hot | plate switches | 20.95 | -1.15 | 19.55 | 0.730 | 1.362 |
| fast_cold | plate switches | 23.38 | -0.67 | 21.37 | 0.721 | 1.049 |

The rows above come from the bench's first version: 8 cycles in 17 conversions at reltol 1e-4, with the lag taken against the input at phi1e, and the clock generator before phi1 moved. The bench now takes the lag against the sample that the MDAC holds (its fitted sampling delay, 0.30 to 0.83 ns before phi1e), converts 7 cycles in 15 conversions at reltol 1e-3, and phi1 falls two gates after phi1e, 0.12 to 0.28 ns, in place of four gates and an RC (the note on the stage_sine time step, the README). On commit 47c9d7b, whose stage_sine figures the sign-off run of dd9f129 repeats:

| corner | tracking_error_mv (limit 25.75) | plate_lag_ns | sampling_delay_ns | decision_error_mv | peak_residue_vref | code_error_lsb |
|---|---|---|---|---|---|---|
| typ | 21.89 | -0.94 | -0.45 | 14.71 | 0.623 | 0.740 |
| slow_hot | 25.01 | -1.51 | -0.83 | 16.70 | 0.442 | 0.839 |
| slow_cold | 23.98 | -1.44 | -0.79 | 16.38 | 0.441 | 1.233 |
| fast_cold | 22.84 | -0.71 | -0.30 | 13.95 | 0.627 | 1.130 |

With phi1 four gates and an RC after phi1e the same bench read 32.9 mV at slow_cold (plate lag -2.06 ns), and with the RC removed 27.2 mV (-1.67 ns).

The lag is now negative: the plates open 1.3 to 1.9 ns after the MDAC's sampling instant (phi1e) and track within 0.1 ns, so the comparators see a slightly newer input than the MDAC holds. At +-Vref/4, where the sine is steepest, that skew gives 10 to 17 mV; at +-3Vref/4 the pedestal gives 9.5 mV (slow_cold) to 17 mV (fast_cold), which sets the fast_cold figure.

**Strobe.** `signoff sim design/plate_study/plate_study.toml strobe_timing --corner C` converts the same sine on the whole stage and reads, for each conversion and side, when the boosted gate falls through vin + Vt and when the strobe passes half supply, both by interpolation (the note on the strobe while the plates tracked). The strobe follows the last plate switch by 0.88 ns at slow_cold and 0.27 ns at fast_cold. Those runs came before phi1 moved to two gates after phi1e and before the split phi1 drivers; the study was not run again on the final clock generator, where the strobe and the boosted gates both follow phi1.

## Limits

- The pedestal of the NMOS plate switches moves the thresholds outward by 2.5% to 4.6% of their level. Cancelling it needs a change of topology (the note on the plate switch pedestal).
- The plates open after the MDAC's top plates, 1.3 to 1.9 ns later, which the boosted gate's timing sets. This skew, not the tracking, now sets most of the tracking figure.
- One sample of comparator_threshold takes 36 s of CPU against 9.4 s before (the note on the comparator threshold bench's CPU time).
