threshold_trial: one decision of each of the four comparators through the ladder, each at its own input
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $STANDARD_CELLS
.include $LEVELS

* SUPPLY AND REFERENCES
* As in the stage fixture: the references through 5 Ohm, so the ladder's 62.5 uA drops on them as in the
* whole-stage run.
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
vrefp_source vrefp_source 0 {vcm + vref/2}
vrefn_source vrefn_source 0 {vcm - vref/2}
vcm_source vcm_source 0 {vcm}
rrefp vrefp_source vrefp 5
rrefn vrefn_source vrefn 5
rcm vcm_source vcm 5
xw_vrefp vrefp 0 cparasitic c=20f
xw_vrefn vrefn 0 cparasitic c=20f
xw_vcm vcm 0 cparasitic c=20f

* INPUTS
* Each comparator has its own input pair and bootstrap pair, so one trial moves all four searches a step.
* Each side steps from vcm by half that comparator's differential input as phi2 ends, through the stage
* fixture's 50 Ohm.
vinp0_step vinp0_source vcm_source pulse(0 {level0/2} 5.5n 100p 100p 1 2)
vinn0_step vinn0_source vcm_source pulse(0 {-level0/2} 5.5n 100p 100p 1 2)
vinp1_step vinp1_source vcm_source pulse(0 {level1/2} 5.5n 100p 100p 1 2)
vinn1_step vinn1_source vcm_source pulse(0 {-level1/2} 5.5n 100p 100p 1 2)
vinp2_step vinp2_source vcm_source pulse(0 {level2/2} 5.5n 100p 100p 1 2)
vinn2_step vinn2_source vcm_source pulse(0 {-level2/2} 5.5n 100p 100p 1 2)
vinp3_step vinp3_source vcm_source pulse(0 {level3/2} 5.5n 100p 100p 1 2)
vinn3_step vinn3_source vcm_source pulse(0 {-level3/2} 5.5n 100p 100p 1 2)
xinput0 vinp0_source vinn0_source plate0_p plate0_n phi1 phi1_b phi2 phi2_b vcm vdd 0 input_pair
xinput1 vinp1_source vinn1_source plate1_p plate1_n phi1 phi1_b phi2 phi2_b vcm vdd 0 input_pair
xinput2 vinp2_source vinn2_source plate2_p plate2_n phi1 phi1_b phi2 phi2_b vcm vdd 0 input_pair
xinput3 vinp3_source vinn3_source plate3_p plate3_n phi1 phi1_b phi2 phi2_b vcm vdd 0 input_pair

* Each side's bootstrap samples the Cs and Cf bottom plates and tracks the comparator's plate through
* its plate switch, on the boosted gate. The bottom plates and the other three plate switches share one
* node of 1.6 pF, their capacitance in the stage, so the boosted gate and the input see the stage's load.
* That node returns to vcm in phi2 through a small transmission gate, as the sub-DAC's mid switch does;
* left floating, it failed the operating point, which is taken in phi2.
.subckt input_pair source_p source_n plate_p plate_n phi1 phi1_b phi2 phi2_b vcm vdd vss
rinp source_p vinp 50
rinn source_n vinn 50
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
* As in comparator_threshold: the stage's clock generator from one clock period, phi2 ending at the rising
* edge at 5 ns and the sampling edge at 55 ns, through the stage fixture's 50 Ohm. The flat corners every
* 0.2 ns from 0.6 to 3 ns after the rising edge are breakpoints over the start of track, where the trial
* stopped with 'timestep too small' on vdd at slow_cold.
vclock clock_source 0 pwl(0 0 5n 0 5.1n {vdd} 5.6n {vdd} 5.8n {vdd} 6.0n {vdd} 6.2n {vdd} 6.4n {vdd} 6.6n {vdd} 6.8n {vdd} 7.0n {vdd} 7.2n {vdd} 7.4n {vdd} 7.6n {vdd} 7.8n {vdd} 8.0n {vdd} 55n {vdd} 55.1n 0)
rclock clock_source clk 50
xclockgen clk phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e strobe clear vdd 0 clockgen

* COMPARATORS AND LADDER
xladder vrefp vrefn tap_p3 tap_p1 tap_m1 tap_m3 0 ladder
xcompare0 plate0_p plate0_n tap_m3 tap_p3 vcm phi2 phi2_b strobe clear t0 below0 ready0 vdd 0 comparator
xcompare1 plate1_p plate1_n tap_m1 tap_p1 vcm phi2 phi2_b strobe clear t1 below1 ready1 vdd 0 comparator
xcompare2 plate2_p plate2_n tap_p1 tap_m1 vcm phi2 phi2_b strobe clear t2 below2 ready2 vdd 0 comparator
xcompare3 plate3_p plate3_n tap_p3 tap_m3 vcm phi2 phi2_b strobe clear t3 below3 ready3 vdd 0 comparator

* DECODER LOAD
* As in comparator_threshold, one kit inverter on each decision output.
xdecoder_t0 decoder_t0 t0 vdd 0 sg13g2_inv_2
xdecoder_t1 decoder_t1 t1 vdd 0 sg13g2_inv_2
xdecoder_t2 decoder_t2 t2 vdd 0 sg13g2_inv_2
xdecoder_t3 decoder_t3 t3 vdd 0 sg13g2_inv_2
xdecoder_b0 decoder_b0 below0 vdd 0 sg13g2_inv_2
xdecoder_b1 decoder_b1 below1 vdd 0 sg13g2_inv_2
xdecoder_b2 decoder_b2 below2 vdd 0 sg13g2_inv_2
xdecoder_b3 decoder_b3 below3 vdd 0 sg13g2_inv_2

* A guess for the ladder keeps mismatch samples inside the rppd voltage limit while the operating point
* is sought.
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
set num_threads=1
option noinit
save v(t0) v(below0) v(t1) v(below1) v(t2) v(below2) v(t3) v(below3)
* The print and largest step are 5 ns: the edges set the step, and the 49 ns track phase takes a few.
* The run ends 6 ns after the sampling edge, after the slowest decision at slow_cold.
tran 5n 61n 0 5n
let last = length(time) - 1
echo "comparator high low" > threshold_trial.txt
foreach k 0 1 2 3
  let high = v(t$k)[last]
  let low = v(below$k)[last]
  echo "$k $&high $&low" >> threshold_trial.txt
end
.endc
.end
