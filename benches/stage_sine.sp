stage_sine: whole stage on transistors, coherent full-scale sine near Nyquist with the calibration's PN
.include cells/stage.spice
.include benches/stage_sine_stimulus.spice
.include benches/stage_fixture.spice

* DEVICE UNDER TEST
xstage vinp vinn clk vrefp vrefn vcm_in pn pn_en pn_wide voutp voutn phi2e t0 t1 t2 t3 vdd_stage 0 stage

* INPUT
* -0.5 dBFS, 7 cycles in 15 conversions (4.667 MHz), so the 15 measured sampling instants fall on 15
* phases of the period. The phase offset of 17 degrees is arbitrary; it brings one instant within
* 2 mV of +3Vref/4 and two more within 13 mV of a threshold.
.param sine_frequency={sine_cycles / sine_conversions * 1e7}
.param sine_amplitude={vref * 0.94406}
vsignal_p signal_p 0 sin({vcm} {sine_amplitude / 2} {sine_frequency} 0 0 17)
vsignal_n signal_n 0 sin({vcm} {-sine_amplitude / 2} {sine_frequency} 0 0 17)
rsignal_p signal_p vinp 50
rsignal_n signal_n vinn 50
xenable_level pn_en vdd_bench 0 sg13g2_tiehi
xwide_level pn_wide vdd_bench 0 sg13g2_tielo

* CLOCK
* The flat corners every 0.2 ns from 1 to 7 ns after the falling edge, and every 0.2 ns from 0.6 to 3 ns
* and 0.4 ns from 3.2 to 6.8 ns after the rising edge, are breakpoints that keep the time step short over
* the strobe and phi2 edges and over the start of track. Without them the whole-stage transient at
* reltol 1e-3 stopped with 'timestep too small' on vdd_stage at one of those edges at one corner or
* another.
vclock clock_source 0 pwl(0 {vdd} 0.6n {vdd} 0.8n {vdd} 1.0n {vdd} 1.2n {vdd} 1.4n {vdd} 1.6n {vdd} 1.8n {vdd} 2.0n {vdd} 2.2n {vdd} 2.4n {vdd} 2.6n {vdd} 2.8n {vdd} 3.0n {vdd} 3.2n {vdd} 3.6n {vdd} 4.0n {vdd} 4.4n {vdd} 4.8n {vdd} 5.2n {vdd} 5.6n {vdd} 6.0n {vdd} 6.4n {vdd} 6.8n {vdd} 50n {vdd} 50.1n 0 51.0n 0 51.2n 0 51.4n 0 51.6n 0 51.8n 0 52.0n 0 52.2n 0 52.4n 0 52.6n 0 52.8n 0 53.0n 0 53.2n 0 53.4n 0 53.6n 0 53.8n 0 54.0n 0 54.2n 0 54.4n 0 54.6n 0 54.8n 0 55.0n 0 55.2n 0 55.4n 0 55.6n 0 55.8n 0 56.0n 0 56.2n 0 56.4n 0 56.6n 0 56.8n 0 57.0n 0 99.9n 0 100n {vdd}) r=0
rclock clock_source clk 50

.control
save v(vinp) v(vinn) v(voutp) v(voutn) v(vrefp) v(vrefn) v(phi2e) v(xstage.phi1e) v(t0) v(t1) v(t2) v(t3) v(pn)
save v(xstage.sump) v(xstage.sumn) v(vcm_in) v(xstage.strobe) v(xstage.phi1) v(xstage.phi2) v(clk)
save v(xstage.plate0_p) v(xstage.plate0_n) v(xstage.plate1_p) v(xstage.plate1_n)
save v(xstage.plate2_p) v(xstage.plate2_n) v(xstage.plate3_p) v(xstage.plate3_n)
let stop_time = conversions * 100n + 2n
option reltol=1e-3
tran 0.2n $&stop_time 0 1n
let input_difference = v(vinp) - v(vinn)
let input_slope = deriv(input_difference)
let residue_difference = v(voutp) - v(voutn)
let reference_difference = v(vrefp) - v(vrefn)
let output_common = 0.5 * (v(voutp) + v(voutn)) - v(vcm_in)
let summing_common = 0.5 * (v(xstage.sump) + v(xstage.sumn)) - 0.5 * v(vcm_in)
let plate0 = v(xstage.plate0_p) - v(xstage.plate0_n)
let plate1 = v(xstage.plate1_p) - v(xstage.plate1_n)
let plate2 = v(xstage.plate2_p) - v(xstage.plate2_n)
let plate3 = v(xstage.plate3_p) - v(xstage.plate3_n)

* CONVERSIONS
* The input and its slope are read where phi1e falls, the MDAC's sampling instant, and each
* comparator's plates where the strobe rises, as what that comparator decides on. The clock edges of
* each conversion go to edges.txt. A failed meas keeps the old value, so every figure starts at 999 and
* the post script refuses that value.
let half = vdd / 2
let count = conversions
echo "conversion clock_fall phi1e_fall phi1_fall strobe_rise phi2_rise clock_rise phi2e_fall phi2_fall" > edges.txt
echo "conversion vin slope plate0 plate1 plate2 plate3 residue reference t0 t1 t2 t3 pn output_cm summing_cm" > conversions.txt
let k = warm_up
while k < count
  let edge_window = k * 100n + 40n
  let amplify_time = k * 100n + 60n
  let held_time = (k + 1) * 100n + 0.5n
  let vin_k = 999
  let slope_k = 999
  let plate0_k = 999
  let plate1_k = 999
  let plate2_k = 999
  let plate3_k = 999
  let residue_k = 999
  let reference_k = 999
  let t0_k = 999
  let t1_k = 999
  let t2_k = 999
  let t3_k = 999
  let pn_k = 999
  let output_cm_k = 999
  let summing_cm_k = 999
  meas tran vin_k find input_difference when v(xstage.phi1e)=$&half fall=1 td=$&edge_window > /dev/null
  meas tran slope_k find input_slope when v(xstage.phi1e)=$&half fall=1 td=$&edge_window > /dev/null
  meas tran plate0_k find plate0 when v(xstage.strobe)=$&half rise=1 td=$&edge_window > /dev/null
  meas tran plate1_k find plate1 when v(xstage.strobe)=$&half rise=1 td=$&edge_window > /dev/null
  meas tran plate2_k find plate2 when v(xstage.strobe)=$&half rise=1 td=$&edge_window > /dev/null
  meas tran plate3_k find plate3 when v(xstage.strobe)=$&half rise=1 td=$&edge_window > /dev/null
  meas tran residue_k find residue_difference when v(phi2e)=$&half fall=1 td=$&amplify_time > /dev/null
  meas tran reference_k find reference_difference when v(phi2e)=$&half fall=1 td=$&amplify_time > /dev/null
  meas tran t0_k find v(t0) at=$&held_time > /dev/null
  meas tran t1_k find v(t1) at=$&held_time > /dev/null
  meas tran t2_k find v(t2) at=$&held_time > /dev/null
  meas tran t3_k find v(t3) at=$&held_time > /dev/null
  meas tran pn_k find v(pn) when v(xstage.phi1e)=$&half fall=1 td=$&edge_window > /dev/null
  meas tran output_cm_k find output_common when v(phi2e)=$&half fall=1 td=$&amplify_time > /dev/null
  meas tran summing_cm_k find summing_common when v(phi2e)=$&half fall=1 td=$&amplify_time > /dev/null
  let clock_fall_k = 999
  let phi1e_fall_k = 999
  let phi1_fall_k = 999
  let strobe_rise_k = 999
  let phi2_rise_k = 999
  let clock_rise_k = 999
  let phi2e_fall_k = 999
  let phi2_fall_k = 999
  meas tran clock_fall_k when v(clk)=$&half fall=1 td=$&edge_window > /dev/null
  meas tran phi1e_fall_k when v(xstage.phi1e)=$&half fall=1 td=$&edge_window > /dev/null
  meas tran phi1_fall_k when v(xstage.phi1)=$&half fall=1 td=$&edge_window > /dev/null
  meas tran strobe_rise_k when v(xstage.strobe)=$&half rise=1 td=$&edge_window > /dev/null
  meas tran phi2_rise_k when v(xstage.phi2)=$&half rise=1 td=$&edge_window > /dev/null
  meas tran clock_rise_k when v(clk)=$&half rise=1 td=$&amplify_time > /dev/null
  meas tran phi2e_fall_k when v(phi2e)=$&half fall=1 td=$&amplify_time > /dev/null
  meas tran phi2_fall_k when v(xstage.phi2)=$&half fall=1 td=$&amplify_time > /dev/null
  echo "$&k $&clock_fall_k $&phi1e_fall_k $&phi1_fall_k $&strobe_rise_k $&phi2_rise_k $&clock_rise_k $&phi2e_fall_k $&phi2_fall_k" >> edges.txt
  echo "$&k $&vin_k $&slope_k $&plate0_k $&plate1_k $&plate2_k $&plate3_k $&residue_k $&reference_k $&t0_k $&t1_k $&t2_k $&t3_k $&pn_k $&output_cm_k $&summing_cm_k" >> conversions.txt
  let k = k + 1
end
.endc
.end
