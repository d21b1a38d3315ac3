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
xpn_launch pn launch_clock pn_data vdd_bench 0 launch_register

.subckt launch_register q clock d vdd vss
xclock_invert_n clock_b clock vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; drives four gates
xclock_invert_p clock_b clock vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.218p ad=0.218p ps=1.96u pd=1.96u ; equal rise and fall
xmaster_pass_n master clock_b d vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; minimum, open while clock is low
xmaster_pass_p master clock d vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; minimum
xmaster_invert_n master_b master vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; one pass gate and a keeper
xmaster_invert_p master_b master vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.218p ad=0.218p ps=1.96u pd=1.96u ; equal rise and fall
xmaster_keep_pd master_keep_p master_b vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; holds the node only
xmaster_keep_pc master clock_b master_keep_p vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; on while clock is high
xmaster_keep_nc master clock master_keep_n vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; on while clock is high
xmaster_keep_nd master_keep_n master_b vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; holds the node only
xslave_pass_n slave clock master_b vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; minimum, open while clock is high
xslave_pass_p slave clock_b master_b vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; minimum
xslave_invert_n q slave vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; output, as a kit inv_1
xslave_invert_p q slave vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u ; as a kit inv_1
xslave_keep_pd slave_keep_p q vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; holds the node only
xslave_keep_pc slave clock slave_keep_p vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; on while clock is low
xslave_keep_nc slave clock_b slave_keep_n vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; on while clock is low
xslave_keep_nd slave_keep_n q vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; holds the node only
.ends launch_register

* CALIBRATION INPUTS
* The t outputs see the input pins of the calibration registers and their wiring.
xt0_load t0 0 cparasitic c=3f
xt1_load t1 0 cparasitic c=3f
xt2_load t2 0 cparasitic c=3f
xt3_load t3 0 cparasitic c=3f

* NEXT STAGE
* Half-scaled second stage: 0.25 pF on each of its two sampling plates a side, tracking while phi2e is high.
xnext_phase phi2e_b phi2e vdd_bench 0 sg13g2_inv_1
xnext_p voutp next_s_p next_f_p next_p_plate0 next_p_plate1 next_p_plate2 next_p_plate3 phi2e phi2e_b vdd_bench 0 bootstrap
xnext_n voutn next_s_n next_f_n next_n_plate0 next_n_plate1 next_n_plate2 next_n_plate3 phi2e phi2e_b vdd_bench 0 bootstrap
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
* The latches start in their cleared state. Left free, the operating point finds each SR latch at its
* metastable point with both outputs near mid-rail, which costs Newton iterations and leaves the switch
* controls undefined until the first clear pulse.
.nodeset v(t0)=0 v(xstage.t0_b)=0 v(xstage.xcompare0.hold_p)={vdd} v(xstage.xcompare0.hold_n)={vdd}
.nodeset v(t1)=0 v(xstage.t1_b)=0 v(xstage.xcompare1.hold_p)={vdd} v(xstage.xcompare1.hold_n)={vdd}
.nodeset v(t2)=0 v(xstage.t2_b)=0 v(xstage.xcompare2.hold_p)={vdd} v(xstage.xcompare2.hold_n)={vdd}
.nodeset v(t3)=0 v(xstage.t3_b)=0 v(xstage.xcompare3.hold_p)={vdd} v(xstage.xcompare3.hold_n)={vdd}
.nodeset v(xpn_launch.master)={vdd}
* The clocks and switch controls start in the track phase. Without them the operating point at
* slow_cold failed in gmin and source stepping.
.nodeset v(xstage.phi1)={vdd} v(xstage.phi1_b)=0 v(xstage.phi1e)={vdd} v(xstage.phi1e_b)=0
.nodeset v(xstage.phi2)=0 v(xstage.phi2_b)={vdd} v(phi2e)=0 v(xstage.strobe)=0 v(xstage.clear)=0
.nodeset v(xstage.dac_pos)=0 v(xstage.dac_pos_b)={vdd} v(xstage.dac_mid)=0 v(xstage.dac_mid_b)={vdd}
.nodeset v(xstage.dac_neg)=0 v(xstage.dac_neg_b)={vdd} v(xstage.shift_pos)=0 v(xstage.shift_pos_b)={vdd}
.nodeset v(xstage.shift_mid)={vdd} v(xstage.shift_mid_b)=0 v(xstage.shift_neg)=0 v(xstage.shift_neg_b)={vdd}
.nodeset v(xstage.pn_pos)=0 v(xstage.pn_pos_b)={vdd} v(xstage.pn_mid)={vdd} v(xstage.pn_mid_b)=0
.nodeset v(xstage.pn_neg)=0 v(xstage.pn_neg_b)={vdd} v(xstage.wide_pos)=0 v(xstage.wide_pos_b)={vdd}
.nodeset v(xstage.wide_mid)={vdd} v(xstage.wide_mid_b)=0 v(xstage.wide_neg)=0 v(xstage.wide_neg_b)={vdd}
