* SUPPLIES
* The stage has its own supply source so that its power excludes the bench clock and reference.
.csparam vdd={vdd}
.csparam vcm={vcm}
.csparam vref={vref}
vsupply_stage supply_stage 0 {vdd}
rsupply_stage supply_stage vdd_stage 0.2
vsupply_bench supply_bench 0 {vdd}
rsupply_bench supply_bench vdd_bench 0.2

* REFERENCES
vreference_p reference_p 0 {vcm+vref/2}
rreference_p reference_p vrefp 5
vreference_n reference_n 0 {vcm-vref/2}
rreference_n reference_n vrefn 5
vcommon common 0 {vcm}
rcommon common vcm_in 5

* CALIBRATION REGISTER
* pn leaves a register clocked on the rising edge, as the calibration launches it; the bench sets its
* data through pn_source. pn_en and pn_wide are set by each bench.
xlaunch_clock launch_clock clk vdd_bench 0 sg13g2_buf_1
rpn_source pn_source pn_data 200
xpn_launch pn launch_clock pn_data vdd_bench vdd_bench 0 sg13g2_dfrbpq_1

* CALIBRATION INPUTS
* The t outputs see the input pins of the calibration registers and their wiring.
xt0_load t0 0 cparasitic c=3f
xt1_load t1 0 cparasitic c=3f
xt2_load t2 0 cparasitic c=3f
xt3_load t3 0 cparasitic c=3f

* NEXT STAGE
* Half-scaled second stage: 0.25 pF on each of its two sampling plates a side, tracking while phi2e is high.
xnext_phase phi2e_b phi2e vdd_bench 0 sg13g2_inv_1
xnext_p voutp next_s_p next_f_p phi2e phi2e_b vdd_bench 0 bootstrap
xnext_n voutn next_s_n next_f_n phi2e phi2e_b vdd_bench 0 bootstrap
xnext_cs_p next_top_p next_s_p cap_cmim w=12.8u l=12.8u
xnext_cf_p next_top_p next_f_p cap_cmim w=12.8u l=12.8u
xnext_cs_n next_top_n next_s_n cap_cmim w=12.8u l=12.8u
xnext_cf_n next_top_n next_f_n cap_cmim w=12.8u l=12.8u
vnext_top next_top 0 {vcm/2}
rnext_top_p next_top next_top_p 200
rnext_top_n next_top next_top_n 200

* START
* The comparator gates, the CMFB control node and the boost capacitors of the input switches hold
* charge with no DC path in the track phase, and the operating point does not converge with them
* free. The gates and the outputs start at vcm, the control node at mid-supply and the boosted
* plates at vcm plus 0.86 vdd; ngspice holds them only during the operating point. The bias gets a
* guess near its running state. The warm-up conversions let the CMFB settle before the first
* measured one.
.ic v(xstage.xcompare0.gate_p)={vcm} v(xstage.xcompare0.gate_n)={vcm}
.ic v(xstage.xcompare1.gate_p)={vcm} v(xstage.xcompare1.gate_n)={vcm}
.ic v(xstage.xcompare2.gate_p)={vcm} v(xstage.xcompare2.gate_n)={vcm}
.ic v(xstage.xcompare3.gate_p)={vcm} v(xstage.xcompare3.gate_n)={vcm}
.ic v(voutp)={vcm} v(voutn)={vcm}
.ic v(xstage.cmfb_control)={vdd/2}
.nodeset v(xstage.xbias.nbias)=0.35 v(xstage.xbias.pbias)={vdd-0.55} v(xstage.xbias.startup)=0
.ic v(xstage.xsample_p.top)={vcm+0.86*vdd} v(xstage.xsample_n.top)={vcm+0.86*vdd}
