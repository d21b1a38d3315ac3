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
* Each comparator has its own input pair, source impedance and bootstrap pair, so one trial moves all
* four searches a step. Each side steps from vcm by half the differential input as phi2 ends.
vinp_step0 vinp0_source vcm_source pulse(0 0 5.5n 100p 100p 1 2)
vinn_step0 vinn0_source vcm_source pulse(0 0 5.5n 100p 100p 1 2)
vinp_step1 vinp1_source vcm_source pulse(0 0 5.5n 100p 100p 1 2)
vinn_step1 vinn1_source vcm_source pulse(0 0 5.5n 100p 100p 1 2)
vinp_step2 vinp2_source vcm_source pulse(0 0 5.5n 100p 100p 1 2)
vinn_step2 vinn2_source vcm_source pulse(0 0 5.5n 100p 100p 1 2)
vinp_step3 vinp3_source vcm_source pulse(0 0 5.5n 100p 100p 1 2)
vinn_step3 vinn3_source vcm_source pulse(0 0 5.5n 100p 100p 1 2)

* Each side's bootstrap samples the Cs and Cf bottom plates and tracks the comparator's plate through
* its plate switch, on the boosted gate. The bottom plates and the other three plate switches share one
* node of 1.6 pF, their capacitance in the stage, so the boosted gate and the input see the stage's load.
* That node returns to vcm in phi2 through a small transmission gate, as the sub-DAC's mid switch does;
* left floating, it failed the operating point, which is taken in phi2.
.subckt input_pair source_p source_n plate_p plate_n phi1 phi1_b phi2 phi2_b vcm vdd vss
rinp source_p vinp 100
rinn source_n vinn 100
xw_vinp vinp vss cparasitic c=30f
xw_vinn vinn vss cparasitic c=30f
xsample_p vinp bottom_p bottom_p plate_p bottom_p bottom_p bottom_p phi1 phi1_b vdd vss bootstrap
xsample_n vinn bottom_n bottom_n plate_n bottom_n bottom_n bottom_n phi1 phi1_b vdd vss bootstrap
xw_plate_p plate_p vss cparasitic c=5f
xw_plate_n plate_n vss cparasitic c=5f
xbottom_p bottom_p vss cap_cmim w=32.6u l=32.6u ; Cs and Cf, 0.5 pF each, and three plates of 0.2 pF
xbottom_n bottom_n vss cap_cmim w=32.6u l=32.6u
xreturn_pn bottom_p phi2 vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; settles 1.6 pF within phi2, no speed needed
xreturn_pp bottom_p phi2_b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xreturn_nn bottom_n phi2 vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreturn_np bottom_n phi2_b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends input_pair

* CLOCKS
* The stage's clock generator from one clock period: the rising edge at 5 ns ends phi2, and the falling
* edge at 55 ns is the sampling edge. The operating point is taken in phi2. The flat corners every 0.4 ns
* from 0.6 to 3 ns after each edge are breakpoints over the start of track and the strobe, where two of
* 30 samples stopped with 'timestep too small' on vrefp at reltol 1e-3.
vclock clock_source 0 pwl(0 0 5n 0 5.1n {vdd} 5.6n {vdd} 6.0n {vdd} 6.4n {vdd} 6.8n {vdd} 7.2n {vdd} 7.6n {vdd} 8.0n {vdd} 55n {vdd} 55.1n 0 55.6n 0 56.0n 0 56.4n 0 56.8n 0 57.2n 0 57.6n 0 58.0n 0)
rclock clock_source clk 50
xclockgen clk phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e strobe clear vdd 0 clockgen

* COMPARATORS AND LADDER
xladder vrefp vrefn tap_p3 tap_p1 tap_m1 tap_m3 0 ladder
xcompare0 plate0_p plate0_n tap_m3 tap_p3 vcm phi2 phi2_b strobe clear t0 below0 ready0 vdd 0 comparator
xcompare1 plate1_p plate1_n tap_m1 tap_p1 vcm phi2 phi2_b strobe clear t1 below1 ready1 vdd 0 comparator
xcompare2 plate2_p plate2_n tap_p1 tap_m1 vcm phi2 phi2_b strobe clear t2 below2 ready2 vdd 0 comparator
xcompare3 plate3_p plate3_n tap_p3 tap_m3 vcm phi2 phi2_b strobe clear t3 below3 ready3 vdd 0 comparator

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

* INPUT SWITCHES
xinput0 vinp0_source vinn0_source plate0_p plate0_n phi1 phi1_b phi2 phi2_b vcm vdd 0 input_pair
xinput1 vinp1_source vinn1_source plate1_p plate1_n phi1 phi1_b phi2 phi2_b vcm vdd 0 input_pair
xinput2 vinp2_source vinn2_source plate2_p plate2_n phi1 phi1_b phi2 phi2_b vcm vdd 0 input_pair
xinput3 vinp3_source vinn3_source plate3_p plate3_n phi1 phi1_b phi2 phi2_b vcm vdd 0 input_pair

.csparam supply = {vdd}
* Without a guess for the ladder, some mismatch samples overshoot the rppd voltage limit while
* the operating point is sought.
.nodeset v(vrefp)={vcm + vref/2} v(vrefn)={vcm - vref/2} v(tap_p3)={vcm + 3*vref/8}
+ v(tap_p1)={vcm + vref/8} v(tap_m1)={vcm - vref/8} v(tap_m3)={vcm - 3*vref/8}
* The operating point is taken in phi2, where the strobe is high: the latches start set and ready high,
* which holds each StrongARM in reset as in the stage after a decision. Cleared latches would leave the
* StrongARMs evaluating at balance.
.nodeset v(phi1)=0 v(phi1_b)={vdd} v(phi1e)=0 v(phi2)={vdd} v(phi2_b)=0 v(strobe)={vdd} v(clear)=0
.nodeset v(t0)={vdd} v(below0)=0 v(ready0)={vdd} v(xcompare0.strobe_int)=0 v(xcompare0.hold_p)=0 v(xcompare0.hold_n)={vdd}
.nodeset v(t1)={vdd} v(below1)=0 v(ready1)={vdd} v(xcompare1.strobe_int)=0 v(xcompare1.hold_p)=0 v(xcompare1.hold_n)={vdd}
.nodeset v(t2)={vdd} v(below2)=0 v(ready2)={vdd} v(xcompare2.strobe_int)=0 v(xcompare2.hold_p)=0 v(xcompare2.hold_n)={vdd}
.nodeset v(t3)={vdd} v(below3)=0 v(ready3)={vdd} v(xcompare3.strobe_int)=0 v(xcompare3.hold_p)=0 v(xcompare3.hold_n)={vdd}
* The bootstraps start in hold, with the boost capacitor across the supply and the gate low.
.nodeset v(xinput0.xsample_p.top)={vdd} v(xinput0.xsample_p.gate)=0 v(xinput0.xsample_n.top)={vdd} v(xinput0.xsample_n.gate)=0
.nodeset v(xinput1.xsample_p.top)={vdd} v(xinput1.xsample_p.gate)=0 v(xinput1.xsample_n.top)={vdd} v(xinput1.xsample_n.gate)=0
.nodeset v(xinput2.xsample_p.top)={vdd} v(xinput2.xsample_p.gate)=0 v(xinput2.xsample_n.top)={vdd} v(xinput2.xsample_n.gate)=0
.nodeset v(xinput3.xsample_p.top)={vdd} v(xinput3.xsample_p.gate)=0 v(xinput3.xsample_n.top)={vdd} v(xinput3.xsample_n.gate)=0

.control
option noinit
* reltol 1e-3 halves the CPU. Against 1e-4 it moved 6 of 16 thresholds of four samples by one step of
* the search, 1 mV.
option reltol=1e-3
save v(t0) v(below0) v(ready0) v(t1) v(below1) v(ready1) v(t2) v(below2) v(ready2) v(t3) v(below3) v(ready3) v(phi2)

* SEARCH SETTINGS
* The search first halves +-16 mV around the nominal threshold moved out by 3.6%, the plate switches'
* pedestal at typ (13.5 mV at +-3Vref/4). A threshold beyond that is sought again in the rest of the
* +-64 mV range around the nominal one, so most comparators take 5 trials.
let nominal = vector(4)
let nominal[0] = -0.375
let nominal[1] = -0.125
let nominal[2] = 0.125
let nominal[3] = 0.375
let inner = 0.016
let outer = 0.064
let resolution = 0.00101
let sampling = 55e-9
let half_supply = 0.5 * supply
let threshold = 0 * vector(4)
let valid = 1 + 0 * vector(4)
let slowest = 0
let center = 1.036 * nominal
let lower = center - inner
let upper = center + inner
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
let ready_at = 0
let phi2_at = 0
let phi2_margin = 1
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
  tran 5n 60n 0 5n
  let n = length(time)

  * phi2 resets the StrongARM gates, so every comparator must have decided before it rises
  let phi2_at = 999
  meas tran phi2_at when v(phi2)=$&half_supply rise=1 td=$&sampling > /dev/null

  foreach k 0 1 2 3
    if searching[$k]
      let high = v(t$k)[n-1] gt half_supply
      let low = v(below$k)[n-1] gt half_supply
      if high eq low
        let valid[$k] = 0
      end
      if high
        let upper[$k] = middle[$k]
        let upper_moved[$k] = 1
      else
        let lower[$k] = middle[$k]
        let lower_moved[$k] = 1
      end

      * time from the sampling edge until ready rises again, after the clear pulse
      let ready_at = 999
      meas tran ready_at when v(ready$k)=$&half_supply rise=1 td=$&sampling > /dev/null
      let delay = ready_at - sampling
      if phi2_at - ready_at < phi2_margin
        let phi2_margin = phi2_at - ready_at
      end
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
let phi2_after_decision_ns = 1e9 * phi2_margin
echo phi2_after_decision_ns = $&phi2_after_decision_ns
.endc
