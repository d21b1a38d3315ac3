# stage_ramp stopped short of the thresholds

**What failed.** stage_ramp placed its threshold points 10 mV inside each region, so the largest ideal residue it exercised was 0.2925 V, not the 5Vref/8 = 0.3125 V that a point at a threshold with the adverse PN sign reaches. The runs read 0.2931 V at most.

**Cause.** The points were chosen before the comparators' systematic errors were measured, with a round margin.

**Fix.** benches/stimulus.py keeps the 16 points and their order and moves the eight threshold points (`make stimulus` regenerates benches/stage_ramp_stimulus.spice). Once the comparator plates moved onto the bootstrap's plate switches, their turn-off pedestal moved every threshold outward by 2.5% (slow_cold) to 4.6% (fast_cold) of its level (note on the plate switch pedestal), so no fixed point sits at a threshold's edge at every corner. Each threshold now has an inner point 2 mV inside the least moved threshold and an outer point 2 mV beyond the most moved one:

| threshold | outer point, PN | inner point, PN |
|---|---|---|
| -3Vref/4 | -0.3942 V, +1 | -0.3824 V, -1 |
| -Vref/4 | -0.1328 V, +1 | -0.1261 V, -1 |
| +Vref/4 | +0.1328 V, -1 | +0.1261 V, +1 |
| +3Vref/4 | +0.3942 V, -1 | +0.3824 V, +1 |

- The inner points of +-3Vref/4 take the residue to 0.328 V with the adverse PN, past 5Vref/8 (0.3125 V), at every corner.
- At slow_cold the +-Vref/4 thresholds moved out by less than the 2.5% assumed, so the +-0.1261 V points converted in the outer region (residue 0.185 V). Every other point decided on the expected side at every corner.

| corner | code_error_lsb | residue_error_mv | largest residue (V) | CPU (s) |
|---|---|---|---|---|
| typ | 0.435 | 0.134 | 0.328 | 115 |
| slow_hot | 0.296 | 0.096 | 0.328 | 111 |
| slow_cold | 0.586 | 0.205 | 0.328 | 125 |
| fast_cold | 0.246 | 0.075 | 0.328 | 117 |

These are `signoff sim signoff/stage.toml stage_ramp --corner C -j 1` on commit 7aa6b53, extracted core, four runs at once. The first version of this fix put the points 2 mV outside and 6 mV inside the nominal thresholds, when the comparators' systematic errors were 0.5 to 3.5 mV toward mid-scale; with the pedestal those outer points converted in the inner regions and the largest residue fell to 0.301 V, which is why they moved again.

The new points stopped the transient at reltol 1e-3 with 'timestep too small' on vdd_stage at slow_hot (0.955 us, 5.0 ns after the sampling edge of the -0.127 V point) and at slow_cold (1.403 us, 3.1 ns after a rising clk edge). Both stops fell at phi2 edges, where the stops of peak_residue fell; we did not trace why the new points bring them. As in peak_residue, the bench clock is a PWL with flat corners every 0.4 ns from 2.4 to 6.8 ns after each edge, whose breakpoints keep the step short over the phi2 edges; the edges themselves are where the pulse put them. Corners every 0.2 ns also passed slow_hot and slow_cold, with 25% more time points than these. The note on the timestep stop at reltol 1e-3 has the tolerance comparison.

**Figures of the first version** (points 2 mV outside and 6 mV inside the nominal thresholds, on the comparators before the plate switches). `signoff sim signoff/stage.toml stage_ramp --corner C -j 1`, on the extracted core. Before is the deck of commit 35dad86 in a scratch configuration (the same deck with the old stimulus); CPU is user time of the whole command on this shared machine, where two runs of one deck at slow_cold took 104 and 157 s; a second figure is a second run.

| corner | code_error_lsb, before | after | residue_error_mv, before | after | largest residue (V), before | after | CPU (s), before | after | time points, before | after |
|---|---|---|---|---|---|---|---|---|---|---|
| typ | 0.397 | 0.404 | 0.122 | 0.125 | 0.293 | 0.308 | 114, 122 | 137 | 5336 | 6863 |
| slow_hot | 0.325 | 0.366 | 0.079 | 0.080 | 0.293 | 0.308 | 112 | 105 | 5100 | 6636 |
| slow_cold | 0.494 | 0.442 | 0.161 | 0.174 | 0.293 | 0.308 | 137 | 157, 104 | 5259 | 6730 |
| fast_cold | 0.280 | 0.309 | 0.076 | 0.078 | 0.293 | 0.308 | 127, 115 | 122 | 5408 | 6931 |

The function rows (2 LSB) and the residue_error row (0.5 mV) hold at every corner. The conversions are the same 19, but the breakpoints add 24 to 32% time points. In the runs made side by side the CPU rose by 6% at fast_cold (115 to 122 s) and 12% at typ (122 to 137 s); without the breakpoints the deck does not finish at slow_hot and slow_cold.
