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
vclock clock_source 0 pulse({vdd} 0 50n 100p 100p 49.9n 100n)
rclock clock_source clk 50

.control
save v(vinp) v(vinn) v(voutp) v(voutn) v(vrefp) v(vrefn) v(phi2e) v(clk) v(t0) v(t1) v(t2) v(t3) v(pn) i(vsupply_stage)
save v(xstage.sump) v(xstage.sumn) v(xstage.vcmi)
let stop_time = conversions * 100n + 2n
tran 0.2n $&stop_time
let input_difference = v(vinp) - v(vinn)
let residue_difference = v(voutp) - v(voutn)
let reference_difference = v(vrefp) - v(vrefn)

* CONVERSIONS
* A failed meas keeps the old value, so every figure starts at 999 and the post script refuses that value.
let half = vdd / 2
let count = conversions
echo "conversion vin residue reference t0 t1 t2 t3 pn" > conversions.txt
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
  meas tran vin_k find input_difference at=$&sample_time > /dev/null
  meas tran residue_k find residue_difference when v(phi2e)=$&half fall=1 td=$&amplify_time > /dev/null
  meas tran reference_k find reference_difference when v(phi2e)=$&half fall=1 td=$&amplify_time > /dev/null
  meas tran t0_k find v(t0) at=$&held_time > /dev/null
  meas tran t1_k find v(t1) at=$&held_time > /dev/null
  meas tran t2_k find v(t2) at=$&held_time > /dev/null
  meas tran t3_k find v(t3) at=$&held_time > /dev/null
  meas tran pn_k find v(pn) at=$&sample_time > /dev/null
  echo "$&k $&vin_k $&residue_k $&reference_k $&t0_k $&t1_k $&t2_k $&t3_k $&pn_k" >> conversions.txt
  let k = k + 1
end

* COMMON MODE
* The summing nodes and the outputs at the end of each amplify phase, and vcmi at each sampling instant,
* so that a run which settled in a state other than the working one shows before its figures are used.
define emin(a, b) ((a + b - abs(a - b)) / 2)
define emax(a, b) ((a + b + abs(a - b)) / 2)
let summing_common = (v(xstage.sump) + v(xstage.sumn)) / 2
let output_common = (v(voutp) + v(voutn)) / 2
let summing_cm_min_v = 999
let summing_cm_max_v = -999
let output_cm_min_v = 999
let output_cm_max_v = -999
let vcmi_min_v = 999
let vcmi_max_v = -999
let k = warm_up
while k < count
  let sample_time = k * 100n + 50n
  let amplify_time = k * 100n + 60n
  let summing_k = 999
  let output_k = 999
  let vcmi_k = 999
  meas tran summing_k find summing_common when v(phi2e)=$&half fall=1 td=$&amplify_time > /dev/null
  meas tran output_k find output_common when v(phi2e)=$&half fall=1 td=$&amplify_time > /dev/null
  meas tran vcmi_k find v(xstage.vcmi) at=$&sample_time > /dev/null
  let summing_cm_min_v = emin(summing_cm_min_v, summing_k)
  let summing_cm_max_v = emax(summing_cm_max_v, summing_k)
  let output_cm_min_v = emin(output_cm_min_v, output_k)
  let output_cm_max_v = emax(output_cm_max_v, output_k)
  let vcmi_min_v = emin(vcmi_min_v, vcmi_k)
  let vcmi_max_v = emax(vcmi_max_v, vcmi_k)
  let k = k + 1
end
print summing_cm_min_v summing_cm_max_v output_cm_min_v output_cm_max_v vcmi_min_v vcmi_max_v

* POWER
let start_time = warm_up * 100n
let end_time = conversions * 100n
meas tran supply_current avg i(vsupply_stage) from=$&start_time to=$&end_time > /dev/null
let power = -supply_current * vdd * 1000
echo "power_mw = $&power"
.endc
.end
