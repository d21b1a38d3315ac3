# Model parameters from the transistors

`model/parameters.py` measures the parameters of the real-number model at one corner and writes them to `parameters.txt` in the run folder, one `name value` pair a line in SI units. It runs as a signoff command bench from the project root. Its decks, in `model/decks/`, include the corner's header and the bench netlist (every leaf block, the MDAC core as Magic extracts it), and each runs in one ngspice thread. The script runs the whole-stage transient beside the other decks, so it uses two cores.

| deck | state of the circuit | what it gives |
|---|---|---|
| `amplify_gain.sp` | amplify phase, `amplify_fixture.spice` | OTA offset and gain A over +-0.45 V of differential output |
| `capacitance.sp` | top plates open, every plate and summing node held by a source | Cs, Cf, Csh, Cpn, Cp of each side |
| `amplify_noise.sp` | amplify phase, `amplify_fixture.spice` | output noise of the amplify phase, by device |
| `sampling_noise.sp` | track phase | charge noise that the top plates hold as they open, by device |
| `threshold_trial.sp` | one conversion of the four comparators through the ladder | one decision each, run once per bisection round |
| `stage_gain.sp` | whole stage with `benches/stage_fixture.spice` | `conversions.txt`, four measured conversions |

The fixtures take the stage's own sub-DAC, shift and PN switches and wire loads from `cells/stage.spice` at run time (`stage_switches.spice` in the run folder), and the kit cells that the stage fixture needs and the netlist lacks from the kit's `sg13g2_stdcell` netlist (tiehi, tielo and buf_1). The bench's own resistors are noiseless (`noisy=0`).

The script exits non-zero when ngspice reports an error, when a deck did not write its result (each result file is removed before its deck runs), when a figure is missing or not finite, and when an operating point is not the working one: outputs more than 50 mV from vcm or off balance, vcmi more than 30 mV from vcm/2, summing nodes off their level, an input switch whose gate is not boosted, a comparator that did not decide, or a whole-stage run whose common modes `measure/transfer.py` rejects.

## How each parameter is measured

- **cs, cf, csh, cpn_normal, cpn_wide.** Both plates of a group are driven at 1 MHz, the p plate in phase and the n plate 90 degrees ahead, while sources hold each summing node at vcmi and read its current. A side's value is its own plate less the other side's plate, since the two move apart in the differential half circuit. The values include the wiring between each summing node and its own plates (about 5.2 fF a group on the drawn core) and the 0.35 fF that each summing node has to the other side's plates. The flip switches are open (phi2 low), because with them closed a drive on a Cf plate moves the OTA's inner nodes through its Miller capacitors and reads about 3 fF that the settled amplify phase does not see. The OTA sits in its reset (phi1 high) so that it needs no balance.
- **cp.** The summing nodes are driven +-0.5 V with every plate held; the capacitance of each side less its five plates is Cp. It holds the OTA input, the top-plate switch, the wiring to vss and twice the 27.6 fF between the summing nodes. Cp moves the gain only through b, and 10% of Cp moves it by less than 0.001%.
- **ota_gain_k.** The summing nodes are held through 1 TH inductors at vcmi plus and minus a level. A servo sets the level for a differential output, and DC sweeps of its target walk the output from the balance to +0.5 V and to -0.5 V in 5 mV steps, reading the OTA's input at every point. `ota_gain_k` is the secant gain -V / (Vx(V) - Vx(0)) at the nine outputs from -0.4 V to +0.4 V, which is the A of Vres = a [...] with the offset left out. The incremental gain and the offset are written beside it.
- **threshold_m3 .. threshold_p3.** Four comparators with their own inputs share one ladder, with the references through the stage fixture's 5 ohm. Each side of each input drives its comparator's plate through a bootstrap's plate switch, and the stage's clock generator makes the clocks, as in comparator_threshold. Each round is one conversion of all four at their own levels. Each threshold is halved from +-8 mV around its nominal value moved out by 3.6%, where the plate switches' pedestal puts it at typ, to 0.25 mV in six rounds, and a search that ends at a bound it never left is widened once to +-64 mV. The value written is the middle of the last bracket.
- **noise_residue_rms, noise_input_rms.** An estimate from two `.noise` runs, written with `noise_is_estimate 1`:
  - Amplify phase: the output is the differential voltage on the next stage's sampling plates, so it is what that stage holds. The next stage's own switches are left out, as their noise is that stage's kT/C. The gate-current shot noise is left out too: the summing nodes float in the AC analysis and integrate it into a 1/f^2 rise below 1 kHz, where in the stage they are reset every cycle.
  - Track phase: a behavioural source reads (Ctot (Vsump - Vsumn) - sum Ci (Vi_p - Vi_n)) / Cf from the measured capacitances, the charge that the top plates hold when they open, and the amplify phase multiplies it by a.
  - Both spectra are integrated from 1 kHz to 10 GHz. A record of the model sees slower noise as an offset, and the top plates open in about 0.1 ns, so neither phase holds noise above 10 GHz. Above it the sampled spectrum is mostly the input pair's induced gate noise, which adds 10% to 1 THz.
  - The sampled part is checked against its thermal-equilibrium value sqrt(2 k T Ctot) / Cf (`noise_sampling_equipartition_rms`), and the run fails beyond -20% or +25%. The two agree within 6% at every corner.
  - `noise_contributions.txt` in the run folder ranks the devices.
- **vref** is the corner's 0.5 V. `vref_at_pins` is the mean reference at the stage's pins in the whole-stage run, 0.12% low from the ladder's 62.5 uA in the 5 ohm bench leads. The model must take that value, or the recorded reference of each conversion, when its gain is compared with the transistors': with 0.5 V the equation's fitted gain on the conversions at typ reads 0.026% higher.

## Whole-stage run and stage gain

`stage_gain.sp` is stage_ramp with its own stimulus: two warm-up conversions at mid-scale, then Vi = +0.365, -0.365, +0.135 and -0.135 V with P = +1, -1, -1, +1, the ends of regions 4 and 2 with the PN sign that drives the residue outward. It writes `conversions.txt` in stage_ramp's columns, and `measure/stage_ramp.py` fits the stage gain from it (`stage_gain_transistor`). A copy with these four points run twice after the warm-up read the same residues within 2 uV at typ, so two warm-up conversions are enough.

The clock is a PWL source with flat corners every 0.2 ns from 2.4 to 7 ns after each falling edge, as in peak_residue. With stage_ramp's pulse clock this stimulus stopped at 653.6 ns with 'timestep too small' on vdd_stage, 3.6 ns after a falling edge.

`stage_gain_equation` is the fitted gain of the model's equation on the same conversions with the parameters of the same run (A taken at each residue, and the reference recorded for each conversion). It checks the parameter set, not the model.

## Values

`signoff sim build/scratch/params.toml model --corner C --out build/signoff/params_C`, a scratch configuration with the stage's library and one command bench, on the extracted core, with the sources of this commit. fast_hot is not a locked corner; it is fast_cold with `--at temp=70`.

| parameter | typ | slow_cold | fast_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|
| cs (fF) | 504.606 | 553.370 | 455.747 | 553.510 | 455.862 |
| cf (fF) | 504.657 | 553.421 | 455.798 | 553.560 | 455.912 |
| csh (fF) | 504.608 | 553.372 | 455.749 | 553.511 | 455.863 |
| cpn_normal (fF) | 63.081 | 69.176 | 56.973 | 69.194 | 56.988 |
| cpn_wide (fF) | 31.543 | 34.591 | 28.489 | 34.599 | 28.496 |
| cp (fF) | 280.1 | 271.4 | 288.3 | 273.0 | 290.5 |
| Cs/Cf - 1 (ppm) | -101 | -92 | -112 | -91 | -110 |
| feedback factor b | 0.2672 | 0.2719 | 0.2618 | 0.2717 | 0.2615 |
| ota_gain at 0 V | 23319 | 30990 | 25185 | 16176 | 3657 |
| ota_gain at +-0.4 V | 22362 | 29066 | 24451 | 14918 | 3523 |
| threshold_m3, threshold_p3 (V) | -+0.373125 | -+0.373625 | -+0.372375 | -+0.373625 | -+0.372375 |
| threshold_m1, threshold_p1 (V) | -+0.124375 | -+0.124625 | -+0.124125 | -+0.124625 | -+0.124125 |
| noise_residue_rms (uV), estimate | 415.6 | 393.6 | 416.6 | 433.9 | 460.9 |
| sampled part at the residue (uV) | 249.4 | 236.8 | 245.3 | 263.9 | 277.5 |
| amplify part (uV) | 332.4 | 314.4 | 336.7 | 344.5 | 368.0 |
| noise_input_rms (uV), estimate | 207.8 | 196.8 | 208.3 | 217.0 | 230.7 |
| vref_at_pins (V) | 0.499377 | 0.499427 | 0.499314 | 0.499432 | 0.499317 |
| stage_gain_transistor | 0.999740 | 1.000212 | 1.000199 | 0.999981 | 0.999448 |
| stage_gain_equation | 0.999792 | 0.999837 | 0.999797 | 0.999723 | 0.998887 |
| difference | -0.005% | +0.038% | +0.040% | +0.026% | +0.056% |
| ngspice CPU (s) | 105.9 | 124.3 | 106.6 | 107.1 | 99.4 |

The whole-stage run takes 67 to 81 s of the CPU and the threshold rounds 16 to 26 s. The CPU figures were taken with other runs on the machine.

The thresholds sit 0.4 to 2.6 mV inside their nominal values, the ladder's drop on the bench leads included.

- In the amplify phase the input pair gives 167 uV a side at the residue (typ), the first-stage NMOS loads 91 uV, the Miller zero resistors (rppd, 2.1 kohm) 65 uV and the output-stage PMOS loads 63 uV.
- In the track phase the top-plate switches give 153 uV a side, the Csh mid gates 40 to 49 uV each and the input switches 33 to 35 uV each.

The input-referred estimate is 197 to 231 uV against the plan's 177 uV for the stage, kT/C and OTA together.

The transistors read a stage gain 0.03 to 0.06% above the equation at every corner but typ. At slow_cold one conversion (-0.135 V, P = +1) lies 0.33 mV above the equation's residue where the other three lie within 0.05 mV, a residue error that the equation does not carry. At the other corners the excess is a gain term of about 0.04% with a small offset. Its cause was not found. The largest difference, at fast_hot, is where A is lowest (71 dB), so the DC gain may understate the gain that the loop has at the end of the amplify phase. Every difference is inside the specification's 0.1%.

## Mismatch mode

`python3 model/parameters.py --mismatch` is the same without the whole-stage run, the threshold search and the track-phase noise run. The capacitors, Cp, the OTA gain and offset and the amplify-phase noise are measured on the sample's devices. The thresholds are the ladder's ideal ones (`thresholds_measured 0`), and the sampled noise is its thermal-equilibrium value from the sample's capacitances (`noise_sampling_simulated 0`), which the track-phase run meets within 6% at every corner. The per-side lines (`cs_p`, `cs_n`, ...) carry the sample's capacitor mismatch. `signoff sim build/scratch/params.toml model_mismatch --samples 2 -j 1` gave:

| sample | cs_p, cs_n (fF) | cf_p, cf_n (fF) | csh_p, csh_n (fF) | ota_offset (mV) | ngspice CPU (s) |
|---|---|---|---|---|---|
| 1 | 504.484, 504.616 | 504.915, 504.444 | 504.601, 505.062 | +0.51 | 21.8 |
| 2 | 504.636, 505.046 | 504.601, 505.234 | 505.090, 504.799 | -1.54 | 20.6 |

## Failures met

- The whole-stage transient stopped with 'timestep too small' at the phi2 edge of the seventh conversion. The clock with flat corners, taken from peak_residue, fixed it.
- The capacitance deck first held the outputs by the Cf plates and the flip switches. Its operating point failed at fast_cold, because an OTA with both its input and its output held has a high-impedance Miller node that nothing sets. The OTA now sits in its reset.
- The gain sweep first drove the OTA from rail to rail over +-20 mV. A mismatch sample's operating point failed there, and at slow_hot the first point of a sweep settled on another solution (-0.9 V where the output was +0.7 V). The servo now finds the span without reaching a rail, the span is walked by a DC sweep of the servo's target, and every sweep drops its first point. A servo gain of 100 let the solver settle with the summing nodes at -110 V, so it is 1.
- A behavioural source for the boosted plates of the input switches lost the track-phase operating point. They are held by a plain source at vcm + 0.86 vdd through an inductor.
- Integrated from 1 Hz, the amplify noise was 1.5 mV, almost all gate-current shot noise on the floating summing nodes. See above for what is left out.
- The first sign-off run with 10 mismatch samples lost 4 of them. On two, the gain sweep with the servo off found no operating point at its first point, an end of the span. The sweep now walks the servo's target from the balance, as the span search did, with the same gains to the printed digit at typ. On one, the amplify-phase noise run, with the sparse solver that .noise needs, found no operating point, and with reltol 1e-6 it settled with the outputs 0.73 V apart. The gain deck's operating point, written by wrnodev, now starts the noise run as a .nodeset, and the sample converges on the same balance. On two, the track-phase noise run found no operating point (every node nan). The mismatch mode takes the sampled noise at its equilibrium value instead; the cause in the track-phase deck was not found.
- After these fixes the 10 samples at typ gave SFDR from 68.3 to 92.8 dB (3 under the stretch row's 75 dB) and SNDR from 59.96 to 63.48 dB, and the full mode at typ and slow_cold gave the same figures as before.
