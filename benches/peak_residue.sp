peak_residue: bisect the four thresholds with the adverse PN sign, then convert beside the worst with wide PN
.include cells/stage.spice
.include benches/stage_fixture.spice

* DEVICE UNDER TEST
xstage vinp vinn clk vrefp vrefn vcm_in pn pn_en pn_wide voutp voutn phi2e t0 t1 t2 t3 vdd_stage 0 stage

* INPUT
* The bench sets the input, PN and width of each cycle by rewriting the sources' ramps, each change a
* 1 ns ramp 8 ns after the previous sampling instant. A 20 pF shunt behind the 50 ohm source settles the
* input long before the next one.
vsignal_p signal_p 0 pwl(0 {vcm} 1 {vcm})
vsignal_n signal_n 0 pwl(0 {vcm} 1 {vcm})
rsignal_p signal_p vinp 50
rsignal_n signal_n vinn 50
xfilter_p vinp 0 cap_cmim w=115u l=115u
xfilter_n vinn 0 cap_cmim w=115u l=115u
vpn_source pn_source 0 pwl(0 {vdd} 1 {vdd})
xenable_level pn_en vdd_bench 0 sg13g2_tiehi
vwide_source wide_source 0 pwl(0 0 1 0)
rwide_source wide_source wide_data 200
xwide_launch pn_wide launch_clock wide_data vdd_bench 0 launch_register

* CLOCK
* The flat corners every 0.2 ns from 1 to 7 ns after the falling edge, and every 0.2 ns from 0.6 to 3 ns
* and 0.4 ns from 3.2 to 6.8 ns after the rising edge, are breakpoints that keep the time step short over
* the strobe and phi2 edges and over the start of track. Without them the whole-stage transient at
* reltol 1e-3 stopped with 'timestep too small' on vdd_stage at one of those edges at one corner or
* another. Here they also cover the first steps after the pause at 6 ns: a search trial leaves a
* comparator within 1 mV of its threshold, and its late decision, or the first step after a pause,
* stopped mismatch samples.
vclock clock_source 0 pwl(0 {vdd} 0.6n {vdd} 0.8n {vdd} 1.0n {vdd} 1.2n {vdd} 1.4n {vdd} 1.6n {vdd} 1.8n {vdd} 2.0n {vdd} 2.2n {vdd} 2.4n {vdd} 2.6n {vdd} 2.8n {vdd} 3.0n {vdd} 3.2n {vdd} 3.6n {vdd} 4.0n {vdd} 4.4n {vdd} 4.8n {vdd} 5.2n {vdd} 5.6n {vdd} 6.0n {vdd} 6.4n {vdd} 6.8n {vdd} 50n {vdd} 50.1n 0 51.0n 0 51.2n 0 51.4n 0 51.6n 0 51.8n 0 52.0n 0 52.2n 0 52.4n 0 52.6n 0 52.8n 0 53.0n 0 53.2n 0 53.4n 0 53.6n 0 53.8n 0 54.0n 0 54.2n 0 54.4n 0 54.6n 0 54.8n 0 55.0n 0 55.2n 0 55.4n 0 55.6n 0 55.8n 0 56.0n 0 56.2n 0 56.4n 0 56.6n 0 56.8n 0 57.0n 0 99.9n 0 100n {vdd}) r=0
rclock clock_source clk 50

.control
save v(vinp) v(vinn) v(voutp) v(voutn) v(vrefp) v(vrefn) v(phi2e) v(pn) v(t0) v(t1) v(t2) v(t3)
save v(xstage.sump) v(xstage.sumn) v(vcm_in)
let half = vdd / 2
let warm_up = 1
let span = 0.008
let resolution = 0.00101
let margin = 0.001
let nominal = vector(4)
let nominal[0] = -0.75 * vref
let nominal[1] = -0.25 * vref
let nominal[2] = 0.25 * vref
let nominal[3] = 0.75 * vref
let low = nominal - span
let high = nominal + span
let low_tried = 0 * vector(4)
let high_tried = 0 * vector(4)
let widened = 0 * vector(4)
let trial = 0 * vector(4)
let adverse = 0 * vector(4) + vdd
let phase = 0 * vector(4)
let edge = 0 * vector(4)
let error_found = 0 * vector(4)
let round_comparator = vector(4)
let round_level = vector(4)
let round_pn = vector(4)
let round_wide = vector(4)
let round_cycle = vector(4)
let decisions = vector(4)
let converted = vector(48)
let converted_comparator = vector(48)
let converted_width = vector(48)
let conversion = 0

* THRESHOLD SEARCH
* Every trial is a whole conversion, so its residue counts towards the peak. The first trial of each
* comparator sits on the nominal threshold with P = +1 and tells which side the threshold moved to.
* The residue grows past Vref/2 between the nominal and the true threshold: below a threshold that
* moved up, where P = +1 is adverse, and above one that moved down, where P = -1 is. The later trials
* take that sign, so the trial that ends on that side of the bracket is the conversion at the peak.
* The search halves +-8 mV to 1 mV in four trials. A threshold beyond that is sought again over the
* next 16 mV outward from the last trial, and one beyond that ends the search at a bound.
* A threshold that moved down keeps the first trial, taken with P = +1, as the upper end of its bracket
* when every later trial fell below it; one more conversion there with P = -1 follows.
* Last comes one conversion with PN at +-3Vref/16 at the comparator whose threshold moved furthest, 1 mV
* outside its bracket on the side of the peak, because the decision at the bracket edge moved with the
* previous input. The wide PN unit adds the same step to the residue in every region, so the comparator
* with the largest normal-width peak also has the largest wide one.
* The four searches run in rounds of one trial each, so the transient pauses once a round. ngspice
* stopped mismatch samples with 'timestep too small' on the first step after a pause now and then,
* and a pause each cycle stopped one sample in four at reltol 1e-3.
option reltol=1e-3
let end_time = (warm_up + 4 * 9 + 8 + 1) * 100n
let cycle = warm_up - 1
let stop_time = cycle * 100n + 56n
stop when time = $&stop_time
tran 0.2n $&end_time 0 0.5n
echo "comparator error_mv" > thresholds.txt
let held_level = 0
let held_pn = vdd
let held_wide = 0
let wide_done = 0
let searching = 1
while searching

  * NEXT ROUND
  let count = 0
  let k = 0
  while k < 4
    if phase[k] < 2
      let round_comparator[count] = k
      let round_level[count] = (low[k] + high[k]) / 2
      let round_pn[count] = adverse[k]
      let round_wide[count] = 0
      if phase[k] eq 1
        let round_level[count] = edge[k]
        let round_pn[count] = 0
      end
      let count = count + 1
    end
    let k = k + 1
  end
  if (count eq 0) & (wide_done eq 0)
    let worst = 0
    let k = 1
    while k < 4
      if abs(error_found[k]) > abs(error_found[worst])
        let worst = k
      end
      let k = k + 1
    end
    let round_comparator[0] = worst
    let round_level[0] = edge[worst]
    let round_pn[0] = adverse[worst]
    let round_wide[0] = vdd
    let count = 1
    let wide_done = 1
  end
  if count eq 0
    let searching = 0
    break
  end

  * RAMPS OF THE ROUND
  let held_p = vcm + held_level / 2
  let held_n = vcm - held_level / 2
  set points_p = ( 0 $&held_p )
  set points_n = ( 0 $&held_n )
  set points_pn = ( 0 $&held_pn )
  set points_wide = ( 0 $&held_wide )
  let k = 0
  while k < count
    let cycle = cycle + 1
    let round_cycle[k] = cycle
    let ramp_start = cycle * 100n - 42n
    let ramp_end = cycle * 100n - 41n
    let held_p = vcm + held_level / 2
    let held_n = vcm - held_level / 2
    let level_p = vcm + round_level[k] / 2
    let level_n = vcm - round_level[k] / 2
    let pn_level = round_pn[k]
    let wide_level = round_wide[k]
    set points_p = ( $points_p $&ramp_start $&held_p $&ramp_end $&level_p )
    set points_n = ( $points_n $&ramp_start $&held_n $&ramp_end $&level_n )
    set points_pn = ( $points_pn $&ramp_start $&held_pn $&ramp_end $&pn_level )
    set points_wide = ( $points_wide $&ramp_start $&held_wide $&ramp_end $&wide_level )
    let held_level = round_level[k]
    let held_pn = pn_level
    let held_wide = wide_level
    let converted[conversion] = cycle
    let converted_comparator[conversion] = round_comparator[k]
    let converted_width[conversion] = 0
    if wide_level > half
      let converted_width[conversion] = 1
    end
    let conversion = conversion + 1
    let k = k + 1
  end
  let held_p = vcm + held_level / 2
  let held_n = vcm - held_level / 2
  set points_p = ( $points_p 1 $&held_p )
  set points_n = ( $points_n 1 $&held_n )
  set points_pn = ( $points_pn 1 $&held_pn )
  set points_wide = ( $points_wide 1 $&held_wide )
  alter @vsignal_p[pwl] = [ $points_p ]
  alter @vsignal_n[pwl] = [ $points_n ]
  alter @vpn_source[pwl] = [ $points_pn ]
  alter @vwide_source[pwl] = [ $points_wide ]
  let stop_time = cycle * 100n + 56n
  stop when time = $&stop_time
  resume

  * DECISIONS OF THE ROUND
  let k = 0
  while k < count
    let comparator = round_comparator[k]
    let read_time = round_cycle[k] * 100n + 55n
    meas tran decision_0 find v(t0) at=$&read_time > /dev/null
    meas tran decision_1 find v(t1) at=$&read_time > /dev/null
    meas tran decision_2 find v(t2) at=$&read_time > /dev/null
    meas tran decision_3 find v(t3) at=$&read_time > /dev/null
    let decisions[0] = decision_0
    let decisions[1] = decision_1
    let decisions[2] = decision_2
    let decisions[3] = decision_3
    let decision = decisions[comparator]

    * EXTRA CONVERSION DONE
    if phase[comparator] eq 1
      let phase[comparator] = 2
    end

    * BISECTION
    if phase[comparator] eq 0
      let level = round_level[k]
      if decision > half
        let high[comparator] = level
        let high_tried[comparator] = 1
      else
        let low[comparator] = level
        let low_tried[comparator] = 1
      end
      if (trial[comparator] eq 0) & (decision > half)
        let adverse[comparator] = 0
      end
      let trial[comparator] = trial[comparator] + 1
      if high[comparator] - low[comparator] < resolution
        let finished = 1
        if (widened[comparator] eq 0) & (low_tried[comparator] eq 0)
          let low[comparator] = high[comparator] - 2 * span
          let widened[comparator] = 1
          let finished = 0
        end
        if (widened[comparator] eq 0) & (high_tried[comparator] eq 0)
          let high[comparator] = low[comparator] + 2 * span
          let widened[comparator] = 1
          let finished = 0
        end
        if finished eq 1
          let edge[comparator] = low[comparator] - margin
          if adverse[comparator] eq 0
            let edge[comparator] = high[comparator] + margin
          end
          let error_mv = 1000 * ((low[comparator] + high[comparator]) / 2 - nominal[comparator])
          if (low_tried[comparator] eq 0) | (high_tried[comparator] eq 0)
            echo "threshold search for comparator $&comparator ended at a bound"
            let error_mv = 999
          end
          let error_found[comparator] = error_mv
          echo "$&comparator $&error_mv" >> thresholds.txt
          let phase[comparator] = 2
          if (adverse[comparator] eq 0) & (high[comparator] > nominal[comparator] - 0.0001)
            let phase[comparator] = 1
          end
        end
      end
    end
    let k = k + 1
  end
end
let stop_time = (cycle + 1) * 100n + 2n
stop when time = $&stop_time
resume

* RESIDUES
let input_difference = v(vinp) - v(vinn)
let residue_difference = v(voutp) - v(voutn)
let reference_difference = v(vrefp) - v(vrefn)
let output_common = 0.5 * (v(voutp) + v(voutn)) - v(vcm_in)
let summing_common = 0.5 * (v(xstage.sump) + v(xstage.sumn)) - 0.5 * v(vcm_in)
echo "comparator width vin residue reference pn output_cm summing_cm" > conversions.txt
let count = conversion
let conversion = 0
while conversion < count
  let cycle = converted[conversion]
  let comparator_k = converted_comparator[conversion]
  let width_k = converted_width[conversion]
  let sample_time = cycle * 100n + 50.2n
  let amplify_time = cycle * 100n + 60n
  let vin_k = 999
  let residue_k = 999
  let reference_k = 999
  let pn_k = 999
  let output_cm_k = 999
  let summing_cm_k = 999
  meas tran vin_k find input_difference at=$&sample_time > /dev/null
  meas tran residue_k find residue_difference when v(phi2e)=$&half fall=1 td=$&amplify_time > /dev/null
  meas tran reference_k find reference_difference when v(phi2e)=$&half fall=1 td=$&amplify_time > /dev/null
  meas tran pn_k find v(pn) at=$&sample_time > /dev/null
  meas tran output_cm_k find output_common when v(phi2e)=$&half fall=1 td=$&amplify_time > /dev/null
  meas tran summing_cm_k find summing_common when v(phi2e)=$&half fall=1 td=$&amplify_time > /dev/null
  echo "$&comparator_k $&width_k $&vin_k $&residue_k $&reference_k $&pn_k $&output_cm_k $&summing_cm_k" >> conversions.txt
  let conversion = conversion + 1
end
.endc
.end
