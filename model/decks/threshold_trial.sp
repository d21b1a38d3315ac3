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
* Each comparator has its own input pair, so one trial moves all four searches a step. Each side steps
* from vcm by half that comparator's differential input as phi2 ends, through the stage fixture's
* 50 Ohm, into the Cs and Cf bottom plates of its side.
vinp0_step vinp0_source vcm_source pulse(0 {level0/2} 5.5n 100p 100p 1 2)
vinn0_step vinn0_source vcm_source pulse(0 {-level0/2} 5.5n 100p 100p 1 2)
vinp1_step vinp1_source vcm_source pulse(0 {level1/2} 5.5n 100p 100p 1 2)
vinn1_step vinn1_source vcm_source pulse(0 {-level1/2} 5.5n 100p 100p 1 2)
vinp2_step vinp2_source vcm_source pulse(0 {level2/2} 5.5n 100p 100p 1 2)
vinn2_step vinn2_source vcm_source pulse(0 {-level2/2} 5.5n 100p 100p 1 2)
vinp3_step vinp3_source vcm_source pulse(0 {level3/2} 5.5n 100p 100p 1 2)
vinn3_step vinn3_source vcm_source pulse(0 {-level3/2} 5.5n 100p 100p 1 2)
xinput0 vinp0_source vinn0_source vinp0 vinn0 input_network
xinput1 vinp1_source vinn1_source vinp1 vinn1 input_network
xinput2 vinp2_source vinn2_source vinp2 vinn2 input_network
xinput3 vinp3_source vinn3_source vinp3 vinn3 input_network

.subckt input_network source_p source_n vinp vinn
rinp source_p vinp 50
rinn source_n vinn 50
xload_p vinp 0 cap_cmim w=25.8u l=25.8u ; Cs and Cf bottom plates, 1 pF a side
xload_n vinn 0 cap_cmim w=25.8u l=25.8u
xw_vinp vinp 0 cparasitic c=30f
xw_vinn vinn 0 cparasitic c=30f
.ends input_network

* CLOCKS
* As in comparator_threshold: one conversion from the end of phi2, sampling edge at 55 ns.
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

.control
set num_threads=1
option noinit
save v(t0) v(below0) v(t1) v(below1) v(t2) v(below2) v(t3) v(below3)
* The print and largest step are 5 ns: the edges set the step, and the 49 ns track phase takes a few.
tran 5n 59n 0 5n
let last = length(time) - 1
echo "comparator high low" > threshold_trial.txt
foreach k 0 1 2 3
  let high = v(t$k)[last]
  let low = v(below$k)[last]
  echo "$k $&high $&low" >> threshold_trial.txt
end
.endc
.end
