peak_residue: bisect the four thresholds, then convert beside each with the adverse PN sign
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
xwide_launch pn_wide launch_clock wide_data vdd_bench vdd_bench 0 sg13g2_dfrbpq_1

* CLOCK
vclock clock_source 0 pulse({vdd} 0 50n 100p 100p 49.9n 100n)
rclock clock_source clk 50

.control
save v(vinp) v(vinn) v(voutp) v(voutn) v(vrefp) v(vrefn) v(phi2e) v(pn) v(t0) v(t1) v(t2) v(t3)
let half = vdd / 2
let warm_up = 3
let steps = 5
let span = 0.016
let margin = 0.001
let cycles = warm_up + 4 * steps + 8 + 1
let nominal = vector(4)
let nominal[0] = -0.75 * vref
let nominal[1] = -0.25 * vref
let nominal[2] = 0.25 * vref
let nominal[3] = 0.75 * vref
let low_found = vector(4)
let high_found = vector(4)
let converted = vector(8)
let error_found = vector(4)

* One transient carries every cycle. The deck stops 56 ns into each cycle, 6 ns after the sampling
* instant, reads the decision and sets the input, PN and width for the next cycle.
let cycle = warm_up - 1
let stop_time = cycle * 100n + 56n
stop when time = $&stop_time
let end_time = cycles * 100n
tran 0.2n $&end_time

* THRESHOLD SEARCH
echo "comparator error_mv" > thresholds.txt
foreach comparator 0 1 2 3
  let low = nominal[$comparator] - span
  let high = nominal[$comparator] + span
  let step = 0
  while step <= steps
    if step > 0
      let decisions = v(t$comparator)
      let decision = decisions[length(decisions) - 1]
      if decision > half
        let high = middle
      else
        let low = middle
      end
    end
    if step < steps
      let middle = (low + high) / 2
      let level_p = vcm + middle / 2
      let level_n = vcm - middle / 2
      alter vsignal_p dc = $&level_p
      alter vsignal_n dc = $&level_n
      let cycle = cycle + 1
      let stop_time = cycle * 100n + 56n
      stop when time = $&stop_time
      resume
    end
    let step = step + 1
  end
  let low_found[$comparator] = low
  let high_found[$comparator] = high
  let error_mv = 1000 * ((low + high) / 2 - nominal[$comparator])
  if (low < nominal[$comparator] - span + 0.0001) | (high > nominal[$comparator] + span - 0.0001)
    echo "threshold search for t$comparator ended at a bound"
    let error_mv = 999
  end
  let error_found[$comparator] = error_mv
  echo "$comparator $&error_mv" >> thresholds.txt
end

* CONVERSIONS AT THE THRESHOLDS
* A threshold moved up lets the residue below it grow past Vref/2, where P = +1 is adverse; a threshold
* moved down does the same above it with P = -1. Each threshold is converted on that side only, 1 mV
* outside the bracket found, because the decision at the bracket edge moved with the previous input.
let conversion = 0
foreach comparator 0 1 2 3
  foreach width 0 1
    if error_found[$comparator] >= 0
      let level = low_found[$comparator] - margin
      let pn_level = vdd
    else
      let level = high_found[$comparator] + margin
      let pn_level = 0
    end
    let level_p = vcm + level / 2
    let level_n = vcm - level / 2
    let wide_level = $width * vdd
    alter vsignal_p dc = $&level_p
    alter vsignal_n dc = $&level_n
    alter vpn_source dc = $&pn_level
    alter vwide_source dc = $&wide_level
    let cycle = cycle + 1
    let converted[conversion] = cycle
    let conversion = conversion + 1
    let stop_time = cycle * 100n + 56n
    stop when time = $&stop_time
    resume
  end
end
resume

* RESIDUES
let input_difference = v(vinp) - v(vinn)
let residue_difference = v(voutp) - v(voutn)
let reference_difference = v(vrefp) - v(vrefn)
echo "comparator width vin residue reference pn" > conversions.txt
let conversion = 0
foreach comparator 0 1 2 3
  foreach width 0 1
    let cycle = converted[conversion]
    let sample_time = cycle * 100n + 50.2n
    let amplify_time = cycle * 100n + 60n
    let vin_k = 999
    let residue_k = 999
    let reference_k = 999
    let pn_k = 999
    meas tran vin_k find input_difference at=$&sample_time > /dev/null
    meas tran residue_k find residue_difference when v(phi2e)=$&half fall=1 td=$&amplify_time > /dev/null
    meas tran reference_k find reference_difference when v(phi2e)=$&half fall=1 td=$&amplify_time > /dev/null
    meas tran pn_k find v(pn) at=$&sample_time > /dev/null
    echo "$comparator $width $&vin_k $&residue_k $&reference_k $&pn_k" >> conversions.txt
    let conversion = conversion + 1
  end
end
.endc
.end
