amplify_gain: open-loop DC gain of the OTA in the amplify phase over the output swing
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include model/decks/amplify_fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* A tight reltol keeps the solver's error on the output well under the 6 mV steps of the sweep.
option reltol=1e-6

* OPERATING POINT
* The servo holds the outputs at their balance.
op
let output_cm_mv = 1e3 * (0.5 * (v(voutp) + v(voutn)) - v(vcm))
let output_dm_mv = 1e3 * (v(voutp) - v(voutn))
let vcmi_v = v(vcmi)
let summing_error_mv = 1e3 * max(abs(v(sump) - v(sum_level_p)), abs(v(sumn) - v(sum_level_n)))
echo "output_cm_mv output_dm_mv vcmi_v summing_error_mv" > amplify_operating_point.txt
echo "$&output_cm_mv $&output_dm_mv $&vcmi_v $&summing_error_mv" >> amplify_operating_point.txt

* SPAN
* The servo walks the differential output from its balance to +0.5 V and to -0.5 V, each point
* starting from the one before, and the summing-node levels at the two ends, widened by a tenth of
* their distance at each end, bound the sweep. A plain operating point at +-0.5 V failed at slow_cold.
dc vservo_target 0 0.5 0.05
let ends = length(v(sum_level_p)) - 1
let level_high = v(sum_level_p)[ends] - v(vcmi)[ends]
dc vservo_target 0 -0.5 -0.05
let ends = length(v(sum_level_p)) - 1
let level_low = v(sum_level_p)[ends] - v(vcmi)[ends]
let margin = 0.1 * abs(dc1.level_high - level_low)
let lower = min(dc1.level_high, level_low) - margin
let upper = max(dc1.level_high, level_low) + margin
echo "lower upper" > amplify_span.txt
echo "$&lower $&upper" >> amplify_span.txt

* SWEEP
* With the servo off, the summing nodes move by plus and minus the swept level through the hold
* inductors, which are shorts at DC. 200 steps across the span, from one step early: the script drops
* the first point, which can settle on another solution (at slow_hot it read -0.9 V where the output
* was +0.7 V).
alter vservo_gain dc = 0
let step = (upper - lower) / 200
let start = lower - step
dc vdifference_p $&start $&upper $&step
let input_dm = v(sump) - v(sumn)
let set_dm = v(sum_level_p) - v(sum_level_n)
let output_dm = v(voutp) - v(voutn)
wrdata amplify_sweep.txt set_dm input_dm output_dm
.endc
.end
