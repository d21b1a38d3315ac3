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

* INPUTS
* Each comparator has its own input pair, source impedance and sampling load, so one trial moves all
* four searches a step. Each side steps from vcm by half the differential input as phi2 ends.
vinp_step0 vinp0_source vcm_source pulse(0 0 5.5n 100p 100p 1 2)
vinn_step0 vinn0_source vcm_source pulse(0 0 5.5n 100p 100p 1 2)
vinp_step1 vinp1_source vcm_source pulse(0 0 5.5n 100p 100p 1 2)
vinn_step1 vinn1_source vcm_source pulse(0 0 5.5n 100p 100p 1 2)
vinp_step2 vinp2_source vcm_source pulse(0 0 5.5n 100p 100p 1 2)
vinn_step2 vinn2_source vcm_source pulse(0 0 5.5n 100p 100p 1 2)
vinp_step3 vinp3_source vcm_source pulse(0 0 5.5n 100p 100p 1 2)
vinn_step3 vinn3_source vcm_source pulse(0 0 5.5n 100p 100p 1 2)
xinput0 vinp0_source vinn0_source vinp0 vinn0 input_network

.subckt input_network source_p source_n vinp vinn
rinp source_p vinp 100
rinn source_n vinn 100
xload_p vinp 0 cap_cmim w=25.8u l=25.8u ; Cs and Cf bottom plates, 1 pF a side
xload_n vinn 0 cap_cmim w=25.8u l=25.8u
xw_vinp vinp 0 cparasitic c=30f
xw_vinn vinn 0 cparasitic c=30f
.ends input_network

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
xcompare0 vinp0 vinn0 tap_m3 tap_p3 vcm phi1 phi1_b phi2 phi2_b strobe clear t0 below0 ready0 vdd 0 comparator
xcompare1 vinp1 vinn1 tap_m1 tap_p1 vcm phi1 phi1_b phi2 phi2_b strobe clear t1 below1 ready1 vdd 0 comparator
xcompare2 vinp2 vinn2 tap_p1 tap_m1 vcm phi1 phi1_b phi2 phi2_b strobe clear t2 below2 ready2 vdd 0 comparator
xcompare3 vinp3 vinn3 tap_p3 tap_m3 vcm phi1 phi1_b phi2 phi2_b strobe clear t3 below3 ready3 vdd 0 comparator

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

* MORE INPUTS
* These follow the comparators so that each mismatch sample draws the same devices as the bench with
* one shared input did.
xinput1 vinp1_source vinn1_source vinp1 vinn1 input_network
xinput2 vinp2_source vinn2_source vinp2 vinn2 input_network
xinput3 vinp3_source vinn3_source vinp3 vinn3 input_network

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
let valid = 1 + 0 * vector(4)
let slowest = 0
let lower = nominal - inner
let upper = nominal + inner
let lower_moved = 0 * vector(4)
let upper_moved = 0 * vector(4)
let widened = 0 * vector(4)
let check_lower = 0 * vector(4)
let check_upper = 0 * vector(4)
let searching = 1 + 0 * vector(4)
let middle = 0 * vector(4)
* trials of comparator k at entries 16 k to 16 k + 15
let tried = 999 + 0 * vector(64)
let delays = 0 * vector(64)
let trials = 0
let level0 = 0
let level1 = 0
let level2 = 0
let level3 = 0
let level0_n = 0
let level1_n = 0
let level2_n = 0
let level3_n = 0
let high = 0
let low = 0
let waiting = 0
let interval = 0
let delay = 0
let near = 0
let slowest_here = 0
let n = 0
let entry = 0

while vecmax(searching) > 0

  * ONE CONVERSION OF ALL FOUR
  * A comparator whose search has ended repeats its last level, and its result is not used.
  foreach k 0 1 2 3
    if searching[$k]
      let middle[$k] = 0.5 * (lower[$k] + upper[$k])
    end
  end
  let level0 = 0.5 * middle[0]
  let level1 = 0.5 * middle[1]
  let level2 = 0.5 * middle[2]
  let level3 = 0.5 * middle[3]
  let level0_n = -level0
  let level1_n = -level1
  let level2_n = -level2
  let level3_n = -level3
  alter @vinp_step0[pulse] = [ 0 $&level0 5.5n 100p 100p 1 2 ]
  alter @vinn_step0[pulse] = [ 0 $&level0_n 5.5n 100p 100p 1 2 ]
  alter @vinp_step1[pulse] = [ 0 $&level1 5.5n 100p 100p 1 2 ]
  alter @vinn_step1[pulse] = [ 0 $&level1_n 5.5n 100p 100p 1 2 ]
  alter @vinp_step2[pulse] = [ 0 $&level2 5.5n 100p 100p 1 2 ]
  alter @vinn_step2[pulse] = [ 0 $&level2_n 5.5n 100p 100p 1 2 ]
  alter @vinp_step3[pulse] = [ 0 $&level3 5.5n 100p 100p 1 2 ]
  alter @vinn_step3[pulse] = [ 0 $&level3_n 5.5n 100p 100p 1 2 ]
  tran 5n 58.4n 0 5n
  let n = length(time)
  let interval = time[1,n-1] - time[0,n-2]

  foreach k 0 1 2 3
    if searching[$k]
      let high = v(t$k)[n-1] gt half_supply
      let low = v(below$k)[n-1] gt half_supply
      if high & low
        let valid[$k] = 0
      end
      if high
        let upper[$k] = middle[$k]
        let upper_moved[$k] = 1
      else
        let lower[$k] = middle[$k]
        let lower_moved[$k] = 1
      end

      * time from the sampling edge until ready crosses half supply
      let waiting = v(ready$k) lt half_supply
      let delay = mean(waiting[0,n-2] * interval) * (n - 1) - sampling
      let entry = 16 * $k + trials
      let tried[$&entry] = middle[$k]
      let delays[$&entry] = delay

      * NEXT INTERVAL
      if upper[$k] - lower[$k] < resolution
        let searching[$k] = 0
        if widened[$k] eq 0
          if lower_moved[$k] eq 0
            let lower[$k] = nominal[$k] - outer
            let check_lower[$k] = 1
            let searching[$k] = 1
          end
          if upper_moved[$k] eq 0
            let upper[$k] = nominal[$k] + outer
            let check_upper[$k] = 1
            let searching[$k] = 1
          end
          let widened[$k] = 1
          let lower_moved[$k] = 0
          let upper_moved[$k] = 0
        else
          if check_lower[$k] & (lower_moved[$k] eq 0)
            let valid[$k] = 0
          end
          if check_upper[$k] & (upper_moved[$k] eq 0)
            let valid[$k] = 0
          end
        end
      end
    end
  end
  destroy $curplot
  let trials = trials + 1
end

foreach k 0 1 2 3
  let threshold[$k] = 0.5 * (lower[$k] + upper[$k])

  * slowest decision among the trials 0.5 to 1.5 mV from the threshold found
  let near = abs(tried - threshold[$k]) lt 0.0016
  let entry = 16 * $k
  let slowest_here = vecmax(near[entry,entry+15] * delays[entry,entry+15])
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
