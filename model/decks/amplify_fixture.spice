* SUPPLIES AND REFERENCES
* As in the stage fixture. The bench's own resistors are noiseless (noisy=0), so .noise counts only
* the stage's devices and its next-stage load.
vsupply supply 0 {vdd}
rsupply supply vdd 0.2 noisy=0
vreference_p reference_p 0 {vcm+vref/2}
rreference_p reference_p vrefp 5 noisy=0
vreference_n reference_n 0 {vcm-vref/2}
rreference_n reference_n vrefn 5 noisy=0
vcommon common 0 {vcm}
rcommon common vcm 5 noisy=0

* AMPLIFY PHASE
* phi2 and phi2e are held high, phi1 and phi1e low, each through 100 Ohm.
vphi1 phi1_source 0 0
rphi1 phi1_source phi1 100 noisy=0
vphi1_b phi1_b_source 0 {vdd}
rphi1_b phi1_b_source phi1_b 100 noisy=0
vphi1e phi1e_source 0 0
rphi1e phi1e_source phi1e 100 noisy=0
vphi1e_b phi1e_b_source 0 {vdd}
rphi1e_b phi1e_b_source phi1e_b 100 noisy=0
vphi2 phi2_source 0 {vdd}
rphi2 phi2_source phi2 100 noisy=0
vphi2_b phi2_b_source 0 0
rphi2_b phi2_b_source phi2_b 100 noisy=0
vphi2e phi2e_source 0 {vdd}
rphi2e phi2e_source phi2e 100 noisy=0
vphi2e_b phi2e_b_source 0 0
rphi2e_b phi2e_b_source phi2e_b 100 noisy=0

* BIAS AND CORE
xbias iota vcmi vcm vdd 0 bias
xcore voutp voutn sump sumn cs_p cs_n cf_p cf_n csh_p csh_n pn_p pn_n pnw_p pnw_n vcmi vcm iota
+ phi1 phi1_b phi1e phi1e_b phi2 phi2_b cmfb_control cmfb_reference vdd 0 mdac_core

* INPUT SWITCHES
* Open in phi2, they add their off-state load to the Cs and Cf plates.
vinput input_source 0 {vcm}
rinput_p input_source vinp 50 noisy=0
rinput_n input_source vinn 50 noisy=0
* Their plate switches have both ends on the input, so no plate floats while they are open.
xsample_p vinp cs_p cf_p vinp vinp vinp vinp phi1 phi1_b vdd 0 bootstrap
xsample_n vinn cs_n cf_n vinn vinn vinn vinn phi1 phi1_b vdd 0 bootstrap

* SUB-DAC, SHIFT AND PN SWITCHES
* The stage's own switches and wire loads ($SWITCHES), at D = S = 0 with PN off: every plate on vcm
* through its mid gate.
vmid mid_source 0 {vdd}
vmid_b mid_b_source 0 0
rdac_mid mid_source dac_mid 100 noisy=0
rdac_mid_b mid_b_source dac_mid_b 100 noisy=0
rshift_mid mid_source shift_mid 100 noisy=0
rshift_mid_b mid_b_source shift_mid_b 100 noisy=0
rpn_mid mid_source pn_mid 100 noisy=0
rpn_mid_b mid_b_source pn_mid_b 100 noisy=0
rwide_mid mid_source wide_mid 100 noisy=0
rwide_mid_b mid_b_source wide_mid_b 100 noisy=0
vopen open_source 0 0
vopen_b open_b_source 0 {vdd}
rdac_pos open_source dac_pos 100 noisy=0
rdac_pos_b open_b_source dac_pos_b 100 noisy=0
rdac_neg open_source dac_neg 100 noisy=0
rdac_neg_b open_b_source dac_neg_b 100 noisy=0
rshift_pos open_source shift_pos 100 noisy=0
rshift_pos_b open_b_source shift_pos_b 100 noisy=0
rshift_neg open_source shift_neg 100 noisy=0
rshift_neg_b open_b_source shift_neg_b 100 noisy=0
rpn_pos open_source pn_pos 100 noisy=0
rpn_pos_b open_b_source pn_pos_b 100 noisy=0
rpn_neg open_source pn_neg 100 noisy=0
rpn_neg_b open_b_source pn_neg_b 100 noisy=0
rwide_pos open_source wide_pos 100 noisy=0
rwide_pos_b open_b_source wide_pos_b 100 noisy=0
rwide_neg open_source wide_neg 100 noisy=0
rwide_neg_b open_b_source wide_neg_b 100 noisy=0
.include $SWITCHES

* NEXT STAGE
* Half-scaled second stage as in the stage fixture, tracking while phi2e is high.
xnext_p voutp next_s_p next_f_p next_p_plate0 next_p_plate1 next_p_plate2 next_p_plate3 phi2e phi2e_b vdd 0 bootstrap
xnext_n voutn next_s_n next_f_n next_n_plate0 next_n_plate1 next_n_plate2 next_n_plate3 phi2e phi2e_b vdd 0 bootstrap
xnext_cs_p next_top_p next_s_p cap_cmim w=12.8u l=12.8u
xnext_cf_p next_top_p next_f_p cap_cmim w=12.8u l=12.8u
xnext_cs_n next_top_n next_s_n cap_cmim w=12.8u l=12.8u
xnext_cf_n next_top_n next_f_n cap_cmim w=12.8u l=12.8u
vnext_top next_top 0 {vcm/2}
rnext_top_p next_top next_top_p 200 noisy=0
rnext_top_n next_top next_top_n 200 noisy=0

* HELD NODES
* Nodes that hold charge in phi2 have no DC path. 1 TH inductors set them at DC and stay open at every
* frequency of the noise sweep: the boosted plates of the next-stage switches at the balanced output
* (vcm) plus the boost that the stage fixture starts them with, the CMFB control at the reference plus
* the output common-mode error, as in ota_loop, and the summing nodes at vcmi plus and minus a level.
vboost_p boost_p 0 {vcm + 0.86 * vdd}
vboost_n boost_n 0 {vcm + 0.86 * vdd}
lboost_p boost_p xnext_p.top 1e12
lboost_n boost_n xnext_n.top 1e12
bcontrol control_level 0 v = v(cmfb_reference) + 0.5 * (v(voutp) + v(voutn)) - v(vcm)
lcontrol control_level cmfb_control 1e12
lsum_p sump sum_level_p 1e12
lsum_n sumn sum_level_n 1e12

* SUMMING-NODE LEVEL
* The level is the swept source vdifference_p plus a servo that, while servo_gain is 1, moves the
* summing nodes until the differential output sits at servo_target, within half the OTA's offset. An
* operating point with the servo finds the OTA's balance, or any output, without driving it into a
* rail, where a mismatch sample's operating point failed. A servo gain of 100 let the solver settle with
* the summing nodes at -110 V. The servo acts through the hold inductors only, so it is open at AC.
vservo_gain servo_gain 0 1
vservo_target servo_target 0 0
bservo servo_level vcmi v = v(servo_gain) * (v(voutp) - v(voutn) - v(servo_target))
vdifference_p sum_level_p servo_level 0
edifference_n sum_level_n vcmi sum_level_p vcmi -1
