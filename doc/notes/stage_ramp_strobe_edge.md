# Timestep too small at the later strobe edge

**What failed.** Once the strobe rose about 1.3 ns later (the note on the strobe while the plates tracked), stage_ramp at typ and reltol 1e-3 stopped with 'Timestep too small ... trouble with node "vdd_stage"' at 351.9 ns, 1.9 ns after a falling clk edge, where the four StrongARMs start to evaluate. slow_cold passed. An extra inverter that sharpens the strobe's RC edge moved the stop to 851.8 ns, at the same point of a later cycle.

**Cause.** The same solver stop as in the notes on the stage_ramp time step and on the solver stops of peak_residue: deterministic for one netlist, moved by almost any change, and not understood. The old breakpoints did not reach the strobe, which now rises 1.4 to 2.8 ns after the clk edge over the corners.

**Fix.** stage_ramp's clock is a PWL source with flat corners every 0.2 ns from 1 to 3.4 ns after each falling edge, which ngspice takes as breakpoints. peak_residue's corners and the model's whole-stage run (model/parameters.py, gain_stimulus) now start at 1 ns instead of 2.4 ns. stage_ramp then passed at all four corners (`signoff sim signoff/stage.toml stage_ramp --corner C -j 1`):

| corner | code_error_lsb | residue_error_mv | power_mw | CPU |
|---|---|---|---|---|
| typ | 0.426 | 0.124 | 0.560 | 146 s |
| slow_hot | 0.325 | 0.081 | 0.447 | 132 s |
| slow_cold | 0.441 | 0.176 | 0.350 | 109 s |
| fast_cold | 0.251 | 0.068 | 0.729 | 147 s |

At slow_cold the pulse clock had given 0.431 LSB and 0.172 mV. peak_residue ran two of its 20 samples at typ with the new corners (`signoff sim signoff/stage.toml peak_residue --corner typ --samples 2 -j 1`): neither stopped, and they read 0.652 and 0.682 Vref (0.711 and 0.741 Vref with wide PN). The other 18 samples were not run.
