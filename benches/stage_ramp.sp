stage_ramp: whole stage on transistors, staircase over the five regions with PN
.include cells/stage.spice
.include benches/stage_ramp_stimulus.spice
.include benches/stage_fixture.spice

* DEVICE UNDER TEST
xstage vinp vinn clk vrefp vrefn vcm_in pn pn_en pn_wide voutp voutn phi2e t0 t1 t2 t3 vdd_stage 0 stage

* INPUT
rsignal_p signal_p vinp 50
rsignal_n signal_n vinn 50
xenable_level pn_en vdd_bench 0 sg13g2_tiehi
xwide_level pn_wide vdd_bench 0 sg13g2_tielo

* CLOCK
* High is the track phase; the first falling edge at 50 ns is the first sampling instant.
* The flat corners every 0.2 ns from 1 to 7 ns after the falling edge, and every 0.2 ns from 0.6 to 3 ns
* and 0.4 ns from 3.2 to 6.8 ns after the rising edge, are breakpoints that keep the time step short over
* the strobe and phi2 edges and over the start of track. Without them the whole-stage transient at
* reltol 1e-3 stopped with 'timestep too small' on vdd_stage at one of those edges at one corner or
* another.
vclock clock_source 0 pwl(0 {vdd} 0.6n {vdd} 0.8n {vdd} 1.0n {vdd} 1.2n {vdd} 1.4n {vdd} 1.6n {vdd} 1.8n {vdd} 2.0n {vdd} 2.2n {vdd} 2.4n {vdd} 2.6n {vdd} 2.8n {vdd} 3.0n {vdd} 3.2n {vdd} 3.6n {vdd} 4.0n {vdd} 4.4n {vdd} 4.8n {vdd} 5.2n {vdd} 5.6n {vdd} 6.0n {vdd} 6.4n {vdd} 6.8n {vdd} 50n {vdd} 50.1n 0 51.0n 0 51.2n 0 51.4n 0 51.6n 0 51.8n 0 52.0n 0 52.2n 0 52.4n 0 52.6n 0 52.8n 0 53.0n 0 53.2n 0 53.4n 0 53.6n 0 53.8n 0 54.0n 0 54.2n 0 54.4n 0 54.6n 0 54.8n 0 55.0n 0 55.2n 0 55.4n 0 55.6n 0 55.8n 0 56.0n 0 56.2n 0 56.4n 0 56.6n 0 56.8n 0 57.0n 0 99.9n 0 100n {vdd}) r=0
rclock clock_source clk 50

.control
save v(vinp) v(vinn) v(voutp) v(voutn) v(vrefp) v(vrefn) v(phi2e) v(clk) v(t0) v(t1) v(t2) v(t3) v(pn) i(vsupply_stage)
save v(xstage.sump) v(xstage.sumn) v(vcm_in)
let stop_time = conversions * 100n + 2n
* The stage's supply decoupling lets the whole-stage transient converge at reltol 1e-3, where a
* conversion takes about half the time points of 1e-4 with the same figures.
option reltol=1e-3

* The largest step is 1 ns. With the 0.2 ns print step as the ceiling, half of the time points fell
* in the settled part of each phase.
tran 0.2n $&stop_time 0 1n
let input_difference = v(vinp) - v(vinn)
let residue_difference = v(voutp) - v(voutn)
let reference_difference = v(vrefp) - v(vrefn)
let output_common = 0.5 * (v(voutp) + v(voutn)) - v(vcm_in)
let summing_common = 0.5 * (v(xstage.sump) + v(xstage.sumn)) - 0.5 * v(vcm_in)

* CONVERSIONS
* A failed meas keeps the old value, so every figure starts at 999 and the post script refuses that value.
let half = vdd / 2
let count = conversions
echo "conversion vin residue reference t0 t1 t2 t3 pn output_cm summing_cm" > conversions.txt
let k = warm_up
while k < count
  let sample_time = k * 100n + 50.2n
  let amplify_time = k * 100n + 60n
  let held_time = (k + 1) * 100n + 0.5n
  let vin_k = 999
  let residue_k = 999
  let reference_k = 999
  let t0_k = 999
  let t1_k = 999
  let t2_k = 999
  let t3_k = 999
  let pn_k = 999
  let output_cm_k = 999
  let summing_cm_k = 999
  meas tran vin_k find input_difference at=$&sample_time > /dev/null
  meas tran residue_k find residue_difference when v(phi2e)=$&half fall=1 td=$&amplify_time > /dev/null
  meas tran reference_k find reference_difference when v(phi2e)=$&half fall=1 td=$&amplify_time > /dev/null
  meas tran t0_k find v(t0) at=$&held_time > /dev/null
  meas tran t1_k find v(t1) at=$&held_time > /dev/null
  meas tran t2_k find v(t2) at=$&held_time > /dev/null
  meas tran t3_k find v(t3) at=$&held_time > /dev/null
  meas tran pn_k find v(pn) at=$&sample_time > /dev/null
  meas tran output_cm_k find output_common when v(phi2e)=$&half fall=1 td=$&amplify_time > /dev/null
  meas tran summing_cm_k find summing_common when v(phi2e)=$&half fall=1 td=$&amplify_time > /dev/null
  echo "$&k $&vin_k $&residue_k $&reference_k $&t0_k $&t1_k $&t2_k $&t3_k $&pn_k $&output_cm_k $&summing_cm_k" >> conversions.txt
  let k = k + 1
end

* POWER
let start_time = warm_up * 100n
let end_time = conversions * 100n
meas tran supply_current avg i(vsupply_stage) from=$&start_time to=$&end_time > /dev/null
let power = -supply_current * vdd * 1000
echo "power_mw = $&power"
.endc
.end
