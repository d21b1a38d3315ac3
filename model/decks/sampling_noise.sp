sampling_noise: charge noise that the track phase leaves on the summing nodes as the top plates open
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $MEASURED

* SUPPLIES AND REFERENCES
* As in the stage fixture, with noiseless bench resistors (noisy=0).
vsupply supply 0 {vdd}
rsupply supply vdd 0.2 noisy=0
vreference_p reference_p 0 {vcm+vref/2}
rreference_p reference_p vrefp 5 noisy=0
vreference_n reference_n 0 {vcm-vref/2}
rreference_n reference_n vrefn 5 noisy=0
vcommon common 0 {vcm}
rcommon common vcm 5 noisy=0

* TRACK PHASE
* phi1 and phi1e are held high, phi2 and phi2e low, each through 100 Ohm.
vphi1 phi1_source 0 {vdd}
rphi1 phi1_source phi1 100 noisy=0
vphi1_b phi1_b_source 0 0
rphi1_b phi1_b_source phi1_b 100 noisy=0
vphi1e phi1e_source 0 {vdd}
rphi1e phi1e_source phi1e 100 noisy=0
vphi1e_b phi1e_b_source 0 0
rphi1e_b phi1e_b_source phi1e_b 100 noisy=0
vphi2 phi2_source 0 0
rphi2 phi2_source phi2 100 noisy=0
vphi2_b phi2_b_source 0 {vdd}
rphi2_b phi2_b_source phi2_b 100 noisy=0
vphi2e phi2e_source 0 0
rphi2e phi2e_source phi2e 100 noisy=0
vphi2e_b phi2e_b_source 0 {vdd}
rphi2e_b phi2e_b_source phi2e_b 100 noisy=0

* BIAS AND CORE
xbias iota vcmi vcm vdd 0 bias
xcore voutp voutn sump sumn cs_p cs_n cf_p cf_n csh_p csh_n pn_p pn_n pnw_p pnw_n vcmi vcm iota
+ phi1 phi1_b phi1e phi1e_b phi2 phi2_b cmfb_control cmfb_reference vdd 0 mdac_core

* INPUT SWITCHES
* Tracking a mid-scale input through the bench's 50 Ohm source.
vinput input_source 0 {vcm}
rinput_p input_source vinp 50 noisy=0
rinput_n input_source vinn 50 noisy=0
* The plate switches have both ends on the input, as in the next stage below: they load the boosted
* gate as in a stage and add no noise to the summing nodes. Left on their own plates, the operating
* point failed at typ on the core with shielded phi1 tracks.
xsample_p vinp cs_p cf_p vinp vinp vinp vinp phi1 phi1_b vdd 0 bootstrap
xsample_n vinn cs_n cf_n vinn vinn vinn vinn phi1 phi1_b vdd 0 bootstrap

* SUB-DAC, SHIFT AND PN SWITCHES
* The stage's own switches and wire loads ($SWITCHES) in the track phase: every DAC gate open, and Csh
* and both PN groups on vcm through their mid gates.
vclosed closed_source 0 {vdd}
vclosed_b closed_b_source 0 0
rshift_mid closed_source shift_mid 100 noisy=0
rshift_mid_b closed_b_source shift_mid_b 100 noisy=0
rpn_mid closed_source pn_mid 100 noisy=0
rpn_mid_b closed_b_source pn_mid_b 100 noisy=0
rwide_mid closed_source wide_mid 100 noisy=0
rwide_mid_b closed_b_source wide_mid_b 100 noisy=0
vopen open_source 0 0
vopen_b open_b_source 0 {vdd}
rdac_mid open_source dac_mid 100 noisy=0
rdac_mid_b open_b_source dac_mid_b 100 noisy=0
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
* Open while phi2e is low. The plate switches have both ends on the input: they load the boosted gate as
* in a stage, and leave no node without a DC path. Floating, their plates failed the operating point.
xnext_p voutp next_s_p next_f_p voutp voutp voutp voutp phi2e phi2e_b vdd 0 bootstrap
xnext_n voutn next_s_n next_f_n voutn voutn voutn voutn phi2e phi2e_b vdd 0 bootstrap
xnext_cs_p next_top_p next_s_p cap_cmim w=12.8u l=12.8u
xnext_cf_p next_top_p next_f_p cap_cmim w=12.8u l=12.8u
xnext_cs_n next_top_n next_s_n cap_cmim w=12.8u l=12.8u
xnext_cf_n next_top_n next_f_n cap_cmim w=12.8u l=12.8u
vnext_top next_top 0 {vcm/2}
rnext_top_p next_top next_top_p 200 noisy=0
rnext_top_n next_top next_top_n 200 noisy=0

* HELD NODES
* The boost capacitor of each input switch and the CMFB control hold charge with no DC path. 1 TH
* inductors set them at DC and stay open over the noise sweep: the boosted plates at the input (vcm)
* plus the boost that the stage fixture starts them with, and the control node as in ota_loop. A
* behavioural source for the boosted plates as well lost the operating point.
vboost_p boost_p 0 {vcm + 0.86 * vdd}
vboost_n boost_n 0 {vcm + 0.86 * vdd}
lboost_p boost_p xsample_p.top 1e12
lboost_n boost_n xsample_n.top 1e12
bcontrol control_level 0 v = v(cmfb_reference) + 0.5 * (v(voutp) + v(voutn)) - v(vcm)
lcontrol control_level cmfb_control 1e12

* HELD CHARGE
* The differential charge on the summing nodes over Cf, from the capacitances that capacitance.sp
* measured on this netlist. It is what the top plates hold once they open, and the amplify phase puts
* it on the residue. The source only reads node voltages.
bcharge charge 0 v = (c_total * (v(sump) - v(sumn)) - c_s * (v(cs_p) - v(cs_n)) - c_f * (v(cf_p) - v(cf_n))
+ - c_sh * (v(csh_p) - v(csh_n)) - c_pn * (v(pn_p) - v(pn_n)) - c_pnw * (v(pnw_p) - v(pnw_n))) / c_f

* NOISE REFERENCE
* .noise needs an input source with an AC value. This one drives only its own load, so no device sees it.
vnoise_reference noise_reference 0 dc 0 ac 1
rnoise_reference noise_reference 0 1k noisy=0

* The bias gets a guess near its running state, as in the stage fixture. Without it the operating point
* failed in gmin and source stepping at typ, and its transient fallback stopped on some netlists.
.nodeset v(xbias.nbias)=0.35 v(xbias.pbias)={vdd-0.55} v(xbias.startup)=0

.control
set num_threads=1
* KLU breaks .noise in this ngspice.
option sparse

* OPERATING POINT
op
let gate_p_v = v(xsample_p.gate) - v(vinp)
let gate_n_v = v(xsample_n.gate) - v(vinn)
let summing_error_mv = 1e3 * max(abs(v(sump) - v(vcmi)), abs(v(sumn) - v(vcmi)))
let plate_error_mv = 1e3 * max(abs(v(cs_p) - v(vinp)), abs(v(cf_n) - v(vinn)))
echo "gate_p_v gate_n_v summing_error_mv plate_error_mv" > sampling_operating_point.txt
echo "$&gate_p_v $&gate_n_v $&summing_error_mv $&plate_error_mv" >> sampling_operating_point.txt

* NOISE
* Every device's share is written (the 1 after the sweep).
noise v(charge) vnoise_reference dec 10 $&noise_low_hz $&noise_high_hz 1
setplot noise1
set filetype=ascii
write sampling_noise.raw
.endc
.end
