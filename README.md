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
```

## Results

The rows below are the specification's, with the worst case over the corners or mismatch samples. They come from one whole `.ci/run` in a fresh clone of commit b28d46e (27 min 8 s on 8 cores, 199 CPU-minutes of user time). That run ended SIGNOFF PASS for `signoff/mdac_core.toml` and SIGNOFF OPEN for `signoff/stage.toml`, whose open rows are the bootstrap_stress rows and the parts that are not built yet; the sources since differ from that commit only in documents. The MDAC core is drawn: residue_error and phase_margin run on the netlist that Magic extracts from its layout, with the rest of the stage on its schematic (signoff prints such mixed runs as "on the schematic"). Every other transistor figure is schematic. The model rows wait for the model.

| row | limit | worst figure | where | source | bench |
|---|---|---|---|---|---|
| function_typ: code error through an ideal backend with D_comp and PN removed | 2 LSB | 0.40 LSB | typ | extracted core, rest schematic | stage_ramp |
| function: the same at every corner | 2 LSB | 0.49 LSB | slow_cold | extracted core, rest schematic | stage_ramp, four corners |
| residue_error: against the ideal shifted transfer after a fitted gain | 0.5 mV | 0.161 mV | slow_cold | extracted core, rest schematic | stage_ramp, four corners |
| power at 10 MS/s, bench clock and reference excluded | 2.5 mW | 0.559 mW | typ | extracted core, rest schematic | stage_ramp |
| peak_residue with Vref/8 PN | 0.8 Vref | 0.686 Vref | typ, sample 2 of 20 | extracted core, rest schematic | peak_residue, 20 samples |
| pn_wide_peak with 3Vref/16 PN (stretch) | 1.0 Vref | 0.744 Vref | typ, sample 2 of 20 | extracted core, rest schematic | peak_residue, 20 samples |
| threshold sigma, -3Vref/4, -Vref/4, +Vref/4, +3Vref/4 | 10 mV | 4.54, 4.64, 4.45, 4.72 mV | typ, 30 samples | schematic | comparator_threshold |
| phase_margin, amplify-phase loop with next-stage load | 60 deg | 73.7 deg | slow_cold | extracted core, bias and switches schematic | ota_loop, four corners |
| phase_margin of the drawn core alone, with the bench's bias | 60 deg | 72.8 deg | slow_hot | extracted core | ota_loop of signoff/mdac_core.toml, four corners |
| cm_phase_margin | 45 deg | 81.5 deg | slow_hot | extracted core, rest schematic | ota_loop, four corners |
| startup_time, 1 us and 100 us supply ramps | 5 us | 0.86 us | slow_hot | schematic | bias_startup, four corners |
| startup_current | 2 uA | 14.0 uA | slow_cold | schematic | bias_startup, four corners |
| bootstrap_stress, the project's own row | 1.32 V | 1.3525 V, not met | fast_cold | schematic | bootstrap_stress, four corners |
| bootstrap_stress at slow_cold and 1.32 V, own row | 1.32 V | 1.3727 V, not met | slow_cold, 1.32 V | schematic | bootstrap_stress |
| DRC, LVS of the drawn core | 0 errors, match | 0 errors, 171 devices and 27 ports match | | layout | signoff/mdac_core.toml |
| sndr, gcal, model_gain | | not built | | model | the model and the calibration logic come later |
| logic bench, reset and flow rows | | not built | | | |

Both planted start-up faults and the planted layout fault (the stems cut off the input gates, caught by LVS) were caught. The core measures 205.7 um by 155.1 um (31,914 um2 in its bounding box, 3,875 fF of extracted wiring). bootstrap_stress stays unmet after three attempts and is listed as out of reach at a 1.32 V supply, with the reasons in `signoff/pending` and the note on the third attempt.

The layout of the core (`make layout-plot`, from build/gds/mdac_core.gds):

![Layout of the MDAC core](doc/mdac_core_layout.png)

The plot shows the 16 residues of an earlier stage_ramp run at typ on the ideal shifted transfer (schematic, drawn by `doc/plot_transfer.py`, which needs matplotlib).

![Measured residues on the ideal shifted transfer, stage_ramp at typ, schematic](doc/residue_transfer.png)

## Ports

| port | direction | level | function |
|---|---|---|---|
| vinp, vinn | in | vcm +- Vref/2 | differential input, sampled at the falling clk edge |
| clk | in | 0 / vdd | 10 MHz; high is the track phase |
| vrefp, vrefn, vcm | in | 0.85, 0.35, 0.6 V | bench reference; the ladder draws 62.5 uA |
| pn, pn_en, pn_wide | in | logic | PN bit, PN on, 3Vref/16 mode; registered at the falling clk edge, launched by the calibration on the rising edge |
| voutp, voutn | out | vcm +- 0.16 V | residue, held until phi2e falls |
| phi2e | out | logic | the next stage samples the residue on its falling edge, at the rising clk edge |
| t0, t1, t2, t3 | out | logic | comparator thermometer (-3Vref/4, -Vref/4, +Vref/4, +3Vref/4), cleared at the sampling edge and valid from the decision to the next sampling edge |
| vdd, vss | supply | 1.08 to 1.32 V | |

## Use

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, Magic, Netgen and KLayout as the machine has them, Python 3 with NumPy and pytest, gdstk in the kit's EDA Python for the layout (`make layout` installs it), and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make stage` | the main job: draws and extracts the core, then the whole stage on transistors converts its staircase at typ (`CORNER=slow_hot` for another corner) |
| `make test` | the tests of the measurement code and the finger merge |
| `make signoff` | every check of `signoff/mdac_core.toml` (DRC, LVS, the extracted loop) and of `signoff/stage.toml` over all corners and mismatch samples |
| `make sim BENCH=ota_loop CORNER=typ` | one bench at one corner while designing |
| `make layout`, `make extract`, `make layout-plot` | the core's GDS in build/gds, Magic's netlist with merged fingers in build/extracted, the layout picture |
| `make couplings` | each summing-node coupling of the extracted core against its mirror |
| `make tables`, `make stimulus` | regenerate the sizing tables and the stage_ramp stimulus |
| `make model-binary` | the real-number model with the calibration logic, built once into build/model/record (Verilator) |
| `make cal-bench`, `make cal-reset` | the calibration's self-checking bench around the model (`failures = N`) and its Icarus reset test (`unknown_outputs = N`) |
| `make gcal`, `make gcal-seeds` | g_cal against the model's true gain after 2^23 conversions of a -0.5 dBFS tone with the gain 1% low, at nominal parameters, for seed 1 or for 30 seeds |

`.ci/run` installs what it needs, runs `make test`, builds and extracts the core, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`.

## CPU time

A whole-stage conversion first cost about 31 s of CPU, and the sign-off run took 57 minutes on 8 cores and about 390 CPU-minutes. We cut the logic from 510 to 338 transistors, started the operating point from the latches' and clocks' track-phase state, lifted the largest time step to 1 ns, decoupled the stage's supply so that stage_ramp converges at reltol 1e-3, merged the extracted core's fingers back into one device each, and made peak_residue convert in its bisection trials (about 20 cycles a sample in place of 31) at reltol 1e-3, with the four searches in rounds and one pause a round (the note on the solver stops of peak_residue). stage_ramp now converts 19 times in 4.0 to 4.5 min of CPU at a corner when run alone beside other work, about 12 to 13 s a conversion with the operating point (the note on the CPU time of a whole-stage conversion). Samples and corners are as locked.

| bench | runs in CI | CPU a run | CPU in the run of b28d46e | before the cut |
|---|---|---|---|---|
| stage_ramp | 4 corners | 4.6 to 5.0 min | 19 min | 38 min |
| peak_residue | 20 samples at typ | 5.5 to 8.7 min | 124 min | about 330 min |
| comparator_threshold | 30 samples at typ | 1.1 to 2.1 min | 43 min | 21 min |
| ota_loop | 4 corners | 0.3 to 0.4 min | 1.4 min | 1 min |
| bias_startup | 4 corners, and 4 more for each of two faults | 0.6 to 0.9 min | 8.5 min | 6 min |
| bootstrap_stress | 4 corners and the 1.32 V row | 1.7 to 2.0 min | 9.4 min | 5 min |
| signoff/mdac_core.toml | DRC, LVS, 4 corners, one fault | | about 1 min | |

The CPU of each run is its wall time in that run, with eight runs sharing the eight cores, so it reads higher than the same run alone (a peak_residue sample takes about 3.5 min alone, and comparator_threshold took 34 to 43 s a sample in the run before the cut, on the same bench with a wider first bracket). The whole `.ci/run` took 27 min 8 s on 8 cores and 199 CPU-minutes of user time (200 with system time), against the 30 minutes and about 200 CPU-minutes that CI aims at. On a 2-core machine, where fewer runs share the memory, we expect about 100 minutes, inside CI's 120; that was not run. peak_residue is most of it.

## Design

Each block is one hand-written SPICE subcircuit in `cells/`, with the reason for each size beside the device. Sizes cite the gm/ID tables in `design/tables/`, which `design/mos_tables.py`, `design/gate_delays.py` and `design/strongarm_delay.py` build from ngspice sweeps at the four corners.

| block | file | design |
|---|---|---|
| bootstrap | cells/bootstrap.spice | bootstrapped NMOS input switch, one a side, driving the Cs and Cf bottom plates |
| ota | cells/ota.spice | two-stage Miller OTA, PMOS input pair at 0.3 V, cascoded first stage, switched-capacitor CMFB |
| mdac_core | cells/mdac_core.spice | the OTA, the capacitor array (Cs = Cf = Csh = 16 units, Cpn = 2 + 1 units a side, unit 31.25 fF cap_cmim), the summing-node, flip-around and output-reset switches |
| comparator | cells/comparator.spice | capacitive threshold subtraction ahead of a StrongARM, SR latch and ready flag of kit cells |
| ladder | cells/ladder.spice | eight rppd segments from vrefp to vrefn, decoupled taps |
| decoder | cells/decoder.spice | pn latches closing at the sampling instant, one NAND and one inverter for each DAC, shift and PN control, gated by phi2 and the decided comparator levels |
| clockgen | cells/clockgen.spice | kit NAND, NOR and inverters with RC delays: phi1, phi1e, phi2, phi2e, strobe and the latch clear |
| bias | cells/bias.spice | constant-gm reference with an rppd resistor and a start-up branch; iota and vcmi |
| stage | cells/stage.spice | the blocks wired together, with the DAC, shift and PN switches |

The MDAC core is drawn by `layout/mdac_core.py` with gdstk from the kit's PCells: a common-centroid array of 102 units in a dummy ring with shielded bottom-plate tracks, summing nodes drawn as mirror images, and the input pair, second-stage drivers and output loads interdigitated with dummies (the note on the layout). Magic's netlist of it, with each transistor's fingers merged back into one device, stands in for the core in every bench of both configurations.

The benches are plain ngspice decks in `benches/`. The measurement code in `measure/` turns their records into the residue error, the code error through an ideal backend and the peak residue; `tests/` holds its tests. Design failures and their fixes are kept in `doc/notes/`, and `doc/design_review.rst` lists the review findings and what covers each. `doc/crossings.md` has each block's shortest bench at the crossings of the corners that the specification's ranges allow. The two crossings of passives against transistors need corners of their own, in `crossings/stage_crossings.toml`, which stays outside `signoff/` so that CI does not run it.

The calibration logic is synthesisable SystemVerilog in `rtl/`, and its benches are in `tb/` (the note on the calibration logic). The real-number model of the stage, its ideal 12-bit backend and the record top that carries the long records are in `model/` (the note on the stage model). The model's parameters from the block simulations, its bench and the flow of the logic are not built yet; `signoff/pending` lists them with every row that is not met.
