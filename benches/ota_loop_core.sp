ota_loop_core: amplify-phase loop gain of the drawn mdac_core alone, with the bench's bias and next-stage load

* SUPPLIES AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
vsense_core vdd vdd_core 0
vcommon common 0 {vcm}
rcommon common vcm 100

* AMPLIFY PHASE
* phi2 and phi2e are held high, phi1 and phi1e low, each through 100 Ohm.
vphi1 phi1_source 0 0
rphi1 phi1_source phi1 100
vphi1_b phi1_b_source 0 {vdd}
rphi1_b phi1_b_source phi1_b 100
vphi1e phi1e_source 0 0
rphi1e phi1e_source phi1e 100
vphi1e_b phi1e_b_source 0 {vdd}
rphi1e_b phi1e_b_source phi1e_b 100
vphi2 phi2_source 0 {vdd}
rphi2 phi2_source phi2 100
vphi2_b phi2_b_source 0 0
rphi2_b phi2_b_source phi2_b 100
vphi2e phi2e_source 0 {vdd}
rphi2e phi2e_source phi2e 100
vphi2e_b phi2e_b_source 0 0
rphi2e_b phi2e_b_source phi2e_b 100
xw_phi1 phi1 0 cparasitic c=20f
xw_phi1_b phi1_b 0 cparasitic c=20f
xw_phi1e phi1e 0 cparasitic c=20f
xw_phi1e_b phi1e_b 0 cparasitic c=20f
xw_phi2 phi2 0 cparasitic c=20f
xw_phi2_b phi2_b 0 cparasitic c=20f
xw_phi2e phi2e 0 cparasitic c=20f
xw_phi2e_b phi2e_b 0 cparasitic c=20f

* BENCH BIAS
* The bias block stays schematic, so the bench sets the core's two bias nodes with the kit's resistors:
* an rppd from iota to vss takes about the 20 uA that the OTA's diode expects, and vcmi is vcm/2 from an
* rppd divider with its decoupling capacitor.
xbias_sink iota 0 0 rppd w=1u l=135u b=0 ; 35 kohm, 20 uA at the 0.7 V of the diode (typ)
xvcmi_upper vcm vcmi 0 rppd w=1u l=38u b=0
xvcmi_lower vcmi 0 0 rppd w=1u l=38u b=0
xvcmi_decouple vcmi 0 cap_cmim w=36u l=36u

* CORE
xcore outp outn sump sumn cs_p cs_n cf_p cf_n csh_p csh_n pn_p pn_n pnw_p pnw_n vcmi vcm iota
+ phi1 phi1_b phi1e phi1e_b phi2 phi2_b cmfb_control cmfb_reference vdd_core 0 mdac_core

* INPUT SWITCHES
* The input switches are open in phi2. The bench loads each Cs and Cf plate with an open NMOS of the
* input switch's size.
vinput input_source 0 {vcm}
rinput input_source input 100
xinput_cs_p input 0 cs_p 0 sg13_lv_nmos w=10u l=0.32u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinput_cf_p input 0 cf_p 0 sg13_lv_nmos w=10u l=0.32u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinput_cs_n input 0 cs_n 0 sg13_lv_nmos w=10u l=0.32u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xinput_cf_n input 0 cf_n 0 sg13_lv_nmos w=10u l=0.32u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

.include benches/mid_code_switches.spice

* NEXT STAGE
* Half-scaled second stage: 0.25 pF on each sampling plate, through a transmission gate on phi2e.
xnext_tn_p outp phi2e next_p 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=1.9p ad=1.9p ps=12.28u pd=12.28u
xnext_tp_p outp phi2e_b next_p vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=3.8p ad=3.8p ps=22.28u pd=22.28u
xnext_tn_n outn phi2e next_n 0 sg13_lv_nmos w=10u l=0.13u ng=2 as=1.9p ad=1.9p ps=12.28u pd=12.28u
xnext_tp_n outn phi2e_b next_n vdd sg13_lv_pmos w=20u l=0.13u ng=2 as=3.8p ad=3.8p ps=22.28u pd=22.28u
xnext_cs_p vcmi next_p cap_cmim w=12.85u l=12.85u
xnext_cf_p vcmi next_p cap_cmim w=12.85u l=12.85u
xnext_cs_n vcmi next_n cap_cmim w=12.85u l=12.85u
xnext_cf_n vcmi next_n cap_cmim w=12.85u l=12.85u

* HELD CMFB CONTROL
* The CMFB control node holds charge in phi2 and has no DC path. A 1 TH inductor gives it the reference
* plus the output common-mode error, which is what the refresh caps leave on the sense caps. The CMFB
* caps are taken in their phi2 state: refresh caps on vcm and reference, sense caps on the outputs.
* The level is bounded to the rails, which the node cannot leave. Unbounded, it followed Newton's first
* iterations volts outside them, and the operating point at two crossings ended in NaN.
bcontrol control_level 0 v = min(max(v(cmfb_reference) + 0.5 * (v(outp) + v(outn)) - v(vcm), 0), {vdd})
lcontrol control_level cmfb_control 1e12

.control
set num_threads=1
.endc

.include benches/amplify_loop.spice

.control
* FIGURES
* A loop that never crosses 0 dB in the sweep prints nan.
echo "pm_deg = $pm_value"
echo "unity_mhz = $unity_value"
echo "ota_unity_mhz = $ota_unity_value"
echo "dc_gain_db = $gain_value"
echo "dc_gain_swing_db = $swing_value"
echo "feedback_factor = $feedback_value"
echo "summing_cap_ff = $summing_value"
echo "iota_supply_ua = $supply_value"
echo "output_cm_mv = $cm_value"
.endc

.end
