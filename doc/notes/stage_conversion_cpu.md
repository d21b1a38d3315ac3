# CPU time of a whole-stage conversion

**What failed.** One conversion of the whole stage cost about 47 s of CPU in the first netlist (1,055 PSP devices with the bench), against 8 to 15 s in the plan's CPU table.

**Cause.** Nearly all time points fall in the 5 ns after each clock edge, where the clock generator, the comparators, the decoder and the OTA slewing switch in sequence: about 650 points and 3 to 5 Newton iterations a point each cycle. Every iteration loads all PSP devices, at about 10 us a device. Raising the largest step from 0.2 ns to 5 ns saved only 10%.

**Fix.**
- The clock generator's two long delays (1 ns of non-overlap and 2.3 ns before phi2) are now rppd and cap_cmim sections into an inverter, in place of nine delay cells.
- The benches lost six of their seven registers. Only pn still leaves a register clocked as the calibration launches it; pn_en and pn_wide come from tie cells or a register where the bench changes them, and t[3:0] is read at the rising edge, where the calibration samples it.
- A conversion now costs about 30 s at typ with other runs beside it. stage_ramp therefore converts 16 points after 3 warm-up conversions, not 40, and peak_residue bisects over +-32 mV in 6 steps and converts each threshold on its adverse side only (8 conversions in place of 16).

## Logic cut and simulator settings

A conversion still cost about 31 s at typ (743 devices in the stage). We cut the logic and the operating point and lifted the largest time step:
- The decoder's three flip-flops with reset became static transmission-gate latches, and its AND gates and inverter pairs became one NAND a control with one inverter, sized for its switches (248 to 118 devices, see the note on the decoder and clock generator).
- The clock generator's AND, OR and delay cells became NAND and NOR gates and RC sections (98 to 56 devices).
- The bench's pn launch register is a static master-slave register of 18 devices in place of a 32-device kit flip-flop.
- The stage fixture starts the SR latches, the register, the clocks and the switch controls in their track-phase state (see the note on the latch and clock start states).
- stage_ramp runs `tran 0.2n <stop> 0 1n`. With no largest step, ngspice capped every step at the 0.2 ns print step, which forced 500 of the 975 time points of each conversion.
- reltol stays at 1e-4 (`[spice] options = "reltol=1e-4 method=gear"`). At 1e-3 the time points fell by about half again, but runs stopped at random phi2 edges with a timestep too small (see the note on that failure).

The stage now holds 571 devices and the stage_ramp bench 635, against 743 and 821.

peak_residue includes the same fixture, so it gets the start states and the lean register as it stands. Its transient can take the same largest step, `tran 0.2n <stop> 0 1n`, at the same reltol=1e-4 with method=gear.

### Figures

All from the schematic, stage_ramp, `signoff sim signoff/stage.toml stage_ramp --corner C -j 1` (with `--out` where two ran together), one thread, with the machine shared with other runs. The first row is the netlist before the cut, the second the decoder and register alone with the old settings.

| run | corner | code_error_lsb | residue_error_mv | power_mw | stage_gain | CPU, 19 conversions |
|---|---|---|---|---|---|---|
| before | typ | 0.308 | 0.0432 | 0.559 | 1.0002 | 16 min 3 s |
| decoder and register | typ | 0.307 | 0.0434 | 0.557 | 1.0002 | 10 min 39 s |
| now | typ | 0.266 | 0.0373 | 0.557 | 1.0003 | 6 min 56 s |
| now | slow_cold | 0.696 | 0.224 | 0.348 | 1.0008 | 7 min 43 s |
| now | fast_cold | 0.251 | 0.0219 | 0.723 | 1.0011 | 8 min 2 s |
| now | slow_hot | 0.292 | 0.0827 | 0.445 | 1.0002 | 8 min 5 s |

Before the cut the sign-off run read 0.58 LSB and 0.22 mV at slow_cold; fast_cold was not rerun before the cut. The output and summing-node common modes stayed within 14 mV of their targets in every run, so no figure was gated.

### One conversion

A timing copy of the deck converts 5 times (3 warm-up) with `rusage everything` after the transient. "Total analysis time" less "Transient analysis time" is the operating point. The copy before the cut is the run folder's run.sp and cells.spice with the conversions set to 5; the copy after it was assembled from the same bench and cell files:

    sed -e 's/^\.csparam conversions=.*/.csparam conversions=5/' -e '/^tran /a rusage everything' run.sp > timing.sp
    SPICE_USERINIT_DIR=<run folder>/../../../spice ngspice -b timing.sp

| netlist | operating point | CPU a conversion | time points a conversion | iterations a point |
|---|---|---|---|---|
| before | 20.1 s | 47.1 s | 975 | 4.0 |
| now | 7.5 s | 26.9 s | 562 | 4.9 |

These two ran at different times on a loaded machine. The whole runs above, 50.7 s and 21.9 s a conversion, put the saving at 57%. Scaled to the 31 s of the first measurement, a conversion costs about 13 s.

## Third round: supply decoupling, merged fingers, fewer peak_residue cycles

The drawn core brought the stage's transistor count back up: Magic extracts every finger as its own device, 205 in place of the schematic's 56, and each is loaded at every iteration. Three more changes followed.

- make extract merges the fingers of each transistor in Magic's netlist back into one device with ng (layout/merge_fingers.py), and both configurations simulate that netlist (`extracted`). Over 8 conversions of stage_ramp at typ, run side by side, it took 421 s of CPU against 489 s with the fingers apart, with the same residues within 0.02 mV.
- A gate capacitor decouples the stage's supply, and stage_ramp runs at reltol 1e-3, see the note on the timestep at reltol 1e-3. stage_ramp at a corner now takes 4.0 to 4.5 min of CPU for 19 conversions, about 12 to 13 s a conversion with the operating point, on the machine shared with other runs.
- peak_residue converts in its bisection trials with the adverse PN sign, searches +-8 mV before it widens once to 16 mV further out, and converts once with wide PN at the comparator whose threshold moved furthest: 19 to 23 cycles a sample with two warm-up cycles, against 31. A sample cost 8 to 11 min of CPU at 3e-4 in the whole sign-off run, with eight runs sharing the cores. It now runs at 1e-3 in rounds of one trial a comparator, 5 to 6 min a sample (the note on the solver stops of peak_residue).

The whole sign-off run's figures are in the README's CPU table.
