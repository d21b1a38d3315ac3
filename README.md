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

RESULTS_TABLE

## Use

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off; `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`.

| command | what it does |
|---|---|
| `make stage` | the main job: the whole stage on transistors converts its staircase at typ (`CORNER=slow_hot` for another corner) |
| `make test` | the measurement tests |
| `make signoff` | every check of `signoff/stage.toml` over all corners and mismatch samples |
| `make sim BENCH=ota_loop CORNER=typ` | one bench at one corner while designing |
| `make tables`, `make stimulus` | regenerate the sizing tables and the stage_ramp stimulus |

`.ci/run` installs what it needs, runs `make test`, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending`.

## CPU time

CPU_TABLE

## Design

Each block is one hand-written SPICE subcircuit in `cells/`, with the reason for each size beside the device. Sizes cite the gm/ID tables in `design/tables/`, which `design/mos_tables.py`, `design/gate_delays.py` and `design/strongarm_delay.py` build from ngspice sweeps at the four corners.

| block | file | design |
|---|---|---|
| bootstrap | cells/bootstrap.spice | bootstrapped NMOS input switch, one a side, driving the Cs and Cf bottom plates |
| ota | cells/ota.spice | two-stage Miller OTA, PMOS input pair at 0.3 V, cascoded first stage, switched-capacitor CMFB |
| mdac_core | cells/mdac_core.spice | the OTA, the capacitor array (Cs = Cf = Csh = 16 units, Cpn = 2 + 1 units a side, unit 31.25 fF cap_cmim), the summing-node, flip-around and output-reset switches |
| comparator | cells/comparator.spice | capacitive threshold subtraction ahead of a StrongARM, SR latch and ready flag of kit cells |
| ladder | cells/ladder.spice | eight rppd segments from vrefp to vrefn, decoupled taps |
| decoder | cells/decoder.spice | kit cells: pn registers on the falling clk edge, DAC, shift and PN controls gated by phi2 and each comparator's ready |
| clockgen | cells/clockgen.spice | kit cells and RC delays: phi1, phi1e, phi2, phi2e, strobe and the latch clear |
| bias | cells/bias.spice | constant-gm reference with an rppd resistor and a start-up branch; iota and vcmi |
| stage | cells/stage.spice | the blocks wired together, with the DAC, shift and PN switches |

The benches are plain ngspice decks in `benches/`. The measurement code in `measure/` turns their records into the residue error, the code error through an ideal backend and the peak residue; `tests/` holds its tests. Design failures and their fixes are kept in `doc/notes/`, and `doc/design_review.rst` lists the review findings and what covers each.

The calibration logic, the real-number model and the drawn MDAC core are not built yet; `signoff/pending` lists them with every row that is not met.
