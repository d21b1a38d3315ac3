peak_residue: bisect the four thresholds with the adverse PN sign, then convert beside the worst with wide PN
.include cells/stage.spice
.include benches/stage_fixture.spice

* DEVICE UNDER TEST
xstage vinp vinn clk vrefp vrefn vcm_in pn pn_en pn_wide voutp voutn phi2e t0 t1 t2 t3 vdd_stage 0 stage

* INPUT
* The bench changes the input between cycles. A 20 pF shunt behind the 50 ohm source gives each change
* a 1 ns edge, settled long before the next sampling instant.
vsignal_p signal_p 0 dc {vcm}
vsignal_n signal_n 0 dc {vcm}
rsignal_p signal_p vinp 50
rsignal_n signal_n vinn 50
xfilter_p vinp 0 cap_cmim w=115u l=115u
xfilter_n vinn 0 cap_cmim w=115u l=115u
vpn_source pn_source 0 dc {vdd}
xenable_level pn_en vdd_bench 0 sg13g2_tiehi
vwide_source wide_source 0 dc 0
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
let converted = vector(48)
let converted_comparator = vector(48)
let converted_width = vector(48)
let conversion = 0

* One transient carries every cycle. The deck stops 6 ns after each sampling instant, reads the
* decision and sets the input, PN and width for the next cycle; it ends once the last residue is held.
let cycle = warm_up - 1
let stop_time = cycle * 100n + 56n
stop when time = $&stop_time
let end_time = (warm_up + 4 * 9 + 8 + 1) * 100n
* The search puts comparators within 1 mV of their thresholds, where a late decision meets the
* phi2 edge, and there reltol 1e-3 stopped mismatch samples with 'timestep too small'; 3e-4 stops fewer.
option reltol=3e-4
tran 0.2n $&end_time 0 1n

* THRESHOLD SEARCH
* Every trial is a whole conversion, so its residue counts towards the peak. The first trial of each
* comparator sits on the nominal threshold with P = +1 and tells which side the threshold moved to.
* The residue grows past Vref/2 between the nominal and the true threshold: below a threshold that
* moved up, where P = +1 is adverse, and above one that moved down, where P = -1 is. The later trials
* take that sign, so the trial that ends on that side of the bracket is the conversion at the peak.
* The search halves +-8 mV to 1 mV in four trials. A threshold beyond that is sought again over the
* next 16 mV outward from the last trial, and one beyond that ends the search at a bound.
echo "comparator error_mv" > thresholds.txt
foreach comparator 0 1 2 3
  let low = nominal[$comparator] - span
  let high = nominal[$comparator] + span
  let low_tried = 0
  let high_tried = 0
  let widened = 0
  let trial = 0
  let pn_level = vdd
  let searching = 1
  while searching
    let middle = (low + high) / 2
    let level_p = vcm + middle / 2
    let level_n = vcm - middle / 2
    alter vsignal_p dc = $&level_p
    alter vsignal_n dc = $&level_n
    alter vpn_source dc = $&pn_level
    alter vwide_source dc = 0
    let cycle = cycle + 1
    let converted[conversion] = cycle
    let converted_comparator[conversion] = $comparator
    let converted_width[conversion] = 0
    let conversion = conversion + 1
    let stop_time = cycle * 100n + 56n
    stop when time = $&stop_time
    resume
    let decisions = v(t$comparator)
    let decision = decisions[length(decisions) - 1]
    if decision > half
      let high = middle
      let high_tried = 1
    else
      let low = middle
      let low_tried = 1
    end
    if (trial eq 0) & (decision > half)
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
    end
  end
  let adverse[$comparator] = pn_level
  let edge[$comparator] = low - margin
  if pn_level eq 0
    let edge[$comparator] = high + margin
  end
  let error_mv = 1000 * ((low + high) / 2 - nominal[$comparator])
  if (low_tried eq 0) | (high_tried eq 0)
    echo "threshold search for t$comparator ended at a bound"
    let error_mv = 999
  end
  let error_found[$comparator] = error_mv
  echo "$comparator $&error_mv" >> thresholds.txt

  * The upper end of a bracket of a threshold that moved down is still the first trial, taken with
  * P = +1, when every later trial fell below the threshold; convert once more there with P = -1.
  if (pn_level eq 0) & (high > nominal[$comparator] - 0.0001)
    let level_p = vcm + edge[$comparator] / 2
    let level_n = vcm - edge[$comparator] / 2
    alter vsignal_p dc = $&level_p
    alter vsignal_n dc = $&level_n
    alter vpn_source dc = 0
    let cycle = cycle + 1
    let converted[conversion] = cycle
    let converted_comparator[conversion] = $comparator
    let converted_width[conversion] = 0
    let conversion = conversion + 1
    let stop_time = cycle * 100n + 56n
    stop when time = $&stop_time
    resume
  end
end

* WIDE PN AT THE WORST THRESHOLD
* One conversion with PN at +-3Vref/16, at the comparator whose threshold moved furthest, 1 mV outside
* its bracket on the side of the peak, because the decision at the bracket edge moved with the previous
* input. The wide PN unit adds the same step to the residue in every region, so the comparator with the
* largest normal-width peak also has the largest wide one.
let worst = 0
foreach comparator 1 2 3
  if abs(error_found[$comparator]) > abs(error_found[worst])
    let worst = $comparator
  end
end
let level_p = vcm + edge[worst] / 2
let level_n = vcm - edge[worst] / 2
let pn_level = adverse[worst]
alter vsignal_p dc = $&level_p
alter vsignal_n dc = $&level_n
alter vpn_source dc = $&pn_level
alter vwide_source dc = $&vdd
let cycle = cycle + 1
let converted[conversion] = cycle
let converted_comparator[conversion] = worst
let converted_width[conversion] = 1
let conversion = conversion + 1
let stop_time = cycle * 100n + 56n
stop when time = $&stop_time
resume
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
