# ota_loop judged the loop without the stage's switches

**What failed.**
- ota_loop and ota_loop_core put the Cs, Csh, Cpn and wide Cpn plates on vcm through 300 Ohm resistors in place of the sub-DAC, shift and PN switches. The 8 um / 16 um vcm transmission gates of cells/stage.spice read about 3.1 kOhm at slow_cold, ten times more, and the benches left out the junctions of the open gates and the stage's wire loads on the plates, references and outputs.
- The "summing nodes on vcmi" condition of the working-state check in benches/amplify_loop.spice could not fail. The 1 TH inductors short each summing node to vcmi at DC, so it printed 0 mV at every corner.

**Cause.** The benches were written before the stage's switches were sized, and the check read a level that the bench itself imposes.

**Fix.**
- benches/mid_code_switches.spice holds the stage's 48 switch transistors with their sizes and junction areas, the mid-code gates closed and the others open, each control held through 1 kOhm (about a decoder driver), the bench references through 5 Ohm as in the stage fixture, and the stage's wire loads on the nets it shares with the core. Both loop benches include it. tests/test_bench_switches.py keeps its devices and wire loads equal to those of cells/stage.spice.
- The working-state check now reads the current that the hold inductors feed into the summing nodes and requires under 10 nA. In the stage that current would charge the node, and 10 nA moves its 2 pF by 0.25 mV over the 50 ns amplify phase. It reads 0.011 nA at typ and 0.054 to 0.059 nA at fast_cold. A scratch copy of the typ deck with 1 MOhm from sump to vcm read 297 nA and printed nan for every figure.
- ota_loop_core keeps its transmission gate as the next-stage switch. signoff/mdac_core.toml is of kind analog, and there a row whose bench holds a cell with no layout fails with "has no layout yet". The bootstrap has no layout, so listing its schematic would fail the core's phase_margin row. A `signoff sim` of ota_loop_core with the bootstrap listed printed "met on the schematic" at typ (76.0 deg), which that kind does not accept.

**Figures.** `signoff sim signoff/stage.toml ota_loop --corner C -j 1` and `signoff sim signoff/mdac_core.toml ota_loop --corner C -j 1`, before (commit 35dad86) and after:

| configuration | figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|---|
| stage.toml | pm_deg, 300 Ohm | 75.1 | 74.4 | 73.7 | 74.4 |
| stage.toml | pm_deg, stage switches | 75.9 | 78.5 | 80.7 | 73.7 |
| stage.toml | cm_pm_deg, 300 Ohm | 82.9 | 81.5 | 82.4 | 83.4 |
| stage.toml | cm_pm_deg, stage switches | 82.8 | 81.4 | 82.3 | 83.2 |
| mdac_core.toml | pm_deg, 300 Ohm | 75.9 | 72.8 | 75.9 | 76.8 |
| mdac_core.toml | pm_deg, stage switches | 76.7 | 76.4 | 83.3 | 76.0 |

The rows (pm_deg at least 60, cm_pm_deg at least 45) hold at every corner. The switch resistance in series with Cs and Csh gives the feedback factor a phase lead near the crossover, so the margin rises where the switches are weakest (slow_cold, 7 deg). At fast_cold the stronger switches and the 15 fF output wiring take 0.7 to 0.8 deg off.
