amplify_gain: open-loop DC gain of the OTA in the amplify phase over the output swing
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include model/decks/amplify_fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* A tight reltol keeps the solver's error on the output well under the 5 mV steps of the sweep.
option reltol=1e-6

* OPERATING POINT
* The servo holds the outputs at their balance. The node voltages start the noise deck's operating point,
* which on some mismatch samples found no solution, or the wrong one, from its own start.
op
wrnodev amplify_nodes.txt
let output_cm_mv = 1e3 * (0.5 * (v(voutp) + v(voutn)) - v(vcm))
let output_dm_mv = 1e3 * (v(voutp) - v(voutn))
let vcmi_v = v(vcmi)
let summing_error_mv = 1e3 * max(abs(v(sump) - v(sum_level_p)), abs(v(sumn) - v(sum_level_n)))
echo "output_cm_mv output_dm_mv vcmi_v summing_error_mv" > amplify_operating_point.txt
echo "$&output_cm_mv $&output_dm_mv $&vcmi_v $&summing_error_mv" >> amplify_operating_point.txt

* SWEEP
* The servo walks the differential output from its balance to +0.5 V and to -0.5 V in 5 mV steps,
* each point starting from the one before, and the OTA's DC transfer is read at every point. A plain
* operating point at +-0.5 V failed at slow_cold, and with the servo off the first point at an end of
* the span found no operating point on mismatch samples. The script drops the first point of each
* walk, the balance that the other walk also starts from.
dc vservo_target 0 0.5 0.005
let input_dm = v(sump) - v(sumn)
let set_dm = v(sum_level_p) - v(sum_level_n)
let output_dm = v(voutp) - v(voutn)
wrdata amplify_sweep_up.txt set_dm input_dm output_dm
dc vservo_target 0 -0.5 -0.005
let input_dm = v(sump) - v(sumn)
let set_dm = v(sum_level_p) - v(sum_level_n)
let output_dm = v(voutp) - v(voutn)
wrdata amplify_sweep_down.txt set_dm input_dm output_dm
.endc
.end
