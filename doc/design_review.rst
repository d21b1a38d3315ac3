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

Review of the benches
---------------------

The benches of the whole stage were reviewed against the stage they stand for, once the core was
drawn.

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
     - The threshold points lie 2 mV outside and 6 mV inside each threshold, in the same 19
       conversions; the bench clock's flat corners keep the step short over the phi2 edges (note on
       the threshold edges of stage_ramp).
     - stage_ramp at every corner.
