amplify_noise: output noise of the amplify phase, the OTA with its switches, feedback network and next-stage load
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $MEASURED
.include $NODESET
.include model/decks/amplify_fixture.spice

* NOISE REFERENCE
* .noise needs an input source with an AC value. This one drives only its own load, so no device sees it.
vnoise_reference noise_reference 0 dc 0 ac 1
rnoise_reference noise_reference 0 1k noisy=0

.control
set num_threads=1
* KLU breaks .noise in this ngspice.
option sparse

* OPERATING POINT
* The servo holds the outputs at their balance.
op
let output_cm_mv = 1e3 * (0.5 * (v(voutp) + v(voutn)) - v(vcm))
let output_dm_mv = 1e3 * (v(voutp) - v(voutn))
echo "output_cm_mv output_dm_mv" > amplify_noise_operating_point.txt
echo "$&output_cm_mv $&output_dm_mv" >> amplify_noise_operating_point.txt

* NOISE
* The output is what the next stage holds: the differential voltage on its sampling plates. Every
* device's share is written (the 1 after the sweep), so that the script can leave out the next stage's
* own switches, whose noise is that stage's kT/C. The hold inductors are open over the whole sweep.
noise v(next_s_p, next_s_n) vnoise_reference dec 10 $&noise_low_hz $&noise_high_hz 1
setplot noise1
set filetype=ascii
write amplify_noise.raw
.endc
.end
