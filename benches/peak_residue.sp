peak_residue: bisect the four thresholds with the adverse PN sign, then convert beside the worst with wide PN
.include cells/stage.spice
.include benches/stage_fixture.spice

* DEVICE UNDER TEST
xstage vinp vinn clk vrefp vrefn vcm_in pn pn_en pn_wide voutp voutn phi2e t0 t1 t2 t3 vdd_stage 0 stage

* INPUT
* The bench moves the input, PN and width between cycles by rewriting their ramps, each change a 1 ns
* ramp 2 ns after the pause. A 20 pF shunt behind the 50 ohm source settles the input long before the
* next sampling instant.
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
vclock clock_source 0 pulse({vdd} 0 50n 100p 100p 49.9n 100n)
rclock clock_source clk 50

.control
save v(vinp) v(vinn) v(voutp) v(voutn) v(vrefp) v(vrefn) v(phi2e) v(pn) v(t0) v(t1) v(t2) v(t3)
save v(xstage.sump) v(xstage.sumn) v(vcm_in)
let half = vdd / 2
let warm_up = 2
let span = 0.008
let resolution = 0.00101
let margin = 0.001
let nominal = vector(4)
let nominal[0] = -0.75 * vref
let nominal[1] = -0.25 * vref
let nominal[2] = 0.25 * vref
let nominal[3] = 0.75 * vref
let edge = vector(4)
let adverse = vector(4)
let error_found = vector(4)
let decisions = vector(4)
let converted = vector(48)
let converted_comparator = vector(48)
let converted_width = vector(48)
let conversion = 0

* One transient carries every cycle. The deck pauses 6 ns after each sampling instant, reads the
* decisions and sets the input, PN and width of the next cycle by rewriting the sources' ramps, each
* change a 1 ns ramp 2 ns after the pause.
* ngspice stops a mismatch sample now and then with 'timestep too small' on vdd_stage, at a pause or at
* a phi2 edge, and a small change of step or stimulus moves or removes the stop. A stopped search
* starts again from the operating point with a largest step 0.8 times the last, five attempts at most.
option reltol=1e-3
let end_time = (warm_up + 4 * 9 + 8 + 1) * 100n
let largest_step = 0.5n
let attempt = 0
let finished = 0
while (finished eq 0) & (attempt < 5)

  * START
  delete all
  alter @vsignal_p[pwl] = [ 0 $&vcm 1 $&vcm ]
  alter @vsignal_n[pwl] = [ 0 $&vcm 1 $&vcm ]
  alter @vpn_source[pwl] = [ 0 $&vdd 1 $&vdd ]
  alter @vwide_source[pwl] = [ 0 0 1 0 ]
  let level = 0
  let pn_level = vdd
  let wide_level = 0
  let applied_level = 0
  let applied_pn = vdd
  let applied_wide = 0
  let conversion = 0
  let cycle = warm_up - 1
  let stop_time = cycle * 100n + 56n
  stop when time = $&stop_time
  tran 0.2n $&end_time 0 $&largest_step
  let wave = time
  let stopped = 0
  if wave[length(wave) - 1] < stop_time - 1p
    let stopped = 1
  end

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
  echo "comparator error_mv" > thresholds.txt
  let comparator = 0
  let step = 0
  if stopped eq 1
    let step = 3
  end
  let low = nominal[0] - span
  let high = nominal[0] + span
  let low_tried = 0
  let high_tried = 0
  let widened = 0
  let trial = 0
  while step < 3
    * NEXT CONVERSION
    let width = 0
    if step eq 0
      let level = (low + high) / 2
      let wide_level = 0
    end
    if step eq 1
      let level = edge[comparator]
      let pn_level = 0
      let wide_level = 0
    end
    if step eq 2
      let level = edge[comparator]
      let pn_level = adverse[comparator]
      let wide_level = vdd
      let width = 1
    end
    let ramp_start = stop_time + 2n
    let ramp_end = stop_time + 3n
    let held_p = vcm + applied_level / 2
    let held_n = vcm - applied_level / 2
    let level_p = vcm + level / 2
    let level_n = vcm - level / 2
    alter @vsignal_p[pwl] = [ 0 $&held_p $&ramp_start $&held_p $&ramp_end $&level_p 1 $&level_p ]
    alter @vsignal_n[pwl] = [ 0 $&held_n $&ramp_start $&held_n $&ramp_end $&level_n 1 $&level_n ]
    alter @vpn_source[pwl] = [ 0 $&applied_pn $&ramp_start $&applied_pn $&ramp_end $&pn_level 1 $&pn_level ]
    alter @vwide_source[pwl] = [ 0 $&applied_wide $&ramp_start $&applied_wide $&ramp_end $&wide_level 1 $&wide_level ]
    let applied_level = level
    let applied_pn = pn_level
    let applied_wide = wide_level
    let cycle = cycle + 1
    let converted[conversion] = cycle
    let converted_comparator[conversion] = comparator
    let converted_width[conversion] = width
    let conversion = conversion + 1
    let stop_time = cycle * 100n + 56n
    stop when time = $&stop_time
    resume
    let wave = time
    if wave[length(wave) - 1] < stop_time - 1p
      let stopped = 1
      let step = 3
    end
    let wave = v(t0)
    let last = length(wave) - 1
    let decisions[0] = wave[last]
    let wave = v(t1)
    let decisions[1] = wave[last]
    let wave = v(t2)
    let decisions[2] = wave[last]
    let wave = v(t3)
    let decisions[3] = wave[last]

    * WIDE PN DONE
    if step eq 2
      let step = 3
    end

    * NEXT COMPARATOR AFTER THE EXTRA CONVERSION
    let advance = 0
    if step eq 1
      let advance = 1
    end

    * BISECTION
    if step eq 0
      if decisions[comparator] > half
        let high = level
        let high_tried = 1
      else
        let low = level
        let low_tried = 1
      end
      if (trial eq 0) & (decisions[comparator] > half)
        let pn_level = 0
      end
      let trial = trial + 1
      if high - low < resolution
        let searching = 0
        if (widened eq 0) & (low_tried eq 0)
          let low = high - 2 * span
          let widened = 1
          let searching = 1
        end
        if (widened eq 0) & (high_tried eq 0)
          let high = low + 2 * span
          let widened = 1
          let searching = 1
        end
        if searching eq 0
          let adverse[comparator] = pn_level
          let edge[comparator] = low - margin
          if pn_level eq 0
            let edge[comparator] = high + margin
          end
          let error_mv = 1000 * ((low + high) / 2 - nominal[comparator])
          if (low_tried eq 0) | (high_tried eq 0)
            echo "threshold search for comparator $&comparator ended at a bound"
            let error_mv = 999
          end
          let error_found[comparator] = error_mv
          echo "$&comparator $&error_mv" >> thresholds.txt
          let advance = 1
          if (pn_level eq 0) & (high > nominal[comparator] - 0.0001)
            let step = 1
            let advance = 0
          end
        end
      end
    end

    * NEXT COMPARATOR OR WIDE PN
    if advance eq 1
      let step = 0
      let comparator = comparator + 1
      if comparator < 4
        let low = nominal[comparator] - span
        let high = nominal[comparator] + span
        let low_tried = 0
        let high_tried = 0
        let widened = 0
        let trial = 0
        let pn_level = vdd
      else
        let worst = 0
        let k = 1
        while k < 4
          if abs(error_found[k]) > abs(error_found[worst])
            let worst = k
          end
          let k = k + 1
        end
        let comparator = worst
        let step = 2
      end
    end
  end

  * HOLD THE LAST RESIDUE
  if stopped eq 0
    let stop_time = (cycle + 1) * 100n + 2n
    stop when time = $&stop_time
    resume
    let wave = time
    if wave[length(wave) - 1] < stop_time - 1p
      let stopped = 1
    end
  end
  if stopped eq 0
    let finished = 1
  else
    echo "attempt $&attempt with a largest step of $&largest_step stopped before $&stop_time"
    let largest_step = 0.8 * largest_step
    let attempt = attempt + 1
  end
end
if finished eq 0
  echo "comparator error_mv" > thresholds.txt
end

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
