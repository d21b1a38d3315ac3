Design review
=============

The plan was reviewed before design work by reviewers who worked concrete cases through it. Each line
below is a fault they showed, with its failing case, what the design does about it and the run that
covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - pn registered on the rising clk edge, the edge on which the calibration launches it, so the
       stage could take P(k+1) while the logic removes P(k). Nothing held the residue for the next stage.
     - serious
     - The decoder latches pn, pn_en and pn_wide, closing as phi1e falls with clk. clockgen exports
       phi2e, which falls at the rising clk edge, ahead of phi2.
     - stage_ramp drives pn from a register clocked on the rising edge and samples the next-stage load
       on phi2e. The flow's constraints time pn, pn_en and pn_wide as outputs to the falling edge
       (cal_flow's four slack rows).
   * - 2
     - The strobe rose at the sampling instant, so comparator kickback reached the input before the
       top plates opened (0.5 to 14 mV at the residue).
     - serious
     - The strobe rises after phi1 falls (about 1 ns after the falling clk edge at typ).
     - stage_ramp residue_error_mv on the extracted core, with points above Vref/2 of input.
   * - 3
     - DAC and shift switches closed at phi2 on the previous code held in the SR latch.
     - moderate
     - The SR latches are cleared by a pulse at the sampling edge, before the strobe, and each switch
       group closes on phi2 and its comparators' latched decisions, both low until they decide.
     - stage_ramp, in which 6 of the 16 measured points follow a conversion at an extreme code (D + S
       of -2 or +2); the others follow a code of -1, 0 or +1.
   * - 4
     - The 3Vref/4 comparators ran a signal pair against a threshold pair 187.5 mV apart, raising the
       threshold sigma by 35 to 40%.
     - moderate
     - Capacitive threshold subtraction ahead of each StrongARM, which then runs one pair at balance.
     - comparator_threshold, 30 samples through the bench source impedance.
   * - 5
     - peak_residue had time for about 25 conversions and read 0.65 Vref on a sample whose peak is
       0.82 Vref.
     - serious
     - Each threshold is bisected to 1 mV with decision-only transients, then the stage converts on
       both sides of it with the adverse PN sign, for both PN widths.
     - peak_residue; the measurement test on a 45 mV offset that must read 0.805 Vref.
   * - 6
     - The CPU time of a whole-stage conversion was underestimated, and the run exceeded the CI time.
     - serious
     - The first netlist was timed before bench sizes were fixed. stage_ramp converts 16 points after
       3 warm-up conversions, not the 40 of the plan, and the peak search bisects each threshold before
       converting beside it.
     - The CPU table in the README.
   * - 7
     - The calibration used a fixed PN weight, so pn_wide and pn_en = 0 drove g_cal away.
     - serious
     - PN weight 0, 256 or 384 from the delayed mode bits; g_cal holds while pn_en = 0, saturates, and
       restarts when pn_wide changes. The model separates Cpn and Cpn_on.
     - cal_bench: PN off and on (g_cal holds to the bit, Dout across both changes), pn_wide on and off
       (step restarted, Dout across the changes) and a 1% gain step with a change of width.
   * - 8
     - Skipping updates while R is clipped depends on P, so overload biases g_cal by 0.63%.
     - serious in use
     - Skip both signs whenever either could clip.
     - cal_bench: g_cal holds to the bit at +-1.47 Vref, where one PN sign clips, and moves less than
       0.15% over 2^18 conversions of a 1.6 Vref tone.
   * - 9
     - g_cal after 2^23 conversions has 0.078% one-sigma error with ideal averaging, more with a stepped
       LMS; a truncated 30-bit update moves it by 0.39%.
     - moderate
     - 1/n step, per-region mean subtraction and inverse-variance weights, 36 fractional bits or
       rounding.
     - The gcal row at every corner, with the parameters measured on the transistors there;
       ``make gcal-seeds``: 30 seeds of 2^23 conversions at nominal parameters, sigma 0.042%, worst
       0.103%.
   * - 10
     - Cpn/Cf mismatch and the D and S steps limit SFDR to 67.7 to 85 dB over ten draws.
     - moderate (stretch)
     - A foreground measurement of the D, S and PN steps at power-up serves the stretch row. It is not
       built: the stage has no input that forces the sub-DAC and shift codes, and adding one changes
       the stage's ports. The stretch row gates nothing and stands in ``signoff/pending``.
     - sfdr_mismatch stretch row, 10 samples of the model with each sample's capacitors, after the
       background calibration alone.
   * - 11
     - The feedback factor assumed Cin = 0.13 pF and the noise share assumed Cc = 0.3 pF.
     - moderate
     - Cin budgeted at 0.3 pF, feedback factor 0.26, Cc near 1 pF, gm1 about 0.9 mS a side.
     - ota_loop; the .noise estimate of the model bench at every corner.
   * - 12
     - Phase margin designed at exactly 60 deg leaves nothing for extraction and the MIM corners.
     - moderate
     - 65 deg on the schematic with estimated wiring at the worst corner.
     - ota_loop at every corner on the extracted core.
   * - 13
     - The next stage's plain NMOS switch has almost no drive at a 0.8 V residue at slow_cold.
     - moderate
     - The next-stage load in every bench of ``signoff/stage.toml`` is sampled by the bootstrapped
       switch cell. ota_loop_core, the drawn core's bench in ``signoff/mdac_core.toml``, keeps a
       transmission gate: that configuration is of kind analog, where a row whose bench holds a cell
       with no layout fails, and the bootstrap has none.
     - ota_loop and stage_ramp.
   * - 14
     - settle_us was read against the end of the same transient, and a start-up branch that never turns
       off passed.
     - moderate
     - 20 us after full supply, final value from .op with .nodeset, start-up branch current printed,
       slow-ramp case added.
     - bias_startup; the planted fault that disconnects the start-up branch.
   * - 15
     - A comparator that never flips gives a zero sigma and passes.
     - moderate
     - A search that ends at a bound prints nan, which fails the row.
     - comparator_threshold and peak_residue.
   * - 16
     - Dout wraps to the opposite sign at +Vref and beyond.
     - moderate
     - Dout saturates at -2048 and +2047 with an overrange flag.
     - cal_bench cases at +-Vref and +-1.3 Vref held and a ramp over +-1.4 Vref.
   * - 17
     - The bootstrapped gate reaches about 2.1 V at fast_cold and nothing checks device voltages.
     - moderate
     - Every terminal pair of every bootstrap device is held within 1.32 V.
     - bootstrap_stress with the project's own goal at 1.32 V.

Review of the first circuit
---------------------------

The stage on transistors was reviewed once it converted at every corner. Each line below is a fault
shown on that netlist, with the run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - The sign-off run took 57 min on 8 cores and about 390 CPU-minutes, twice CI's aim, so a
       2-core machine would not finish within CI's 120 minutes. One whole-stage conversion cost about 31 s of CPU
       at typ, and peak_residue spent 31 cycles a sample.
     - serious
     - The logic went from 510 to 338 transistors (latches and NAND gates in the decoder, a clock
       generator of NAND, NOR and RC sections), the operating point starts from the latches' and
       clocks' track-phase state, and the largest step is 1 ns. A gate capacitor decouples the stage's
       supply, so stage_ramp converges at reltol 1e-3 at every corner, with half the time points.
       The drawn core is simulated with its fingers merged back into one device each.
       peak_residue converts in its bisection trials, searches +-8 mV before it widens, and adds one
       wide-PN conversion at the worst threshold: about 20 cycles a sample in place of 31. It runs
       the four searches in rounds with one pause a round, and its clock's flat corners keep the step
       short over the phi2 edge and after each pause, so it too converges at reltol 1e-3 (the note on
       its solver stops).
     - The CPU table in the README, from the whole ``.ci/run`` in a fresh clone.
   * - 19
     - ota_loop printed pm_deg = 103.5 from an operating point with the outputs 0.57 V below vcm
       (reltol=1e-3 at typ), which meets the row.
     - serious
     - ota_loop checks the operating point before any figure: output common mode within 50 mV of
       vcm, vcmi within 30 mV of vcm/2, under 10 nA through the inductors that hold the summing
       nodes and an in-place OTA gain over 40 dB; otherwise every figure is nan. stage_ramp and
       peak_residue record the output and summing-node common mode of every conversion, and their
       figures are nan when any is more than 150 mV off (a mismatch sample moves the CMFB's level by
       up to about 60 mV).
     - ota_loop at reltol=1e-3 and typ now prints nan for every figure (``signoff sim`` with a copy
       of the configuration at that tolerance); the tests of ``measure/`` on a record with a 0.57 V
       common-mode error.
   * - 20
     - dc_gain_swing_db swept the summing nodes over +-60 uV, which reaches +-0.4 V of output only
       above about 76 dB of gain, so the figure was nan just where the gain is low.
     - moderate
     - The sweep starts at three times the span that the in-place gain needs and widens fourfold,
       up to three times, until both ends of the swing are reached.
     - ota_loop at every corner.
   * - 21
     - bootstrap_stress read 1.3525 V at fast_cold against the project's own 1.32 V row.
     - moderate
     - Not mended after four attempts. The fourth runs the bench on clockgen with the drawn core and
       the comparator plates, interpolates every crossing, shields the core's phi1 tracks and holds
       phi1 and phi1_b inside the rails with split drivers and a resistor between the pins. The plate
       switches' gate-bulk crossing at vin = 0.9 V (1.3599 V at slow_cold) and the connect node's dip
       at fast_cold (1.3487 V) still miss the row. An isolated well met the row at every corner but is
       not adopted, since the kit's isolbox model stops stage_ramp at reltol 1e-3. The row stands in
       ``signoff/pending`` (notes on the fourth attempt and on the isolated well).
     - bootstrap_stress at every corner, and its own row at slow_cold with vdd = 1.32 V.
   * - 22
     - The vcmi reservoir, five cap_cmim of 75 um square (42 pF, about 28,000 um2), was ten times the
       capacitor array.
     - moderate
     - vcmi comes from a divider of two 10 kohm rppd with one 2 pF cap_cmim (about 1,300 um2). The step
       at each reset is common to both summing nodes and settles within the track phase; stage_ramp read
       the same figures before and after at typ and slow_cold (note on the vcmi step at reset).
     - stage_ramp at every corner.
   * - 23
     - Line 6 of this table said that stage_ramp converts 40 points; it converts 16.
     - minor
     - Line 6 corrected.
     - This document.
   * - 24
     - At the fast, hot, low-supply crossing stage_ramp read residue_error_mv = 0.0095, and signoff
       refused the row as not measured, because a figure fifty times under its limit looks like a
       missing unit prefix.
     - moderate
     - stage_ramp lists residue_error_mv and code_error_lsb, and comparator_threshold its four
       threshold errors, under ``as_printed``.
     - The crossings table in ``doc/crossings.md``.

Review of the logic without library cells
-----------------------------------------

The cut of the CPU time changed the decoder's flip-flops into latches and its gates into hand-written
ones. The clock generator (22 kit cells) and each comparator's buffers, SR latch and strobe gate (12
kit cells) still use the kit's standard cells. That change was reviewed before it was designed,
against the specification and the changed plan alone.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 25
     - Hand-written gates cost the same per transistor as kit cells, whose inverters, NAND and NOR
       gates are already minimal. Only the three reset flip-flops (96 transistors) shrink much, so the
       logic alone brings a conversion to about 26 to 28 s, not 12 s. Idle logic adds device-load time
       but no iterations.
     - serious
     - Latches in place of the flip-flops, one NAND and one inverter a control, a clock generator of
       NAND, NOR and RC sections, a 1 ns largest step and a cheaper operating point, all together
       (line 18).
     - The CPU table in the README and the note on the CPU time of a whole-stage conversion.
   * - 26
     - The pn latches have no reset, and the NOR SR latches' operating point lands on their metastable
       point (Q = Qb = 0.647 V, 26.5 uA at tt), which leaves the ready and switch controls at mid-rail
       until the first clear pulse.
     - minor
     - The stage fixture starts the SR latches cleared and the launch register, the clocks and the
       switch controls in their track-phase state; the warm-up conversions are not measured.
     - stage_ramp at typ, slow_cold and fast_cold; the note on the latch and clock start states.
   * - 27
     - A comparator exactly at balance in noiseless ngspice may never become ready, so its switch
       group floats for the whole amplify phase.
     - minor
     - None in the circuit: with a regeneration time constant near 50 ps, a comparator undecided at
       10 ns needs less than 1 mV times e^-150 of input. No bench places a point exactly on a ladder
       tap.
     - stage_ramp points, which lie 2 mV outside and 6 mV inside each threshold; peak_residue, whose
       bisection steps never land on the nominal tap after the first trial.
   * - 28
     - A minimum NAND4 with a 1 um inverter into a 20/40 um transmission gate and 0.5 pF opens the PMOS
       0.25 ns and the NMOS 0.52 ns after phi2 falls at ss, 1.08 V and 0 C, half of the 1 ns gap before
       phi1, and the two polarities skew by 0.1 to 0.4 ns.
     - minor
     - Each NAND's phi2 input and each inverter are sized for their switch gates.
     - The non-overlap table in the note on the decoder and clock generator: at least 0.89 ns at
       fast_cold and 1.87 ns at slow_cold, from the switch gates opening to phi1e rising.

Review of the whole stage
-------------------------

The whole stage was reviewed once every row stood on transistors, the extracted core and the model:
a full-scale sine near Nyquist through the whole stage, the benches against the stage they stand for,
the logic's tests, and the record against the files.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - ota_loop and ota_loop_core put the DAC, shift and PN plates on vcm through 300 Ohm resistors,
       where the stage's vcm gates read about 3.1 kOhm at slow_cold.
     - moderate
     - Both benches include the stage's 48 switch transistors at mid code, with static controls
       through 1 kOhm and the stage's wire loads (note on ota_loop without the stage's switches).
     - ota_loop at every corner in both configurations; the test that keeps the bench's switches
       equal to the stage's.
   * - 30
     - The working-state check's "summing nodes on vcmi" read a level that the hold inductors impose,
       and printed 0 mV at every corner.
     - moderate
     - The check requires the inductors to feed the summing nodes under 10 nA; a 1 MOhm leak to vcm
       reads 297 nA and voids every figure.
     - ota_loop at every corner.
   * - 31
     - ota_loop found no operating point at slow_cold with 1.32 V and with slow devices and fast
       passives.
     - moderate
     - The bench's behavioural CMFB control and next-stage boost levels are bounded to the rails
       (note on the operating point of ota_loop at the crossings).
     - ota_loop at both crossings and the four corners.
   * - 32
     - stage_ramp stopped 10 mV inside every threshold, so its largest residue was 0.2925 V, not
       5Vref/8.
     - moderate
     - In the same 19 conversions, each threshold has a point 2 mV inside the least moved threshold
       and one 2 mV beyond the most moved, since the plate pedestal moves the thresholds outward by
       2.5 to 4.6%; the residue reaches 0.328 V at every corner. The bench clock's flat corners keep
       the step short over the clock edges (note on the threshold edges of stage_ramp).
     - stage_ramp at every corner.
   * - 33
     - A full-scale coherent sine near 4.7 MHz through the whole stage (extracted core, nominal
       sample) showed the +-Vref/4 comparators deciding on the input as it was 3 to 6 ns before the
       MDAC's sampling instant at slow_cold: each comparator plate (about 0.22 pF) tracked through a
       1 um / 2 um transmission gate of 25 to 57 kOhm at those input levels. At 13.4 mV/ns that is 40
       to 80 mV of decision error, and with the adverse PN a residue of 0.79 to 0.94 Vref.
     - serious
     - The plates track through four NMOS plate switches of 6 um / 0.3 um in each input bootstrap,
       on the same boosted gate as the sampling switch (a change reviewed before design, lines 42 to
       50). The plate's time constant is 0.069 to 0.108 ns over 0.3 to 0.9 V at slow_cold, against
       0.5 to 11 ns before and the sampler's 0.080 to 0.123 ns (note on the comparator design).
     - ``make plate-study`` at every corner; stage_sine at every corner.
   * - 34
     - No transistor bench moved its input: every one held static levels, so the lag above passed
       every row.
     - serious
     - stage_sine converts a -0.5 dBFS sine of 7 cycles in 15 conversions (4.667 MHz) with the
       calibration's PN through the whole stage at every corner, and prints the peak residue, the
       decisions against the sample that the MDAC holds, the residue and code error after a fitted
       gain and sampling delay, the plate tracking of each comparator and the clock edges. Own rows:
       peak residue 0.8 Vref and code error 2 LSB at every corner, and the tracking row of line 42.
     - stage_sine at every corner in CI; measure/stage_sine.py with its tests.
   * - 35
     - On a seed other than CI's, one of six peak_residue samples at slow_cold stopped with 'timestep
       too small' at vdd_stage.
     - moderate
     - The whole-stage benches break the step at every clock edge where the solver stopped: every 0.2
       ns from 1 to 7 ns after each falling edge and from 0.6 to 3 ns after each rising one.
     - peak_residue with ``--seed 7`` on six samples at slow_cold and at fast_cold, outside CI: all
       twelve converged (note on peak_residue on another seed).
   * - 36
     - bootstrap_stress was not shown out of reach: the third attempt's clock drive was not adopted,
       the gate-bulk crossing was read at the first time point after it, and the bench was driven
       by its own inverters, not clockgen.
     - moderate
     - The fourth attempt: clockgen drives the bench with the drawn core, the comparator plates and
       the sub-DAC as loads, every crossing is interpolated, phi1 and phi1_b come from split
       drivers with a resistor between the pins, and the core's phi1 tracks are shielded. An
       isolated well met the row but its kit model stops the whole-stage benches at reltol 1e-3.
       The row is not met, and the analysis does not show it out of reach (note on the fourth
       attempt).
     - bootstrap_stress at every corner and at slow_cold with 1.32 V; the row stands in
       ``signoff/pending``.
   * - 37
     - The reset test could not see a register without reset: the loops that find the top set bit
       of spread and step_count read an unknown bit as 0, and with the step counter's reset deleted
       cal_reset still read 0 unknown outputs over 457 samples.
     - serious
     - The bit scans use the conditional operator, so an unknown bit reaches g_cal, and the test
       reads every register of the design at every sample and fails on any unknown bit.
     - cal_reset (logic_reset row) and the planted fault calibration_step_no_reset, which reads 36
       unknown outputs and 132 unknown register bits.
   * - 38
     - cal_bench never reached g_cal's saturation: with both limits removed it still passed 102 of
       102 checks.
     - moderate
     - Two cases with the stage gain 40% low and 40% high, 2^21 conversions each from reset: g_cal
       must never pass 1.25 or 0.75 and must end within 0.1% of that limit.
     - cal_bench (logic_bench row), 106 checks; with both limits removed it fails 2.
   * - 39
     - The model's parameter reader took `cs 0.5-12` as 0.5 and `cf 1.2.3` as 1.2, though it claimed
       that anything that does not parse stops the run.
     - moderate
     - A strict number grammar: an optional sign, digits with at most one point, an optional
       exponent, and nothing after it.
     - tests/test_model_reader.py, which builds the reader alone in Verilator (18 cases).
   * - 40
     - The record claimed things that were not so: a bootstrapped next-stage switch in every bench,
       every bootstrap terminal pair within 1.32 V, stage_ramp points alternating with extreme codes,
       hand-written gates in the clock generator and comparators, a 2-core machine inside CI's 120
       minutes. Notes were stale (CMFB refresh capacitors, crossing runs, 1.328 V, unnamed runs,
       parameters not yet built), DRC was given as 0 errors without its exceptions, the timing table
       gave planned edges, and the mismatch model's thresholds and noise went unsaid.
     - moderate
     - Lines 3, 13, 17 and 18 and the logic review's preamble say what is so. The notes on the OTA,
       bias, bootstrap, comparator, calibration and the bracket edge were corrected, with the run
       behind each figure. The README and datasheet say that antenna and density rules are not run
       and that the core's configuration simulates no mismatch, the datasheet's timing table gives
       the edges that stage_sine measures at each corner, and the SFDR stretch row and pending say
       what a mismatch sample of the model takes from its sample.
     - Read against the files.
   * - 41
     - CI's CPU: a fresh whole run took 35 min 30 s and 217 CPU-minutes on 8 cores shared with other
       jobs, and 1 h 34 min 38 s on 2 cores, against the README's 23 min, 146 CPU-minutes and 75 to
       80 minutes expected on 2 cores.
     - moderate
     - stage_sine runs 15 conversions at reltol 1e-3, comparator_threshold runs at reltol 1e-3 (a 1 mV
       step on 6 of 16 thresholds), the model's threshold search starts where the plate pedestal
       puts the thresholds (6 rounds in place of 14), and peak_residue warms up one cycle in place of
       two, with the same figures. The README gives the runs measured, with the 2-core figure
       measured on b7d1fd9. Not met: the sign-off run of 594d1b6 took 28 min 51 s and 180
       CPU-minutes, and the run of dd9f129 before it 25 min 47 s and 158.
     - The CPU table in the README, from the whole ``.ci/run`` in a fresh clone.

Review of the boosted comparator plates, the clock stage and stage_sine
-----------------------------------------------------------------------

The plates of the comparators moved onto boosted switches, phi1 and phi1_b onto one clock stage, and
a near-Nyquist bench was added. That plan was reviewed before it was designed, against the
specification and the changed plan alone, with the reviewer's own ngspice runs on the kit's models.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 42
     - stage_sine's rows could not catch the fault they guard. At nominal matching the peak row fails
       only above 43.75 mV of decision error, and in an ideal stage with random phase and PN seed the
       original 6 ns lag failed it in 36% of draws and a 3 ns lag never. The code row stays blind
       until the residue reaches Vref.
     - serious
     - Each comparator's plate difference at the strobe is fitted against the sample that the MDAC
       holds, for an offset, a gain error and a lag, and the error at its own threshold is held to
       25.75 mV, what the 0.8 Vref limit leaves after three times the plan's 6 mV threshold sigma
       (sine_tracking_error). Three designs were run: 4 um switches with the old strobe read
       26.9 mV at slow_cold; 6 um switches, the later strobe and the split phi1 drivers 32.9 mV;
       phi1 two gates after phi1e in place of four gates and an RC, 24.0 mV at slow_cold and 25.0 mV
       at slow_hot, which meets it (stage_sine runs with ``signoff sim`` on commit 47c9d7b; the CI run is in the README).
     - stage_sine at every corner; a stage_sine run on the old comparator read 44.7 mV at slow_cold
       (lag 2.83 ns).
   * - 43
     - The CPU budget did not close: four corners of 17 conversions at 12 to 20 s brought CI to 160
       to 169 CPU-minutes.
     - moderate
     - 7 cycles in 15 conversions, reltol 1e-3 with breakpoints at the clock edges (1e-4 moved the
       code error by 0.07 LSB at slow_cold), comparator_threshold at reltol 1e-3, and the model's
       threshold search centred as the bench's. The figure is in line 41.
     - The CPU table in the README.
   * - 44
     - The strobe could rise while a plate still tracked: at slow_cold it came up to 245 ps before
       the last boosted gate fell through vin + Vt, on 8 of 17 conversions.
     - moderate
     - The strobe waits an RC of 1.2 ns after phi1_b (152 fF in place of 24 fF).
     - ``make plate-study`` (design/plate_study/strobe_timing.sp) at slow_cold and fast_cold; the
       note on the strobe while the plates tracked.
   * - 45
     - The plate switches break the 1.32 V rule: their narrower channel has Vt 0.464 V at ss, 0 C,
       Vsb 0.9 V, so their gate-bulk voltage at the turn-off crossing at vin = 0.9 V exceeds
       xmn_sample's; the plate sits on a tap as the gate rises.
     - moderate
     - Measured in bootstrap_stress with the plates on the taps through phase 2 and 0.3 to 0.9 V
       steps. The gate-bulk crossing is what keeps the row open; the isolated well that removes it
       is not adopted (line 36).
     - bootstrap_stress at every corner; the row in ``signoff/pending``.
   * - 46
     - Four switches load each boosted gate with 31 to 67 fF, and a 2 um switch misses 1 kOhm.
     - minor
     - 6 um / 0.3 um, because at 4 um the plate was still 1.27 to 1.38 times slower than the
       sampler at slow_cold.
     - ``make plate-study``: 0.83 to 0.91 of the sampler's time constant at every corner and level.
   * - 47
     - The turn-off pedestal of the plate switches moves the +-3Vref/4 thresholds outward.
     - minor
     - Counted, not cancelled: 2.5 to 4.6% of the input over the corners, -13, -4, +5 and +14 mV on
       the nominal sample at typ. Both cancellations (cross-coupled capacitors from the other side's
       boosted gate, or ladder taps scaled by the slope) change a block and are open.
     - comparator_threshold; stage_sine's tracking fit, which takes the gain error; the note on the
       plate switch pedestal.
   * - 48
     - Two final inverters fed from one node give one polarity, not phi1 and phi1_b.
     - minor
     - phi1 and phi1_b split one gate before their drivers, an inverter on one branch and an
       always-on transmission gate on the other, with a 20 kOhm resistor between the pins.
     - bootstrap_stress (phi1_skew_ps, clock_outside_mv) at every corner.
   * - 49
     - A well tied to vin forward-biases the drain junction by up to 0.55 V while the bottom plate is
       on a reference, and the kit's isolbox model leaves out the vertical NPN.
     - minor
     - The well tried is the boost capacitor's bottom plate, which follows vin in track and is on
       vss in hold: no junction forward by more than 2.9 mV. Not adopted (line 36).
     - The note on the isolated well.
   * - 50
     - The lag figures of the fault disagree with the plate's RC: 0.22 pF times 25 to 57 kOhm is 5.5
       to 12.5 ns, not 3 to 6 ns.
     - minor
     - None needed: the 3 to 6 ns were the lags consistent with every decision of one run, which a
       first-order RC of changing resistance need not match. The plate study measures the time
       constant itself: 0.5 to 11 ns over 0.3 to 0.9 V at slow_cold for the old gate.
     - ``make plate-study``.
   * - 51
     - Neither the datasheet nor the README named the next-stage load; with a full-size copy of this
       stage as the load, residue_error and function fail at slow_cold.
     - minor
     - The ports tables state the 0.5 pF a side load.
     - The datasheet and the README.
