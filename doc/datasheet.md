# hohshiftmdac datasheet

hohshiftmdac is the calibrated first stage of a 10 MS/s pipelined ADC for a wearable ultrasound receiver, on IHP SG13G2 with sg13_lv devices. It is a fully differential 1.5-bit flip-around MDAC. Two extra comparators at +-3Vref/4 switch a Vref/2 shift into the sub-DAC, so the residue stays inside +-Vref/2 over the whole input range and a PN dither of +-Vref/8 fits at the residue. A background LMS correlates the dither to find the stage gain g_cal, and the calibration logic removes the shift (D_comp) and the dither from the output word.

The analog stage is transistors: the MDAC core (OTA and capacitor array) is drawn and extracted, and every other block is a schematic with estimated wire loads. The calibration logic is synthesisable SystemVerilog that goes through the kit's stock OpenROAD flow. A real-number SystemVerilog model of the stage, with parameters measured on the transistors at each corner and an ideal 12-bit backend, carries the long records.

## Operating conditions

| quantity | value |
|---|---|
| sample rate | 10 MS/s, clk high is the track phase |
| reference | Vref = vrefp - vrefn = 0.5 V (0.85 V and 0.35 V), vcm = 0.6 V, from the bench |
| full scale | +-Vref differential (1 Vpp); Dout saturates beyond it with overrange |
| supply | 1.08 to 1.32 V |
| temperature | 0 to 70 C |
| corners of the sign-off run | typ (tt, 1.2 V, 27 C), slow_hot (ss, 1.08 V, 70 C, wcs passives), slow_cold (ss, 1.08 V, 0 C, wcs), fast_cold (ff, 1.32 V, 0 C, bcs) |

## Transfer

With Vi the differential input, D and S the sub-DAC and shift codes and P the PN bit (+-1):

    Vres = 2 Vi - (D + S) Vref + P Vref/8      (3Vref/16 with pn_wide, none with pn_en low)
    Dout = (g_cal R - w P + 2048 (D + S)) / 2  (w = 256, 384 with pn_wide, 0 with PN off)

R is the backend word with LSB Vref/2048 over +-Vref. Dout saturates at -2048 and +2047 and raises overrange.

| region | input | D | S | residue without PN |
|---|---|---|---|---|
| 1 | Vi < -3Vref/4 | -1 | -1 | 0 to +Vref/2 |
| 2 | -3Vref/4 to -Vref/4 | -1 | 0 | -Vref/2 to +Vref/2 |
| 3 | -Vref/4 to +Vref/4 | 0 | 0 | -Vref/2 to +Vref/2 |
| 4 | +Vref/4 to +3Vref/4 | +1 | 0 | -Vref/2 to +Vref/2 |
| 5 | Vi > +3Vref/4 | +1 | +1 | -Vref/2 to 0 |

## Ports

### Analog stage

| port | direction | level | function |
|---|---|---|---|
| vinp, vinn | in | vcm +- Vref/2 | differential input, sampled at the falling clk edge |
| clk | in | 0 / vdd | 10 MHz, high is the track phase |
| vrefp, vrefn, vcm | in | 0.85, 0.35, 0.6 V | reference; the ladder draws 62.5 uA |
| pn, pn_en, pn_wide | in | logic | PN bit, PN on, 3Vref/16 mode, registered at the falling clk edge |
| voutp, voutn | out | vcm +- 0.16 V | residue, held until phi2e falls. The rows from benches that drive these outputs, and the model's, were measured with a half-scaled next stage, 0.5 pF a side sampled through a bootstrapped switch (bootstrap_stress hangs the 0.5 pF on the outputs directly). With a full-size copy of this stage as the load, the residue_error and function rows fail at slow_cold and the phase margin falls under 60 deg. |
| phi2e | out | logic | the next stage samples the residue on its falling edge |
| t0, t1, t2, t3 | out | logic | thermometer of the -3Vref/4, -Vref/4, +Vref/4 and +3Vref/4 comparators |
| vdd, vss | supply | 1.08 to 1.32 V | |

### Calibration logic

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | the stage's clk; the rising edge launches pn and reads t and r |
| reset_n | in | 1 | asynchronous reset, active low |
| t | in | 4 | the stage's thermometer |
| r | in | 12, signed | backend word, 3 cycles after its conversion |
| pn_enable, pn_wide_mode | in | 1 each | PN on and wide mode, synchronised by two flip-flops |
| pn, pn_en, pn_wide | out | 1 each | to the stage, launched on the rising edge |
| dout | out | 12, signed | corrected word |
| overrange | out | 1 | dout saturated |
| g_cal | out | 24 | inverse stage gain, 1.0 is 0x800000 |

## Timing

The edges below are measured in the whole stage on a full-scale sine (stage_sine, the sign-off run of 594d1b6, extracted core): each is the latest over the 15 conversions, read by interpolation at half supply, from the clk edge at the stage's pin that starts it.

| edge | from | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| phi1e falls: the MDAC's top plates open (sampling instant); pn, pn_en and pn_wide latched, comparator latches cleared | falling clk | 0.243 ns | 0.402 ns | 0.410 ns | 0.164 ns |
| the sample that the MDAC holds, from the fitted sampling delay | phi1e falling | -0.45 ns | -0.83 ns | -0.79 ns | -0.30 ns |
| phi1 falls: the bootstrapped switches, and with them the comparator plates, open | falling clk | 0.42 ns | 0.68 ns | 0.683 ns | 0.284 ns |
| strobe rises | falling clk | 1.75 ns | 2.55 ns | 2.65 ns | 1.27 ns |
| phi2 rises: each switch group closes once its decision is ready | falling clk | 3.44 ns | 4.79 ns | 4.98 ns | 2.61 ns |
| phi2e falls: the next stage samples the residue; the calibration reads t and launches the next pn | rising clk | 0.132 ns | 0.202 ns | 0.202 ns | 0.093 ns |
| phi2 falls; phi1e and phi1 rise after it (that gap is not measured here) | rising clk | 0.91 ns | 1.322 ns | 1.355 ns | 0.67 ns |

The comparator plates stop tracking as the boosted gates fall after phi1, so the comparators decide on the input 0.71 to 1.51 ns later than the sample that the MDAC holds (plate_lag_ns). stage_sine's tracking row holds the decision error that this lag and the plate pedestal leave at each threshold.

## Results

Every figure below comes from one whole `.ci/run` in a fresh clone of commit 594d1b6 (the sign-off run of 594d1b6: 28 min 51 s on 8 cores, 180 CPU-minutes of user time, SIGNOFF PASS for the drawn core and SIGNOFF OPEN for the stage, whose open rows are the two bootstrap_stress rows). The source says what was simulated: "extracted core" means the MDAC core as Magic extracts it from its layout with every other block on its schematic; "model" means the real-number model with parameters measured on those transistors at the same corner. The worst case over the corners or samples is given.

| row | limit | worst | margin | where | source | bench |
|---|---|---|---|---|---|---|
| function_typ: code error through an ideal backend with D_comp and PN removed | 2 LSB | 0.43 LSB | 1.57 LSB | typ | extracted core | stage_ramp |
| function: the same at every corner | 2 LSB | 0.59 LSB | 1.41 LSB | slow_cold | extracted core | stage_ramp |
| residue_error against the ideal shifted transfer | 0.5 mV | 0.205 mV | 0.295 mV | slow_cold | extracted core | stage_ramp |
| peak_residue with Vref/8 PN, 20 mismatch samples | 0.8 Vref | 0.712 Vref | 0.088 Vref | typ, sample 5 | extracted core | peak_residue |
| pn_wide_peak with 3Vref/16 PN (stretch) | 1.0 Vref | 0.770 Vref | 0.230 Vref | typ, sample 5 | extracted core | peak_residue |
| threshold sigma, -3Vref/4, -Vref/4, +Vref/4, +3Vref/4, 30 samples | 10 mV | 3.61, 4.29, 3.97, 3.95 mV | 5.71 mV | typ | schematic | comparator_threshold |
| sine_peak_residue (own row), -0.5 dBFS sine at 4.667 MHz with PN | 0.8 Vref | 0.627 Vref | 0.173 Vref | fast_cold | extracted core | stage_sine |
| sine_code_error (own row) | 2 LSB | 1.23 LSB | 0.77 LSB | slow_cold | extracted core | stage_sine |
| sine_tracking_error (own row) | 25.75 mV | 25.0 mV | 0.74 mV | slow_hot | extracted core | stage_sine |
| power at 10 MS/s, bench clock and reference excluded | 2.5 mW | 0.629 mW | 1.87 mW | typ | extracted core | stage_ramp |
| phase_margin of the amplify-phase loop with the 0.5 pF a side next-stage load | 60 deg | 73.2 deg | 13.2 deg | fast_cold | extracted core | ota_loop |
| cm_phase_margin | 45 deg | 81.4 deg | 36.4 deg | slow_hot | extracted core | ota_loop |
| startup_time, 1 us and 100 us supply ramps | 5 us | 0.86 us | 4.14 us | slow_hot | schematic | bias_startup |
| startup_current | 2 uA | 14.0 uA | 12.0 uA | slow_cold | schematic | bias_startup |
| sndr, -0.5 dBFS tone near 1 MHz, 1% gain error, after calibration, noise an estimate | 60 dB | 63.14 dB | 3.14 dB | slow_hot | model | model |
| gcal: g_cal against the true gain after 2^23 conversions, seed 1 | 0.2% | 0.022% | 0.178% | slow_hot | model | model |
| model_gain: the model's stage gain against the transistors' | 0.1% | 0.055% | 0.045% | slow_cold | model and extracted core | model |
| sfdr_mismatch with each sample's capacitors (stretch), 10 samples | 75 dB | 68.3 dB, not met | -6.7 dB | typ, sample 2 | model | model_mismatch |
| logic_bench: failed checks of cal_bench | 0 | 0 of 106 | | nominal parameters | model and RTL | cal_bench (Verilator) |
| logic_reset: unknown outputs after reset | 0 | 0 | | | RTL | cal_reset (Icarus) |
| logic_reset_registers (own row): unknown register bits after reset | 0 | 0 | | | RTL | cal_reset (Icarus) |
| setup and hold slack, slow corner, 5% derate | 0 ns | 44.43 ns, 0.288 ns | | slow Liberty | routed logic | cal_flow |
| setup and hold slack, fast corner, 5% derate | 0 ns | 44.65 ns, 0.094 ns | | fast Liberty | routed logic | cal_flow |
| route_violations | 0 | 0 | | | routed logic | cal_flow |
| bootstrap_stress, the project's own row | 1.32 V | 1.3667 V, not met | -0.047 V | fast_cold | schematic, extracted core | bootstrap_stress |
| bootstrap_stress at slow_cold and 1.32 V, own row | 1.32 V | 1.3669 V, not met | -0.047 V | slow_cold, 1.32 V | schematic, extracted core | bootstrap_stress |
| DRC and LVS of the drawn core | 0 errors, match | 0 errors, match; antenna and density rules not run, and this configuration simulates no mismatch | | | layout | signoff/mdac_core.toml |

The model rows at each corner:

| corner | sndr_db | sfdr_db | gcal_error_pct | gain_match_pct | stage gain, transistors | stage gain, model |
|---|---|---|---|---|---|---|
| typ | 63.49 | 93.00 | -0.0002 | 0.0087 | 0.999878 | 0.999791 |
| slow_hot | 63.14 | 92.34 | 0.0220 | 0.0443 | 1.000166 | 0.999723 |
| slow_cold | 63.90 | 93.39 | 0.0086 | 0.0550 | 1.000386 | 0.999837 |
| fast_cold | 63.46 | 92.88 | 0.0031 | 0.0504 | 1.000300 | 0.999796 |

stage_sine at each corner (its own rows, the clock edges in the timing table above):

| corner | sine_peak_residue (Vref) | sine_code_error (LSB) | sine_tracking_error (mV) | plate lag (ns) | decisions against the held sample (mV) | residue error after gain and delay (mV) |
|---|---|---|---|---|---|---|
| typ | 0.623 | 0.740 | 21.89 | -0.94 | 14.7 | 0.277 |
| slow_hot | 0.442 | 0.839 | 25.01 | -1.51 | 16.7 | 0.415 |
| slow_cold | 0.441 | 1.233 | 23.98 | -1.44 | 16.4 | 0.499 |
| fast_cold | 0.627 | 1.130 | 22.84 | -0.71 | 13.9 | 0.457 |

The sfdr_mismatch samples read 76.4, 68.3, 74.8, 92.4, 92.8, 77.1, 76.7, 74.1, 78.5 and 79.8 dB, with SNDR from 59.97 to 63.49 dB. The plan's foreground measurement of the D, S and PN steps, which would serve this stretch row, is not built: the stage has no input that forces its sub-DAC and shift codes. The background calibration alone references g_cal to Cpn/Cf, so the mismatch of Cs, Csh and Cpn against Cf stays in the output as steps at the region edges. Each mismatch sample of the model takes its own capacitors and OTA gain, but the ladder's ideal thresholds and the sampled noise at thermal equilibrium, not that sample's thresholds and noise.

The six planted faults of the stage configuration were caught in that run: the bias start-up branch left unconnected (startup_time and startup_current), the decoder's PN outputs wired in the wrong order (model_gain), the calibration reading the previous conversion's P (logic_bench), and the step counter without its reset (logic_reset and logic_reset_registers). The drawn core's configuration caught its planted layout fault (the input gates cut off their summing stems) in LVS.

## Noise

The noise is an estimate from .noise, because ngspice's devices are silent in transient and it has no periodic noise analysis. The model bench integrates two runs from 1 kHz to 10 GHz at each corner: the charge that the track phase leaves on the summing nodes as the top plates open, and the amplify phase's output noise on the next stage's sampling plates (that stage's own switches left out). The model adds the total as Gaussian noise at the residue.

| corner | sampled, at the residue (uV) | amplify phase (uV) | total at the residue (uV) | input-referred (uV) |
|---|---|---|---|---|
| typ | 249.4 | 331.2 | 414.6 | 207.4 |
| slow_hot | 263.9 | 343.0 | 432.8 | 216.5 |
| slow_cold | 236.9 | 313.0 | 392.5 | 196.3 |
| fast_cold | 245.3 | 335.6 | 415.7 | 207.9 |

- The sampled part agrees with its thermal-equilibrium value, sqrt(2 k T Ctot)/Cf times the closed-loop gain, within 6% at every corner.
- At typ, the OTA's input pair gives 167 uV a side at the residue, its first-stage NMOS loads 91 uV, and the top-plate switches 153 uV a side in the track phase.
- The input-referred noise is 196 to 217 uV, over the plan's 177 uV for the stage alone (190 uV with an ideal backend's 70 uV). The model's 12-bit backend adds its own quantisation, and the SNDR row is still met with 3.1 dB to spare (sign-off run of 594d1b6).

## Calibration

The calibration logic (rtl/calibration.sv, the note on the calibration logic) launches pn, pn_en and pn_wide from a 31-bit LFSR and two mode registers, carries P, the mode bits and t[3:0] through a delay line as long as the backend's latency (3 cycles), and updates

    g_cal <- g_cal - mu_n k_r P (g_cal (R - m_r) - w P) / w

with m_r the running mean of the region, k_r a power of two near the region's inverse residue variance and mu_n falling as 1/n in power-of-two stages. g_cal has 40 fractional bits, so no update is truncated. It saturates at 0.75 and 1.25, holds while PN is off, restarts its step when pn_wide changes, and skips an update for both signs of P whenever either could clip the backend.

| figure | value | run | source |
|---|---|---|---|
| g_cal error after 2^23 conversions, seed 1 | -0.0002% to +0.022% over the four corners | sign-off run of 594d1b6 | model |
| g_cal error over 30 seeds, typ parameters of the sign-off run of 16fec16 | mean -0.005%, sigma 0.041%, largest +0.090% | `make gcal-seeds PARAMETERS=.../model/typ/parameters.txt` | model |
| cal_bench | 0 of 106 checks failed | sign-off run of 594d1b6 | model and RTL, nominal parameters |
| cal_reset | 0 unknown output bits and 0 unknown register bits over 457 samples | sign-off run of 594d1b6 | RTL in Icarus |
| cells after the stock flow | 5,988 (73,920 um2), before the bit scans carried unknown bits; not read again | sign-off run of 16fec16 | routed logic |
| slack at 10 MHz, 5% derate | setup 44.43 / 44.65 ns, hold 0.288 / 0.094 ns (slow / fast) | sign-off run of 594d1b6 | routed logic |

The 30-seed spread is 4.9 times inside the 0.2% row at one sigma. Every seed runs the same parameters with another noise sequence and another starting phase of the tone.

## Area

| block | area (um2) | how it was found |
|---|---|---|
| mdac_core: OTA, capacitor array, switches | 32,213 (205.7 x 156.6 um bounding box) | the drawn layout |
| ladder | 11,062 | estimated |
| bias | 8,859 | estimated |
| comparator, 4 | 4,955 | estimated |
| bootstrap, 2, with the comparator plate switches | 2,316 | estimated |
| stage switches and supply decoupling | 2,984 | estimated |
| clockgen | 1,235 | estimated |
| decoder | 639 | estimated |
| analog stage in all | about 64,300, the core drawn and the rest estimated | |
| calibration logic | 73,920 in cells, 237,408 in its die at 36% utilisation | the stock flow's routed database |

`doc/area.py` estimates each schematic block from its devices: W (L + 0.6 um) for each transistor with a floor of 2.7 um2, the plate plus 0.6 um for each MIM capacitor, 1.5 times the body of each rppd, and the kit's own area for each standard cell, all divided by a utilisation of 0.5 for wiring and spacing. These are estimates, not layouts. The core is 42% over the plan's 150 x 150 um.

## Plots

Residues of the stage_ramp run at typ on the ideal shifted transfer (sign-off run of 594d1b6, extracted core, `doc/plot_transfer.py`):

![Residue transfer](residue_transfer.png)

Residues of the stage_sine run at slow_cold against the sample that the MDAC holds (sign-off run of 594d1b6, extracted core, `doc/plot_sine.py`):

![Sine transfer](sine_transfer.png)


Output spectrum after calibration, 2^14 words at the end of a 2^23-conversion record with the gain 1% low (model with the typ parameters of the sign-off run of 594d1b6, seed 1, `make model-plots`):

![Spectrum after calibration](model_spectrum.png)

g_cal against the true gain over the same record (model, same run):

![g_cal converging](model_gcal.png)

The drawn MDAC core (`make layout-plot`, from the GDS that `layout/mdac_core.py` builds):

![Layout of the MDAC core](mdac_core_layout.png)
