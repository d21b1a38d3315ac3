comparator thresholds by bisection through the bench source impedance

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vrefp_source vrefp_source 0 {vcm + vref/2}
vrefn_source vrefn_source 0 {vcm - vref/2}
vcm_source vcm_source 0 {vcm}
* 10 ohm stands for a decoupled reference driver. The 62.5 uA ladder drops 0.6 mV on each, which
* narrows the +-3Vref/4 thresholds by 0.9 mV.
rrefp vrefp_source vrefp 10
rrefn vrefn_source vrefn 10
rcm vcm_source vcm 50
xw_vrefp vrefp 0 cparasitic c=10f
xw_vrefn vrefn 0 cparasitic c=10f
xw_vcm vcm 0 cparasitic c=10f

* INPUT
* Each side steps from vcm by half the differential input as phi2 ends. The search sets the step.
vinp_step vinp_source vcm_source pulse(0 0 5.5n 100p 100p 1 2)
vinn_step vinn_source vcm_source pulse(0 0 5.5n 100p 100p 1 2)
rinp vinp_source vinp 100
rinn vinn_source vinn 100
xload_p vinp 0 cap_cmim w=25.8u l=25.8u ; Cs and Cf bottom plates, 1 pF a side
xload_n vinn 0 cap_cmim w=25.8u l=25.8u
xw_vinp vinp 0 cparasitic c=30f
xw_vinn vinn 0 cparasitic c=30f

* CLOCKS
* One conversion from the end of phi2. The sampling edge (falling clk) is at 55 ns.
vphi2 phi2_source 0 pwl(0 {vdd} 5.5n {vdd} 5.6n 0)
vphi2_b phi2_b_source 0 pwl(0 0 5.5n 0 5.6n {vdd})
vphi1 phi1_source 0 pwl(0 0 6.5n 0 6.6n {vdd} 55.5n {vdd} 55.6n 0)
vphi1_b phi1_b_source 0 pwl(0 {vdd} 6.5n {vdd} 6.6n 0 55.5n 0 55.6n {vdd})
vstrobe strobe_source 0 pwl(0 0 55.7n 0 55.8n {vdd})
* clear is also high until phi2 falls, so the operating point finds the latches cleared.
vclear clear_source 0 pwl(0 {vdd} 5.5n {vdd} 5.6n 0 55n 0 55.1n {vdd} 55.5n {vdd} 55.6n 0)
rphi2 phi2_source phi2 100
rphi2_b phi2_b_source phi2_b 100
rphi1 phi1_source phi1 100
rphi1_b phi1_b_source phi1_b 100
rstrobe strobe_source strobe 100
rclear clear_source clear 100
xw_phi2 phi2 0 cparasitic c=20f
xw_phi2_b phi2_b 0 cparasitic c=20f
xw_phi1 phi1 0 cparasitic c=20f
xw_phi1_b phi1_b 0 cparasitic c=20f
xw_strobe strobe 0 cparasitic c=20f
xw_clear clear 0 cparasitic c=20f

* COMPARATORS AND LADDER
xladder vrefp vrefn tap_p3 tap_p1 tap_m1 tap_m3 0 ladder
xcompare0 vinp vinn tap_m3 tap_p3 vcm phi1 phi1_b phi2 phi2_b strobe clear t0 below0 ready0 vdd 0 comparator
xcompare1 vinp vinn tap_m1 tap_p1 vcm phi1 phi1_b phi2 phi2_b strobe clear t1 below1 ready1 vdd 0 comparator
xcompare2 vinp vinn tap_p1 tap_m1 vcm phi1 phi1_b phi2 phi2_b strobe clear t2 below2 ready2 vdd 0 comparator
xcompare3 vinp vinn tap_p3 tap_m3 vcm phi1 phi1_b phi2 phi2_b strobe clear t3 below3 ready3 vdd 0 comparator

* DECODER LOAD
* Each decision output drives one or two decoder NAND inputs, 1.9 to 5.3 um of gate; ready drives none.
xdecoder_t0 decoder_t0 t0 vdd 0 sg13g2_inv_2
xdecoder_t1 decoder_t1 t1 vdd 0 sg13g2_inv_2
xdecoder_t2 decoder_t2 t2 vdd 0 sg13g2_inv_2
xdecoder_t3 decoder_t3 t3 vdd 0 sg13g2_inv_2
xdecoder_b0 decoder_b0 below0 vdd 0 sg13g2_inv_2
xdecoder_b1 decoder_b1 below1 vdd 0 sg13g2_inv_2
xdecoder_b2 decoder_b2 below2 vdd 0 sg13g2_inv_2
xdecoder_b3 decoder_b3 below3 vdd 0 sg13g2_inv_2

.csparam supply = {vdd}
* Without a guess for the ladder, some mismatch samples overshoot the rppd voltage limit while
* the operating point is sought.
.nodeset v(vrefp)={vcm + vref/2} v(vrefn)={vcm - vref/2} v(tap_p3)={vcm + 3*vref/8}
+ v(tap_p1)={vcm + vref/8} v(tap_m1)={vcm - vref/8} v(tap_m3)={vcm - 3*vref/8}

.control
option noinit
save v(t0) v(below0) v(ready0) v(t1) v(below1) v(ready1) v(t2) v(below2) v(ready2) v(t3) v(below3) v(ready3)

* SEARCH SETTINGS
* The search first halves +-8 mV around the nominal threshold. A threshold beyond that is sought
* again in the rest of the +-64 mV range, so most comparators take 4 trials instead of 7.
let nominal = vector(4)
let nominal[0] = -0.375
let nominal[1] = -0.125
let nominal[2] = 0.125
let nominal[3] = 0.375
let inner = 0.008
let outer = 0.064
let resolution = 0.00101
let sampling = 55e-9
let half_supply = 0.5 * supply
let threshold = 0 * vector(4)
let valid = 0 * vector(4)
let slowest = 0
let tried = 0 * vector(16)
let delays = 0 * vector(16)
let trials = 0
let lower = 0
let upper = 0
let middle = 0
let level = 0
let level_n = 0
let lower_moved = 0
let upper_moved = 0
let widened = 0
let check_lower = 0
let check_upper = 0
let searching = 0
let high = 0
let low = 0
let delay = 0
let near = 0
let slowest_here = 0

foreach k 0 1 2 3
  let lower = nominal[$k] - inner
  let upper = nominal[$k] + inner
  let lower_moved = 0
  let upper_moved = 0
  let widened = 0
  let check_lower = 0
  let check_upper = 0
  let valid[$k] = 1
  let trials = 0
  let tried = 0 * tried + 1
  let delays = 0 * delays
  let searching = 1
  while searching

    * ONE CONVERSION
    let middle = 0.5 * (lower + upper)
    let level = 0.5 * middle
    let level_n = -level
    alter @vinp_step[pulse] = [ 0 $&level 5.5n 100p 100p 1 2 ]
    alter @vinn_step[pulse] = [ 0 $&level_n 5.5n 100p 100p 1 2 ]
    * A trial ends once the comparator under test is ready.
    stop when v(ready$k) > $&half_supply
    tran 5n 58.4n 0 5n
    delete all
    let n = length(time)
    let high = v(t$k)[n-1] gt half_supply
    let low = v(below$k)[n-1] gt half_supply
    if high & low
      let valid[$k] = 0
    end
    if high
      let upper = middle
      let upper_moved = 1
    else
      let lower = middle
      let lower_moved = 1
    end

    * time from the sampling edge until ready crosses half supply
    let waiting = v(ready$k) lt half_supply
    let interval = time[1,n-1] - time[0,n-2]
    let delay = mean(waiting[0,n-2] * interval) * (n - 1) - sampling
    let tried[$&trials] = middle
    let delays[$&trials] = delay
    let trials = trials + 1
    destroy $curplot

    * NEXT INTERVAL
    if upper - lower < resolution
      let searching = 0
      if widened eq 0
        if lower_moved eq 0
          let lower = nominal[$k] - outer
          let check_lower = 1
          let searching = 1
        end
        if upper_moved eq 0
          let upper = nominal[$k] + outer
          let check_upper = 1
          let searching = 1
        end
        let widened = 1
        let lower_moved = 0
        let upper_moved = 0
      else
        if check_lower & (lower_moved eq 0)
          let valid[$k] = 0
        end
        if check_upper & (upper_moved eq 0)
          let valid[$k] = 0
        end
      end
    end
  end
  let threshold[$k] = 0.5 * (lower + upper)

  * slowest decision among the trials 0.5 to 1.5 mV from the threshold found
  let near = abs(tried - threshold[$k]) lt 0.0016
  let slowest_here = vecmax(near * delays)
  if slowest_here > slowest
    let slowest = slowest_here
  end
end

* FIGURES
let error_mv = 1000 * (threshold - nominal)
let decision_ns = 1e9 * slowest
let e0 = error_mv[0]
let e1 = error_mv[1]
let e2 = error_mv[2]
let e3 = error_mv[3]
if valid[0]
  echo vth_m3_mv = $&e0
else
  echo vth_m3_mv = nan
end
if valid[1]
  echo vth_m1_mv = $&e1
else
  echo vth_m1_mv = nan
end
if valid[2]
  echo vth_p1_mv = $&e2
else
  echo vth_p1_mv = nan
end
if valid[3]
  echo vth_p3_mv = $&e3
else
  echo vth_p3_mv = nan
end
echo decision_ns = $&decision_ns
.endc
