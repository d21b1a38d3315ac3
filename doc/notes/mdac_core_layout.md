# MDAC core layout

The core is drawn by layout/mdac_core.py (`make layout`), which takes every device from the kit's PCells, one at a time in KLayout's Python, and places and wires them with gdstk. The GDS goes to build/gds/mdac_core.gds and is never committed.

![mdac_core layout](../mdac_core_layout.png)

## Floorplan

- Row A, at the top, holds every PMOS. Each bulk has its own NWell: tail (input pair), pair_p, pair_n and bias_feed, then one vdd well for the rest.
- Row B holds every NMOS with substrate taps between groups. It starts with the two top-plate switches, each just left of its summing stem, with a vss tap right of each stem; the CMFB replica devices fill the space between the stems and the bias devices follow the sumn stem, so no clocked switch stands next to either stem.
- Between the rows a channel carries one Metal4 track per net at 0.5 um pitch. Row A reaches its tracks on Metal3 from above and row B on Metal5 from below, so the two never meet on one layer.
- The capacitor array sits under row B, with its bottom-plate buses on Metal2 along its left edge.
- Beside the array, under row B, a band holds the divider and zero resistors, the refresh, sense and decoupling caps, and below them the two Miller caps. Row B's own risers stand too close for the band's to pass between them, so the band has a small channel of its own: Metal4 tracks that lead to Metal5 risers just past the end of row B. Vss tracks lie between the p and n groups of that channel. The Miller caps reach it on TopMetal2 over the band.

Each transistor keeps the finger count of the schematic. A poly bar joins the gates above the fingers, the even diffusion strips go to a Metal2 bar low in the active area and the odd strips to one high in it.

## Matched pairs

The input pair, the second-stage drivers and the output loads share one diffusion a pair, in two-finger units with a dummy finger at each end:

| pair | order of units | dummies |
|---|---|---|
| xpinput_p, xpinput_n | a b b a a b b a | gate on tail, the left one turned down |
| xndrive_p, xndrive_n | a b b a | gate on vss |
| xpload_p, xpload_n | a b b a b a a b b a | gate on vdd |

The first device's gates join above the fingers and the second's below, and the two drains go to Metal2 bars at different heights. The input pair is drawn to read the same when turned through 180 degrees, which swaps its two halves: the source bar lies in the middle with each drain bar next to its own gate bar, both gate bars run the whole slot, the three risers also cross the upper gate bar, the left dummy's gate is turned down and the right one's up, and the tail taps sit low on the left and high on the right, inside an NWell that reaches 1.2 um past the pair above and below. The loads have five units a side, so the centre pair is split and their centroids lie 0.1 unit apart. Each dummy finger's gate is tied to the outer diffusion strip, which is the source, so LVS drops it as a shorted dummy. The first-stage cascodes and loads stay as separate devices: the PMOS cascodes sit in wells of their own and the NMOS ones share neither source nor drain.

## Capacitor array

The active units form 12 columns by 9 rows inside a ring of dummy units, at 7.5 um by 8.0 um pitch.

- Columns alternate sides as p n n p p n n p p n n p, so each side is symmetric about the array centre.
- Within a side every group takes a unit and its mirror through the centre, so Cs, Cf, Csh and Cpn of both sides share one centroid. The rows below the centre cycle Cs, Cf and Csh diagonally.
- The single 3Vref/16 unit of each side (pnw) has no mirror partner. It sits next to the centre, 0.5 pitch (n) and 1.5 pitch (p) off it, and its mirror position holds a dummy.
- The ring and six inner positions are dummies. Both plates go to vss, the top plate through TopVia1 to the bottom plate and the bottom plate through Via4 to the plane below. LVS drops them as shorted dummies, so the schematic does not list them.
- Under the Metal5 bottom plates lies a vss plane on Metal4. Below it each row carries one Metal3 track per group present in the row (six, or four in the centre row), with a vss line between every two tracks. Every unit drops through one Via4 and one Via3, in a hole of the plane, onto its own track, so each unit sees the same wiring and no plate lies over another group's track.
- The tracks end on Metal2 buses at the left edge, again with a vss line between every two; the Cf buses come first and rise to the channel between vss lines.
- Top plates rise through TopVia2 onto one TopMetal2 strip per column. Every strip runs up over both TopMetal1 buses above the array and meets its own bus through TopVia2. Both buses span all twelve strips, and vss lines on TopMetal1 lie below, between and above them, each 1.64 um from a bus.
- The sump stem carries the strip of column 0 on up and the sumn stem that of column 2, 15 um apart. Both run from the sump bus to 1 um above the input pair, which spans between them, over a 4 um vss shield on TopMetal1 that stops only around the switch's via stack and below the pair.
- Both edge columns of the array are p, so the sump strips see the dummy ring and the substrate where the sumn strips see a neighbouring column. A Metal5 plate on vss under the sumn bus, 62.5 um long, gives sumn the same load to vss.

## Results

| figure | first cut | now | run |
|---|---|---|---|
| DRC, the kit's KLayout deck, one thread | 0 errors | 0 errors | `signoff run signoff/mdac_core.toml` |
| LVS | match | match, 171 devices and 27 ports | same run |
| planted fault (now layout_input_gates_open) | caught by LVS | caught by LVS | same run |
| bounding box | 235.5 um x 161.5 um | 205.7 um x 155.1 um | the GDS of `make layout` |
| mdac_core.area_um2 | 39002 | 31914 | `signoff run signoff/mdac_core.toml` |
| mdac_core.wiring_fF | 4689 | 3875 | the same run now; the sum of the first cut's extracted netlist before |
| cf_n to cs_n, cf_n to csh_n | 307 fF, 306 fF | 3.1 fF, 3.1 fF | `signoff extract signoff/mdac_core.toml mdac_core` |
| largest coupling between two bottom-plate nets | 307 fF | 3.5 fF (cs_n to csh_n) | same |

The whole run with the symmetric summing nodes took 1 min 42 s of wall time and 1 min 39 s of CPU (user) with -j 1, of which DRC 68 s, the four ota_loop corners 94 s and the fault 7 s.

The core is 1.4 times the 150 um x 150 um plan. Row A and row B are each about 150 um long with the channel between them, and the band beside the array makes the width; the space under the band, right of the array, is empty. The shielded bus stack added 6 um to the height.

## Summing node after extraction

Magic's capacitance-only extraction (`signoff extract signoff/mdac_core.toml mdac_core`), in fF. The table below is the history up to the layout that the section on the offset replaced; the couplings of the current layout are in that section.

| net | total | vss | other summing node | own Cf plate | own Cs plate | own Csh plate | tail | input pair drain | vcmi |
|---|---|---|---|---|---|---|---|---|---|
| sump, first cut | 96.9 | 32.8 | 32.8 | 5.6 | 5.5 | 5.7 | 4.4 | 2.2 | 1.1 |
| sump, now | 107.0 | 54.6 | 25.0 | 5.4 | 5.2 | 5.2 | 4.6 | 2.8 | 1.1 |
| sumn, first cut | 87.2 | 23.1 | 32.8 | 5.7 | 5.8 | 5.8 | 4.3 | 2.2 | 1.1 |
| sumn, now | 97.8 | 45.8 | 25.0 | 5.4 | 5.3 | 5.3 | 5.3 | 1.2 | 1.1 |

The coupling between the summing nodes fell by a quarter, but the vss line between the buses and the vss plane under the strips added more to vss, so the load on the differential summing node (to vss plus twice the coupling) is about the same as in the first cut. Most of what is left lies inside the array: the strips and the units' top plates over the plane and next to the dummy ring. The summing nodes differ by 9 fF to vss. With the vss line between the buses left out of a scratch copy of the script, the coupling is 27.5 fF and the load to vss 48.3 fF (sump) and 39.3 fF (sumn), so the line removes about as much load as it adds. The remaining 25 fF of coupling therefore lie below the buses, where p and n columns of the array neighbour each other six times.

## Loop on the extracted core

The analog configuration signoff/mdac_core.toml holds only the drawn core, because a row of kind analog stands only when every cell of its bench is laid out. Its ota_loop bench is benches/ota_loop_core.sp: the core alone in phi2, with the bias block's two nodes set by the kit's resistors (an rppd of 35 kohm from iota to vss, vcmi from an rppd divider of vcm with 2 pF), the open input switches as NMOS of their size, and the next stage as a transmission gate on phi2e into its 0.25 pF plates. The differential analysis is shared with the stage's ota_loop through benches/amplify_loop.spice. The CMFB control and reference are pins of the core (cmfb_control, cmfb_reference), so both benches reach them by the same name on the schematic and on the extracted netlist. Both configurations simulate Magic's netlist with each transistor's fingers merged back into one device (make extract), which reads about 2 deg more phase margin than the fingers apart.

From the whole `.ci/run` in a fresh clone of commit 2ca8a37 (signoff/mdac_core.toml SIGNOFF PASS, and ota_loop of signoff/stage.toml with the bias block and the bootstraps as schematic):

| figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| pm_deg, core alone | 75.89 | 72.76 | 75.95 | 76.81 |
| unity_mhz, core alone | 46.9 | 30.5 | 35.0 | 69.2 |
| pm_deg, in the stage's bench | 75.12 | 74.37 | 73.66 | 74.40 |
| cm_pm_deg, in the stage's bench | 82.91 | 81.52 | 82.43 | 83.38 |
| unity_mhz, in the stage's bench | 46.9 | 35.3 | 34.7 | 61.9 |
| cm_unity_mhz | 16.8 | 13.3 | 13.0 | 21.1 |
| dc_gain_db | 87.34 | 84.17 | 89.82 | 88.02 |
| feedback_factor at 1 MHz | 0.2440 | 0.2583 | 0.2592 | 0.2215 |
| summing_cap_ff | 455 | 375 | 368 | 598 |

The schematic core read 80.4 deg at typ (`signoff sim signoff/stage.toml ota_loop --corner typ --schematic -j 1`). The common-mode loop is slower than on the schematic (21.2 MHz at typ): control carries 57 fF of wiring, of which about 20 fF lies in parallel with the sense caps.

## What summing_cap_ff measures on a drawn array

ota_loop breaks the loop in the 16 Cf units only: the Norton current it injects is the admittance of a 16-unit replica times the injected voltage. It then takes the feedback factor as the loop gain over the OTA's gain at 1 MHz and turns it into summing-node capacitance, assuming that everything else at the summing node goes to an AC ground.

On the extracted array each summing node also has 5.4 fF of wiring to its own Cf bottom plate. This is about 0.33 fF a unit, between the unit's top-plate wiring and the edge of its own Metal5 plate, outside the kit's MIM model; the Cs and Csh groups carry the same. That part of Cf lies outside the break, so it stays closed while the loop gain is measured. With C_x for it and A for the OTA's gain, the bench then sees

    T / A = Cf / |C_total + A C_x|

and reads |A C_x| at 1 MHz, where A is about 100 or more, as summing-node capacitance. We reran copies of the typ deck with only parts of the extracted capacitance kept (ngspice on the run folder of `signoff sim signoff/mdac_core.toml ota_loop --corner typ`, on the layout of commit 74b9b8d, whose summing-node capacitances are those above):

| extracted capacitance kept | summing_cap_ff | feedback_factor |
|---|---|---|
| none | 170 | 0.2835 |
| none, plus an explicit 100 fF from each summing node to vss | 270 | 0.2683 |
| summing nodes to vss only (54.6 fF, 45.8 fF) | 220 | 0.2756 |
| all on the summing nodes except to cf_p and cf_n | 293 | 0.2649 |
| summing nodes to cf_p and cf_n only (5.4 fF a side) | 347 | 0.2576 |
| all on the summing nodes | 466 | 0.2427 |
| all | 461 | 0.2433 |

A capacitor to vss moves the figure by its own value, so the derivation holds for what it assumes. The 123 fF of the fourth row is what the summing node really carries (vss, twice the coupling, the own Cs, Csh and Pn plates, the tail). The 5.4 fF to the Cf plates add a further 177 fF. So for a drawn array summing_cap_ff and feedback_factor at 1 MHz overstate the summing-node load by about 170 fF; pm_deg and unity_mhz are not affected, since near the crossover A is about 4 and A C_x is about 20 fF against 2 pF.

The bench must count the wiring between each summing node and its Cf plate as part of Cf, or take the feedback factor where |A| C_x is small against C_total, near the crossover. The figures above are as the bench prints them.

The first cut's 260 fF from the Cf couplings fits the same mechanism: with cf_n coupled to cs_n and csh_n by 300 fF each, part of the output reached the summing node through Cs and Csh, whose plates move by the 300 Ohm DAC source impedance, a path outside the break that the bench also multiplies by A. We have not checked that figure on its own.

## Failures met

**Residue offset from unequal summing-node couplings.** With the extracted core, stage_ramp at typ read residue_error_mv 0.398 against 0.043 on the schematic, code_error_lsb 0.84, and a least-squares fit of its 16 conversions gave a differential offset of -0.29 mV at the residue. Copies of that run folder (`signoff sim signoff/stage.toml stage_ramp --corner typ -j 1`, cells.spice edited, 8 or 19 conversions) put the offset on the summing nodes:

| extracted core's capacitors kept | residue error, max | offset |
|---|---|---|
| none (devices only) | 0.042 mV | -0.004 mV |
| all | 0.398 mV | -0.286 mV |
| only those touching sump or sumn (50 of them) | 0.335 mV | -0.209 mV |
| all but those touching sump or sumn | 0.064 mV | +0.033 mV |
| only those touching sump or sumn, each set to the mean of itself and its mirror | 0.109 mV | -0.003 mV |
| the same, with only the couplings to vss made equal | 0.272 mV | -0.153 mV |

- Cause: a coupling c from a summing node to a net that moves by dV between the sampling instant and the end of the amplify phase puts c dV / Cf on its output (Cf = 0.5 pF). The summing nodes were not drawn alike. The sump stem rose beside the flip switches (outp, phi2) and over the ends of the channel tracks, the sumn stem beside a vss tap; the sump bus lay next to the dummy ring and the sumn bus under row B, with the n strips crossing the sump bus and the vss line; the input pair's upper gate bar (sump) lay next to its own drain bar and the lower one (sumn) next to the source bar, with every riser crossing only the lower one; the tail tap stood on one side; and both edge columns of the array are p.
- Fix: the stems continue the strips of columns 0 and 2 up to the pair, which spans between them, over vss shields on TopMetal1; both buses span all strips between equal vss lines; the input pair and its tail taps read the same turned through 180 degrees; no clocked switch stands next to a stem; the phi1e and vcmi tracks end as far past one stem as they start before the other; and a Metal5 plate on vss under the sumn bus balances what the edge columns give sump. A copy of the GDS trimmed to the array, each strip labelled, extracted by Magic alone (`magic -dnull` with the kit's magicrc, `extract all`, `ext2spice cthresh 0`), gave each edge column 8.3 fF to vss and the substrate against 4.1 to 4.5 fF to vss for each inner column. A trial layout with the sides of all columns swapped moved the excess to sumn. The plate's length was set on the extracted netlist of the full core.
- A column order with one edge on each side (for example n p n p p p n n n p n p) would remove the excess at its source, but no such order lets each group pair its units through the centre, and in that example the pn groups would sit half a pitch off it. We kept the present order.

Couplings of the summing nodes, from `signoff extract signoff/mdac_core.toml mdac_core` (`make couplings` lists them), in fF, each net against its mirror (p and n swapped):

| net (for sump; mirror for sumn) | sump before | sumn before | sump now | sumn now |
|---|---|---|---|---|
| vss | 54.55 | 45.82 | 61.06 | 61.09 |
| other summing node | 24.98 | 24.98 | 27.61 | 27.61 |
| own Cf plate | 5.355 | 5.402 | 5.255 | 5.344 |
| own Cs plate | 5.178 | 5.318 | 5.178 | 5.307 |
| own Csh plate | 5.180 | 5.319 | 5.180 | 5.308 |
| tail | 4.581 | 5.313 | 4.259 | 4.277 |
| own pair drain (pair_n; pair_p) | 2.843 | 1.153 | 3.068 | 3.127 |
| other pair drain | 0.279 | 0.218 | 0.202 | 0.218 |
| vcmi | 1.057 | 1.072 | 1.040 | 1.039 |
| own pn plate | 0.667 | 0.667 | 0.667 | 0.656 |
| phi1e | 0.563 | 0.587 | 0.565 | 0.565 |
| other side's cf | 0.384 | 0.396 | 0.351 | 0.350 |
| own pnw plate | 0.339 | 0.344 | 0.339 | 0.328 |
| own output | 0.195 | 0.058 | 0.002 | 0.003 |
| other output | 0.027 | 0.049 | 0.000 | 0.002 |
| phi2 | 0.069 | 0.032 | 0.000 | 0.002 |

Every coupling to a net that moves now matches its mirror within 2 % or 0.016 fF, and the clocks and outputs within 0.002 fF. The own Cs, Csh and Cf plates still differ by 1.7 to 2.4 %, about 0.1 fF; the difference follows the column order (it changed sign in the trial with the sides swapped), so it comes from the edge columns too. The bias and CMFB nets, which move little, take 0.17 fF of sump and 0.42 fF of sumn.

With the symmetric summing nodes, `signoff sim signoff/stage.toml stage_ramp --corner typ -j 1` (whole stage, the run's cells.spice holding the extracted core, 11 min 3 s of wall time and 11 min 2 s of CPU on a shared machine) reads:

| figure | schematic | extracted, previous layout | extracted, now |
|---|---|---|---|
| residue_error_mv | 0.043 | 0.398 | 0.128 |
| code_error_lsb | not rerun | 0.84 | 0.393 |
| offset at the residue, least-squares fit with gain over the 16 conversions | not rerun | -0.29 mV | +0.046 mV |
| largest error once the fitted offset is removed | not rerun | not rerun | 0.086 mV |

The offset left is close to the +0.033 mV that the couplings away from the summing nodes gave in the trial above.

At slow_cold, `signoff sim signoff/stage.toml stage_ramp --corner slow_cold -j 1` on the same extracted core (10 min 34 s of wall time, 10 min 31 s of CPU) reads residue_error_mv 0.186 (0.22 on the schematic), code_error_lsb 0.472 and a fitted offset of +0.025 mV. stage_ramp on the extracted core was not run at slow_hot or fast_cold.

**Miller-cap stack off its cap.** Moving the bias and CMFB devices next to the stems shifted the band's risers, and LVS then found comp_n joined to the comp_p rppd and to the top plate of the comp_p Miller cap.

- Cause: the script stepped each Miller cap's via stack away from the band's drops and islands with no bound, so with no free spot over the comp_n cap the stack walked onto the comp_p cap.
- Fix: the stack now takes the free spot over its own cap nearest its start, and the script stops with an error where there is none.

**No operating point at slow_cold on the extracted core.** ota_loop at slow_cold stopped its operating point with "source stepping failed" and fell back to a transient operating point, which had not finished after 17 CPU minutes.

- Cause: Magic leaves the body of each rppd as a net of its own, with about 6 fF (divider) or 1.3 fF (zero resistor) to vss and couplings to its neighbours, but no DC path; signoff ties each such net to ground through 1e15 Ohm. Copies of the slow_cold deck with only the operating point converge by dynamic gmin stepping within seconds once the six body nets are dropped, or their tie is 1e12 Ohm, or every node gets 1e12 Ohm; with the tie at 1e15 Ohm the bench fails as described, and without any tie ngspice reports a singular matrix at a body net. Lowering ngspice's pivtol to 1e-16 alone does not help. The schematic, whose rppd have no body net, converges at slow_cold in 4 s.
- No layout removes the body net while the core has rppd resistors, so we mend it in the simulation: signoff/mdac_core.toml now sets `rshunt=1e12` in its [spice] options, which gives every node 1 TOhm to ground. At typ this moves pm_deg by less than 0.001 deg and summing_cap_ff by 0.7 fF (the typ run folder with and without the option).
- signoff/stage.toml sets the same option, and ota_loop through it finds its slow_cold operating point (71.75 deg).

**Bottom-plate coupling.** The first cut ran all eleven bottom-plate nets on shared Metal4 tracks under every row, each 0.22 um from its neighbours over the whole array width. The lateral coupling between neighbouring tracks was 307 fF (cf_n to cs_n) and 306 fF (cf_n to csh_n). The tracks now lie on Metal3 under a vss plane on Metal4, with a vss line between every two and only the groups present in each row, and the buses have vss lines between them. Each Cf net now carries about 470 fF of wiring, 385 fF of it to vss, against 761 fF before, 613 fF of it to the Cs and Csh nets.

**Summing-node wiring.** The summing buses ran 1.8 um apart over 80 um, and the two stems 4.5 um apart up to row A. The buses are now 7 um apart with a vss line between them, and the stems rise on either side of the input pair. The sump to sumn coupling fell from 32.8 fF to 25.0 fF; the rest is described above.

**Area.** The first cut was 235.5 um x 161.5 um: the Miller caps stood at the end of row A and the other caps and the resistors after the end of row B. They now sit beside the array under row B, which gives 212.4 um x 149.1 um.

**Input pair without dummies.** The input pair was two devices side by side. It is now interdigitated with dummies, as are the second-stage drivers and the output loads.

**Metal2 spacing between neighbouring devices.** The first GDS had 49 M2.b errors of 0.125 to 0.205 um between the terminal bars of adjacent transistors. The placement cursor gave each device its active origin, while the bars reach half the slot margin to the left of it. Each device is now placed by the left edge of its slot.

**Ideal elements in the schematic.** LVS refused the schematic while the cparasitic wire loads were still in mdac_core and ota. They were removed, since the extracted netlist now carries the wiring.
