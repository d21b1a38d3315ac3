# Bootstrap stress, fourth attempt

**What failed.** The project's 1.32 V row on every bootstrap device read 1.3525 V at fast_cold and 1.3727 V at slow_cold with 1.32 V after the third attempt, from the phi1 and phi1_b pins kicked past the rails. Since then the cell has four comparator plate switches (4 um / 0.3 um), and the old bench, with the plates left open, read 1.3777 V at fast_cold.

## What is adopted

- **Bench.** bootstrap_stress makes its clocks with clockgen from a bench clock through 50 ohm, as the stage does. Both bootstraps load the drawn core (Cs, Cf, the core's clock load and couplings, its bias, 0.5 pF on each output), the sub-DAC switches on a bench decision, which put Cs and Csh on the reference of the input's sign in phase 2, and four 0.21 pF plates a side on the ladder's taps through the comparators' tap switches in phase 2. Inputs step between 0.3/0.35 and 0.85/0.9 V between conversions. Every crossing into or out of inversion is interpolated between time points, and the solver's step is free up to 40 ps (note on the bench's start).
- **Shielded clock tracks.** In the core's channel, phi1 runs between vss shields, and phi1_b has one towards cf_p (layout/mdac_core.py). The couplings of phi1 to phi1_b (13.8 fF), of phi1 to phi2_b (13.6 fF) and of phi1_b to cf_p (13.4 fF) fell under 1 fF in the extracted core.
- **Split clock drive.** phi1 and phi1_b part one gate before their inv_4 drivers, an inv_1 on phi1's branch and an always-on transmission gate on phi1_b's, so the pins turn within 18 to 61 ps of each other. A 20 kohm rppd between the pins holds them inside the rails against their drivers' own kicks (note on the clock pins' own kicks), for 87 uW at 1.32 V. phi1 still falls 0.45 ns after phi1e at fast_cold.

## What was tried and not adopted

| change | bootstrap_stress | why not adopted |
|---|---|---|
| a weak PMOS holding the held gate a few mV over ground | removes a 1.3 to 2.6 mV dip | stage_ramp at typ stopped on vdd_stage at 353 ns; the row stays open for larger reasons, so the cell is unchanged |
| the six switches in an isolated well on the bottom plate, with the keeper | met at every corner | the kit's isolbox model stops stage_ramp at reltol 1e-3 |
| channels of 0.5 um (10 um switches) and 1 um (plate switches), with the keeper | 1.2890 V at slow_cold, 1.4158 V at slow_cold with 1.32 V, 1.4220 V at fast_cold | the boost fell to 0.68 vdd and the bottom plate dips at track start |

The notes on the gate below ground in hold and on the isolated well have the details.

## Figures

terminal_v_max (V), from `signoff sim signoff/stage.toml bootstrap_stress --corner CORNER -j 1`; the 1.32 V column from `--corner slow_cold --at vdd=1.32`. The first row is the old bench on the cells of commit e5d6581.

| version | typ | slow_hot | slow_cold | slow_cold, 1.32 V | fast_cold |
|---|---|---|---|---|---|
| before: old bench | 1.2460 | 1.2806 | 1.3141 | 1.3726 | 1.3777 |
| new bench and shielded core, old clock drive | 1.2907 | 1.3202 | 1.3590 | 1.3542 | 1.3426 |
| after: split clock drive | 1.2914 | 1.3211 | 1.3599 | 1.3548 | 1.3487 |
| adopted cells of commit 47c9d7b: 6 um plate switches, phi1 two gates after phi1e | 1.2796 | 1.3089 | 1.3482 | 1.3669 | 1.3667 |
| split clock drive, keeper, isolated well | 1.2000 | 1.0800 | 1.1511 | 1.3200 | 1.3200 |
| split clock drive, keeper, longer channels | not run | not run | 1.2890 | 1.4158 | 1.4220 |

After, in detail:

| figure | typ | slow_hot | slow_cold | slow_cold, 1.32 V | fast_cold |
|---|---|---|---|---|---|
| terminal_channel_v_max (V) | 1.2235 | 1.1081 | 1.1459 | 1.3458 | 1.3487 |
| gate_bulk_off_v_max (V) | 1.2914 | 1.3211 | 1.3599 | 1.3548 | 1.3200 |
| clock_outside_mv (old clock drive) | -9.4 (+13.2) | -13.8 (+12.6) | -12.6 (+15.1) | -6.7 (+15.3) | -7.4 (+13.1) |
| ron_low_ohm, ron_ohm, ron_overrange_ohm | 146, 168, 170 | 211, 250, 254 | 163, 197, 200 | 119, 135, 136 | 116, 129, 131 |
| settle_ns | 5.1 | 7.9 | 8.2 | 5.0 | 3.9 |
| input_kick_mv | 16 | 10 | 11 | 18 | 23 |
| phi1_lag_ns | 0.62 | 0.91 | 0.94 | 0.67 | 0.45 |

- At slow_hot and slow_cold the figure is the plate switches' gate-bulk voltage as their gate falls through vin + Vt at vin = 0.9 V, now interpolated; xmn_sample's is about 1.327 V at slow_cold. PSP gives Vt = 0.471 V and 0.436 V there (ss, 0 C, Vsb 0.9 V, scratch operating point).
- At fast_cold the figure is vdd to the connect node (xmp_release, xmn_follow_cascode), which dips 29 mV below ground as track starts. The clock pins stay 7.4 mV inside the rails at their worst, against 13.1 mV outside with the old drive, and the next pairs are vdd to the held gate, 1.3212 V, the dip that the keeper removed.

- With the plate switches widened from 4 to 6 um (note on the comparator design) the boosted gate carries about 30 fF more, and at fast_cold and at slow_cold with 1.32 V the connect node dips about 47 mV below ground as track starts: 1.3667 and 1.3669 V between vdd and connect. The plate switches' gate-bulk crossing at slow_cold reads 1.3482 V, and phi1 now falls 0.12 to 0.27 ns after phi1e (phi1_lag_ns).

## Why the row is still open

- With the switches' bulk on vss, the gate-bulk voltage at the instant their channel disappears is vin + Vt(Vsb = vin), so at 1.2 Vref overrange the row asks for Vt under 0.42 V at ss and 0 C. The kit's lv NMOS reaches that only at L = 0.5 um (10 um wide) and about 1 um (4 um wide). Those channels need a larger boost capacitor and a turn-on that holds the bottom plate with 2.3 times the gate charge, a redesign of the cell's turn-on that this attempt did not make. The same work would have to hold the connect node over ground at fast_cold.
- The isolated well removes the crossing, and with it the cell meets the row at every corner, but the kit's isolbox model stops the whole-stage transients at their tolerance.

We did not show that no circuit on a 1.32 V supply can meet the row: each blocker above is a simulator stop or a turn-on redesign, not a limit of the supply. The row stays in signoff/pending.

## Other checks

- `signoff run signoff/mdac_core.toml -j 2` with the shielded core: SIGNOFF PASS, DRC no violation, LVS 171 devices and 27 ports match, 205.7 um by 156.6 um (was 155.1 um).
- `signoff sim signoff/stage.toml ota_loop --corner slow_cold -j 1` with the shielded core: phase margin 73.3 deg, common-mode phase margin 82.5 deg (73.7 and 81.5 deg worst in the README's whole run).
- `signoff sim signoff/stage.toml stage_ramp --corner CORNER -j 1` stops now and then with 'Timestep too small' on vdd_stage, the stop of the note on stage_ramp's time step, which the split drive moves but does not cause. With the cells of e5d6581 and the core before the shields, a copy of the typ deck stopped at 153.5 ns. With the adopted cells typ converted (0.425 LSB, 0.131 mV, 0.628 mW, against 0.40 LSB and 0.559 mW in the README's whole run of 16fec16; the resistor between the pins takes about 70 uW) and fast_cold stopped at 601.5 ns. With the old clock drive and the shielded core, fast_cold converted (0.334 LSB, 0.0746 mV, 0.727 mW) and typ stopped at 353.6 ns. No corner of stage_ramp was run with both converting, and slow_hot and slow_cold were not run.
- CPU of bootstrap_stress: 52 to 71 s of user time a run, 57 to 68 s before, two runs at once on a shared machine; the bench simulates about twice the devices on a quarter of the time points.
