# hohshiftmdac

hohshiftmdac is the calibrated first stage of a 10 MS/s pipelined ADC for the receive channel of a wearable ultrasound patch, on IHP SG13G2 with sg13_lv devices. It is a fully differential 1.5-bit flip-around MDAC with two extra comparators at +-3Vref/4. Beyond either of them a Vref/2 shift is switched into the sub-DAC, so the residue stays within +-Vref/2 over the whole input range and a PN dither of +-Vref/8 fits at the residue. A background LMS correlates the dither to find the stage gain, and the shift is removed digitally as D_comp.

Vref is 0.5 V (1 Vpp differential), VCM 0.6 V, the supply 1.08 to 1.32 V and the temperature 0 to 70 C. Clock and reference come from the bench.

```
 clk ─► clockgen ─► phi1, phi1e, phi2, phi2e, strobe, clear ────┐
                                                                 │
 vinp/vinn ─┬─► bootstrap (x2) ─► Cs, Cf bottom plates ┐        │
            │                                          ▼        ▼
            │                      ┌──────────── mdac_core ────────────┐
            │                      │ Cs Cf Csh Cpn arrays ─► OTA ─►    │─► voutp/voutn ─► next stage (phi2e)
            │                      │ switched-capacitor CMFB           │
            │                      └───────────────▲───────────────────┘
            │                                      │ DAC, shift and PN switches (stage)
            └─► comparator (x4) ─► decoder ────────┘──► t[3:0] to the calibration
                     ▲                  ▲
 vrefp/vrefn ─► ladder (rppd)     pn, pn_en, pn_wide from the calibration
 bias (constant gm, start-up) ─► OTA current, vcmi

 calibration (rtl/): t[3:0], backend word r ─► delay line, LMS for g_cal ─► dout, overrange, g_cal
                     31-bit LFSR, mode registers ─► pn, pn_en, pn_wide to the stage
```

## Results

The rows below are the specification's and the project's own, with the worst case over the corners or mismatch samples. They come from one whole `.ci/run` in a fresh clone of commit 594d1b6 (28 min 51 s on 8 cores, 180 CPU-minutes of user time), which ended SIGNOFF PASS for `signoff/mdac_core.toml` and SIGNOFF OPEN for `signoff/stage.toml`, whose open rows are the two bootstrap_stress rows. The MDAC core is drawn, and every stage bench runs on the netlist that Magic extracts from its layout with the rest of the stage on its schematic (signoff prints such mixed runs as "on the schematic"). The model rows come from the real-number model with its parameters measured on those transistors at the same corner. The datasheet (`doc/datasheet.md`) has every figure with its margin, the model's figures at each corner, the noise estimate, the clock edges, the area and the plots.

| row | limit | worst figure | where | source | bench |
|---|---|---|---|---|---|
| function_typ: code error through an ideal backend with D_comp and PN removed | 2 LSB | 0.43 LSB | typ | extracted core | stage_ramp |
| function: the same at every corner | 2 LSB | 0.59 LSB | slow_cold | extracted core | stage_ramp, four corners |
| residue_error: against the ideal shifted transfer after a fitted gain | 0.5 mV | 0.205 mV | slow_cold | extracted core | stage_ramp, four corners |
| power at 10 MS/s, bench clock and reference excluded | 2.5 mW | 0.629 mW | typ | extracted core | stage_ramp |
| peak_residue with Vref/8 PN | 0.8 Vref | 0.712 Vref | typ, sample 5 of 20 | extracted core | peak_residue, 20 samples |
| pn_wide_peak with 3Vref/16 PN (stretch) | 1.0 Vref | 0.770 Vref | typ, sample 5 of 20 | extracted core | peak_residue, 20 samples |
| threshold sigma, -3Vref/4, -Vref/4, +Vref/4, +3Vref/4 | 10 mV | 3.61, 4.29, 3.97, 3.95 mV | typ, 30 samples | schematic | comparator_threshold |
| sine_peak_residue, own row: -0.5 dBFS sine at 4.667 MHz with PN | 0.8 Vref | 0.627 Vref | fast_cold | extracted core | stage_sine, four corners |
| sine_code_error, own row: the same sine through an ideal backend | 2 LSB | 1.23 LSB | slow_cold | extracted core | stage_sine, four corners |
| sine_tracking_error, own row: comparator plate tracking against the sample the MDAC holds | 25.75 mV | 25.0 mV | slow_hot | extracted core | stage_sine, four corners |
| phase_margin, amplify-phase loop with the 0.5 pF a side next-stage load | 60 deg | 73.2 deg | fast_cold | extracted core | ota_loop, four corners |
| cm_phase_margin | 45 deg | 81.4 deg | slow_hot | extracted core | ota_loop, four corners |
| startup_time, 1 us and 100 us supply ramps | 5 us | 0.86 us | slow_hot | schematic | bias_startup, four corners |
| startup_current | 2 uA | 14.0 uA | slow_cold | schematic | bias_startup, four corners |
| sndr: -0.5 dBFS tone near 1 MHz, 1% gain error, after calibration, noise estimated from .noise | 60 dB | 63.14 dB | slow_hot | model | model, four corners |
| gcal: g_cal against the true gain after 2^23 conversions, fixed seed | 0.2% | 0.022% | slow_hot | model | model, four corners |
| model_gain: the model's stage gain against the transistors' | 0.1% | 0.055% | slow_cold | model and extracted core | model, four corners |
| sfdr_mismatch with each sample's capacitors (stretch) | 75 dB | 68.3 dB, not met | typ, sample 2 of 10 | model | model_mismatch, 10 samples |
| logic_bench: failed checks of the self-checking bench | 0 | 0 of 106 | nominal parameters | model and RTL | cal_bench, Verilator |
| logic_reset: unknown outputs after reset | 0 | 0 | | RTL | cal_reset, Icarus |
| logic_reset_registers, own row: unknown register bits after reset | 0 | 0 | | RTL | cal_reset, Icarus |
| setup and hold slack at the slow corner, 5% derate | 0 ns | 44.43 ns, 0.288 ns | | routed logic | cal_flow |
| setup and hold slack at the fast corner, 5% derate | 0 ns | 44.65 ns, 0.094 ns | | routed logic | cal_flow |
| route_violations | 0 | 0 | | routed logic | cal_flow |
| bootstrap_stress, the project's own row | 1.32 V | 1.3667 V, not met | fast_cold | schematic, extracted core | bootstrap_stress, four corners |
| bootstrap_stress at slow_cold and 1.32 V, own row | 1.32 V | 1.3669 V, not met | slow_cold, 1.32 V | schematic, extracted core | bootstrap_stress |
| DRC, LVS of the drawn core | 0 errors, match | 0 errors, 171 devices and 27 ports match; antenna and density rules not run, and this configuration simulates no mismatch | | layout | signoff/mdac_core.toml |

All seven planted faults were caught: the bias start-up branch left unconnected (two rows), the decoder's PN outputs wired in the wrong order (model_gain), the calibration reading the previous conversion's P (logic_bench), the step counter without its reset (logic_reset and logic_reset_registers), and in the core's own configuration the stems cut off the input gates (LVS).

What is open is in `signoff/pending`. bootstrap_stress stays unmet after four attempts (the note on the fourth attempt): the clock pins now stay inside the rails, and what is left is the connect node's dip below ground at fast_cold and the plate switches' gate-bulk voltage as their channel disappears at 1.2 Vref overrange. An isolated well met the row, but the kit's model of it stops the whole-stage transient at reltol 1e-3, so it is not adopted, and the analysis does not show the row out of reach. The SFDR stretch row is unmet on 3 of its 10 samples, because the plan's foreground measurement of the D, S and PN steps is not built. The comparator plates' turn-off pedestal moves every threshold outward by 2.5 to 4.6% of its level; it is counted in stage_sine's tracking row and in the peak residue, and cancelling it is open (the note on the plate switch pedestal).

The layout of the core (`make layout-plot`, from build/gds/mdac_core.gds), 205.7 um by 156.6 um:

![Layout of the MDAC core](doc/mdac_core_layout.png)

The residues of the stage_ramp run at typ of the sign-off run of 594d1b6 on the ideal shifted transfer (extracted core, drawn by `doc/plot_transfer.py`, which needs matplotlib):

![Measured residues on the ideal shifted transfer, stage_ramp at typ, extracted core](doc/residue_transfer.png)

The residues of the stage_sine run at slow_cold of the same sign-off run against the sample that the MDAC holds (extracted core, drawn by `doc/plot_sine.py`). The point near +3Vref/4 lies about 16 mV past the nominal threshold: the pedestal moved that threshold out, and the comparators see the input 1.44 ns after the MDAC's sample.

![stage_sine at slow_cold: residues against the held input on the ideal shifted transfer, extracted core](doc/sine_transfer.png)

## Ports

| port | direction | level | function |
|---|---|---|---|
| vinp, vinn | in | vcm +- Vref/2 | differential input, sampled at the falling clk edge |
| clk | in | 0 / vdd | 10 MHz; high is the track phase |
| vrefp, vrefn, vcm | in | 0.85, 0.35, 0.6 V | bench reference; the ladder draws 62.5 uA |
| pn, pn_en, pn_wide | in | logic | PN bit, PN on, 3Vref/16 mode; registered at the falling clk edge, launched by the calibration on the rising edge |
| voutp, voutn | out | vcm +- 0.16 V | residue, held until phi2e falls. The rows from benches that drive these outputs, and the model's, were measured with a half-scaled next stage, 0.5 pF a side sampled through a bootstrapped switch (bootstrap_stress hangs the 0.5 pF on the outputs directly). With a full-size copy of this stage as the load, the residue_error and function rows fail at slow_cold and the phase margin falls under 60 deg. |
| phi2e | out | logic | the next stage samples the residue on its falling edge, at the rising clk edge |
| t0, t1, t2, t3 | out | logic | comparator thermometer (-3Vref/4, -Vref/4, +Vref/4, +3Vref/4), cleared at the sampling edge and valid from the decision to the next sampling edge |
| vdd, vss | supply | 1.08 to 1.32 V | |

## Use

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, Magic, Netgen, KLayout, Verilator, Icarus Verilog, Yosys and OpenROAD with the stock OpenROAD-flow-scripts in `FLOW_HOME`, as the machine has them, Python 3 with NumPy and pytest (matplotlib for the plots), gdstk in the kit's EDA Python for the layout (`make layout` installs it), and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make stage` | the main job: draws and extracts the core, then the whole stage on transistors converts its staircase at typ (`CORNER=slow_hot` for another corner) |
| `make test` | the tests of the measurement code, the model's parameter reader, the generated stimuli and the finger merge |
| `make signoff` | every check of `signoff/mdac_core.toml` (DRC, LVS, the extracted loop) and of `signoff/stage.toml` over all corners and mismatch samples |
| `make sim BENCH=ota_loop CORNER=typ` | one bench at one corner while designing |
| `make layout`, `make extract`, `make layout-plot` | the core's GDS in build/gds, Magic's netlist with merged fingers in build/extracted, the layout picture |
| `make couplings` | each summing-node coupling of the extracted core against its mirror |
| `make tables`, `make stimulus` | regenerate the sizing tables and the stage_ramp and stage_sine stimuli |
| `make model-binary` | the real-number model with the calibration logic, built once into build/model/record (Verilator) |
| `make cal-bench`, `make cal-reset` | the calibration's self-checking bench around the model (`failures = N`) and its Icarus reset test (`unknown_outputs = N`) |
| `make gcal`, `make gcal-seeds` | g_cal against the model's true gain after 2^23 conversions of a -0.5 dBFS tone with the gain 1% low, for seed 1 or for 30 seeds, at nominal parameters or at those of a model run (`PARAMETERS=build/signoff/stage/spec/model/typ/parameters.txt`) |
| `make flow` | the calibration logic through the stock OpenROAD flow into build/flow, printing its slacks and routing violations |
| `make plate-study` | the comparator plates' time constant and pedestal against the MDAC sampler's at every corner, and the strobe against the plate switches' turn-off in a whole-stage run at slow_cold and fast_cold (design/plate_study, not run by CI) |
| `make model-plots` | the spectrum after calibration and g_cal converging, from the typ parameters of the last sign-off run |

`.ci/run` installs what it needs, runs `make test`, builds and extracts the core, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`.

## CPU time

A whole-stage conversion first cost about 31 s of CPU, and the sign-off run took 57 minutes on 8 cores and about 390 CPU-minutes. We cut the logic from 510 to 338 transistors, started the operating point from the latches' and clocks' track-phase state, lifted the largest time step to 1 ns, decoupled the stage's supply so that the whole-stage benches converge at reltol 1e-3, merged the extracted core's fingers back into one device each, and made peak_residue convert in its bisection trials, with the four searches in rounds and one pause a round (the note on the solver stops of peak_residue). The whole-stage benches break the time step with flat corners of the bench clock at the strobe, phi2 and track-start edges, where the solver otherwise stopped. comparator_threshold gives each comparator its own input pair, so one trial steps all four searches, and runs at reltol 1e-3 (the note on the comparator bench's run time). The calibration flow maps for area. Samples and corners are as locked.

stage_sine was paid for by running it at 15 conversions and reltol 1e-3, comparator_threshold at reltol 1e-3, the model's threshold search from where the plate pedestal puts the thresholds (6 rounds in place of 14), and one warm-up cycle in peak_residue in place of two, which left every one of its figures unchanged.

| bench | runs in CI | wall time a run in the sign-off run of 594d1b6 | sum over its runs |
|---|---|---|---|
| stage_ramp | 4 corners | 2.7 to 3.1 min | 11.6 min |
| stage_sine | 4 corners | 2.3 to 2.6 min | 10.0 min |
| peak_residue | 20 samples at typ | 3.6 to 7.0 min | 98.0 min |
| comparator_threshold | 30 samples at typ | 0.3 to 0.6 min | 13.2 min |
| ota_loop | 4 corners | 0.3 min | 1.1 min |
| bias_startup | 4 corners | 0.5 to 0.7 min | 2.4 min |
| bootstrap_stress | 4 corners and the 1.32 V row | 1.3 to 1.6 min | 7.3 min |
| model | 4 corners, two ngspice runs at once | 2.1 to 2.2 min | 8.5 min |
| model_mismatch | 10 samples at typ | 0.2 to 0.9 min | 3.5 min |
| cal_bench | once | 0.7 min | 0.7 min |
| cal_reset | once | 0.0 min | 0.0 min |
| cal_flow | once, two threads | 5.9 min | 5.9 min |
| faults of signoff/stage.toml | start-up (two rows) and model_gain at every corner, logic_bench, logic_reset and logic_reset_registers once | | 6.6 min of wall time for the six |
| signoff/mdac_core.toml | DRC, LVS, 4 corners, one fault | | about 1 min |

The times are wall times of each run, from its folder's files, with eight runs sharing the eight cores, so they read higher than the same run alone. The faults run after the rows, and the model_gain fault runs the model at four corners again.

| run | commit | wall time on 8 cores | CPU-minutes of user time | verdict (mdac_core and stage), exit |
|---|---|---|---|---|
| before stage_sine | 16fec16, 8340921 | 23 min 16 s, 23 min 52 s | 146, 156 | PASS and OPEN, exit 0 |
| first run with stage_sine | f0bd1e1 | 22 min 9 s | 137 | PASS and FAIL, exit 1: two comparator_threshold samples stopped, and the new logic_reset fault gave no figure |
| second run | dd9f129 | 25 min 47 s | 158 | PASS and OPEN, exit 0 |
| the sign-off run | 594d1b6 | 28 min 51 s | 180 | PASS and OPEN, exit 0 |

The last two runs are over the 25 minutes and about 150 CPU-minutes that CI must keep to. Between them only comparator_threshold's breakpoints and one warm-up cycle of peak_residue changed, and every bench read 10 to 25% slower in the later run; the same bench reads that far apart from run to run on this machine, so the runs above differ by more than their changes explain. We did not find a further cut in time. A whole run of b7d1fd9 on 8 cores shared with other jobs took 35 min 30 s and 217 CPU-minutes, and the same run held to 2 cores took 1 h 34 min 38 s for 183 CPU-minutes, inside CI's 120 minutes by 25 minutes. No 2-core run was made of the commits above; at that run's rate the 180 CPU-minutes of the sign-off run would take about 1 h 33 min on 2 cores.

## Design

Each block is one hand-written SPICE subcircuit in `cells/`, with the reason for each size beside the device. Sizes cite the gm/ID tables in `design/tables/`, which `design/mos_tables.py`, `design/gate_delays.py` and `design/strongarm_delay.py` build from ngspice sweeps at the four corners.

| block | file | design |
|---|---|---|
| bootstrap | cells/bootstrap.spice | bootstrapped NMOS input switch, one a side, driving the Cs and Cf bottom plates and, through four plate switches on the same boosted gate, the comparator plates |
| ota | cells/ota.spice | two-stage Miller OTA, PMOS input pair at 0.3 V, cascoded first stage, switched-capacitor CMFB |
| mdac_core | cells/mdac_core.spice | the OTA, the capacitor array (Cs = Cf = Csh = 16 units, Cpn = 2 + 1 units a side, unit 31.25 fF cap_cmim), the summing-node, flip-around and output-reset switches |
| comparator | cells/comparator.spice | capacitive threshold subtraction ahead of a StrongARM, SR latch and ready flag of kit cells; the plates track the input through the bootstrap's plate switches and sit on the ladder taps in phi2 |
| ladder | cells/ladder.spice | eight rppd segments from vrefp to vrefn, decoupled taps |
| decoder | cells/decoder.spice | pn latches closing at the sampling instant, one NAND and one inverter for each DAC, shift and PN control, gated by phi2 and the decided comparator levels |
| clockgen | cells/clockgen.spice | kit NAND, NOR and inverters with RC delays: phi1, phi1e, phi2, phi2e, strobe and the latch clear; phi1 and phi1_b split one gate before their drivers, with a resistor between the pins |
| bias | cells/bias.spice | constant-gm reference with an rppd resistor and a start-up branch; iota and vcmi |
| stage | cells/stage.spice | the blocks wired together, with the DAC, shift and PN switches |

The MDAC core is drawn by `layout/mdac_core.py` with gdstk from the kit's PCells: a common-centroid array of 102 units in a dummy ring with shielded bottom-plate tracks, summing nodes drawn as mirror images, and the input pair, second-stage drivers and output loads interdigitated with dummies (the note on the layout). Magic's netlist of it, with each transistor's fingers merged back into one device, stands in for the core in every bench of both configurations.

The benches are plain ngspice decks in `benches/`. stage_ramp converts a staircase over the five regions, and stage_sine a full-scale sine near Nyquist whose decisions, plate tracking and clock edges it reads at every conversion. The measurement code in `measure/` turns their records into the residue error, the code error through an ideal backend, the peak residue and the comparators' tracking; `tests/` holds its tests. Design failures and their fixes are kept in `doc/notes/`, and `doc/design_review.rst` lists the review findings and what covers each. `doc/crossings.md` has each block's shortest bench at the crossings of the corners that the specification's ranges allow. The two crossings of passives against transistors need corners of their own, in `crossings/stage_crossings.toml`, which stays outside `signoff/` so that CI does not run it.

The calibration logic is synthesisable SystemVerilog in `rtl/`, its self-checking bench and its Icarus reset test are in `tb/` (the note on the calibration logic), and `flow/` takes it through the kit's stock OpenROAD flow with one script (`flow/run.sh`). The real-number model of the stage, its ideal 12-bit backend and the record top that carries the long records are in `model/` (the note on the stage model). `model/parameters.py` measures the model's parameters on the transistors at each corner: the capacitors and the summing node's parasitics on the extracted core, the OTA's gain over the swing, the comparator thresholds, a .noise estimate, and a short whole-stage run whose stage gain the model must match (the note on the model parameters). `model/bench.py` then runs 2^23 conversions through the model and the calibration logic in Verilator, and `measure/spectrum.py` reads SNDR and SFDR from the last 2^14 words.
