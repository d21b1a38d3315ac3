# MDAC core layout

The core is drawn by layout/mdac_core.py (`make layout`), which takes every device from the kit's PCells, one at a time in KLayout's Python, and places and wires them with gdstk. The GDS goes to build/gds/mdac_core.gds and is never committed.

![mdac_core layout](../mdac_core_layout.png)

## Floorplan

- Row A, at the top, holds every PMOS and the two Miller caps. Each bulk has its own NWell: tail (input pair), pair_p, pair_n and bias_feed, then one vdd well for the rest.
- Row B holds every NMOS with substrate taps between groups, then the CMFB caps, the cascode decoupling cap and the rppd resistors, which hang below the row beside the array.
- Between the rows a channel carries one Metal4 track per net. Row A reaches its tracks on Metal3 from above and row B on Metal5 from below, so the two never meet on one layer.
- The capacitor array sits under row B, with its bottom-plate buses on Metal3 along its left edge.

Each transistor keeps the finger count of the schematic. A poly bar joins the gates above the fingers, the even diffusion strips go to a Metal2 bar low in the active area and the odd strips to one high in it.

## Capacitor array

The active units form 12 columns by 9 rows inside a ring of dummy units, at 7.5 um by 8.0 um pitch.

- Columns alternate sides as p n n p p n n p p n n p, so each side is symmetric about the array centre.
- Within a side every group takes a unit and its mirror through the centre, so Cs, Cf, Csh and Cpn of both sides share one centroid. The rows below the centre cycle Cs, Cf and Csh diagonally.
- The single 3Vref/16 unit of each side (pnw) has no mirror partner. It sits next to the centre, 0.5 pitch (n) and 1.5 pitch (p) off it, and its mirror position holds a dummy.
- The ring and six inner positions are dummies. Both plates go to vss, the top plate through TopVia1 to the bottom plate. LVS drops them as shorted dummies, so the schematic does not list them.
- Every row has the same eleven Metal4 bottom-plate tracks under it, and every unit drops onto its own track with one Via4, so each unit sees the same wiring.
- Top plates rise through TopVia2 onto one TopMetal2 strip per column. The strips end on two TopMetal1 buses above the array, and sump and sumn reach the input gates and the top-plate switches on TopMetal2 stems.
- Bottom-plate wiring stays on Metal3 and Metal4 under the Metal5 plates, and the summing-node wiring stays on the top metals, so the two never run side by side.

## Results

| figure | value | run |
|---|---|---|
| DRC, the kit's KLayout deck, one thread | 0 errors | `signoff run signoff/mdac_core.toml` |
| LVS | match | same run |
| bounding box | 235.5 um x 161.5 um | the GDS of `make layout` |
| mdac_core.area_um2 | 39002 | same run |

The core is about 1.7 times the 150 um x 150 um plan. The channel and the two rows are wider than the array, and the space beside the array under the right half of row B holds only the CMFB caps and the resistors.

## Summing node after extraction

Magic's capacitance-only extraction puts 97 fF of wiring on sump and 87 fF on sumn, against 25 fF each in the old estimate. Of it, 32.8 fF lies between sump and sumn, 32.8 fF (sump) and 23.1 fF (sumn) to vss, and about 5.6 fF to each bottom-plate group of the same side.

The ota_loop bench on the extracted core (`signoff run signoff/mdac_core.toml`):

| figure | typ | slow_hot | slow_cold | fast_cold | typ, schematic |
|---|---|---|---|---|---|
| pm_deg | 70.67 | 69.69 | no result | 70.38 | 80.41 |
| cm_pm_deg | 74.70 | 73.97 | | 74.40 | 75.96 |
| unity_mhz | 42.44 | 32.54 | | 54.87 | 51.62 |
| feedback_factor | 0.2332 | 0.2491 | | 0.2101 | 0.2798 |
| summing_cap_ff | 550 | 453 | | 708 | 193 |

The schematic column is `signoff sim signoff/stage.toml ota_loop --corner typ --schematic -j 1`, without the estimated wire loads.

The summing-node figure grows by far more than the extracted capacitance. We reran copies of the typ deck with parts of the extracted coupling removed:

| extracted wiring kept | summing_cap_ff | feedback_factor | pm_deg |
|---|---|---|---|
| none | 169 | 0.2836 | 82.1 |
| only capacitors touching sump or sumn | 464 | 0.2429 | 83.1 |
| the same without sump to sumn | 404 | 0.2502 | 82.8 |
| all but the couplings of cf_p and cf_n | 290 | 0.2654 | 77.5 |
| all | 550 | 0.2332 | 70.7 |

About 65 fF on each summing node moves summing_cap_ff by about 300 fF, and the couplings of the Cf bottom plates (cf_n to cs_n 307 fF, cf_n to csh_n 306 fF, from the shared tracks under each row) move it by a further 260 fF although they do not touch the summing node. We have not found why the figure reacts this strongly. The bench derives it from the loop gain and the Cf replica, so the next step is to check that derivation against a direct AC measurement of the summing-node admittance on the extracted netlist.

## Failures met

**No operating point at slow_cold on the extracted core.** ota_loop at slow_cold stops its operating point with "source stepping failed" and falls back to a transient operating point, which had not finished after 17 CPU minutes. The same happens through `signoff sim signoff/stage.toml ota_loop --corner slow_cold -j 1`. Restoring pre_layout=1 on the extracted transistors did not help. The cause is not found yet, so the phase-margin row has no slow_cold figure on the extracted core.


**Metal2 spacing between neighbouring devices.** The first GDS had 49 M2.b errors of 0.125 to 0.205 um between the terminal bars of adjacent transistors. The placement cursor gave each device its active origin, while the bars reach half the slot margin to the left of it. Each device is now placed by the left edge of its slot.

**Ideal elements in the schematic.** LVS refused the schematic while the cparasitic wire loads were still in mdac_core and ota. They were removed, since the extracted netlist now carries the wiring.
