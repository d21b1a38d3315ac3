ota_loop: amplify-phase loop gain of mdac_core with its next-stage load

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

* BIAS
xbias iota vcmi vcm vdd 0 bias

* CORE
xcore outp outn sump sumn cs_p cs_n cf_p cf_n csh_p csh_n pn_p pn_n pnw_p pnw_n vcmi vcm iota
+ phi1 phi1_b phi1e phi1e_b phi2 phi2_b cmfb_control cmfb_reference vdd_core 0 mdac_core

* INPUT SWITCHES
* The input bootstraps are open in phi2 and only add their off-state load to the Cs and Cf plates.
vinput_p input_p_source 0 {vcm}
rinput_p input_p_source input_p 100
vinput_n input_n_source 0 {vcm}
rinput_n input_n_source input_n 100
xinput_p input_p cs_p cf_p input_p_plate0 input_p_plate1 input_p_plate2 input_p_plate3 phi1 phi1_b vdd 0 bootstrap
xinput_n input_n cs_n cf_n input_n_plate0 input_n_plate1 input_n_plate2 input_n_plate3 phi1 phi1_b vdd 0 bootstrap

.include benches/mid_code_switches.spice

* NEXT STAGE
* Half-scaled second stage: 0.25 pF on each sampling plate, tracking through its bootstrap while phi2e is high.
xnext_p outp next_s_p next_f_p next_p_plate0 next_p_plate1 next_p_plate2 next_p_plate3 phi2e phi2e_b vdd 0 bootstrap
xnext_n outn next_s_n next_f_n next_n_plate0 next_n_plate1 next_n_plate2 next_n_plate3 phi2e phi2e_b vdd 0 bootstrap
xnext_cs_p vcmi next_s_p cap_cmim w=12.85u l=12.85u
xnext_cf_p vcmi next_f_p cap_cmim w=12.85u l=12.85u
xnext_cs_n vcmi next_s_n cap_cmim w=12.85u l=12.85u
xnext_cf_n vcmi next_f_n cap_cmim w=12.85u l=12.85u
xw_next_s_p next_s_p 0 cparasitic c=5f
xw_next_f_p next_f_p 0 cparasitic c=5f
xw_next_s_n next_s_n 0 cparasitic c=5f
xw_next_f_n next_f_n 0 cparasitic c=5f

* BOOST PROBE
* An operating point leaves the boosted gate of a tracking bootstrap at vdd, since its charge has no DC path.
* A short transient of a spare bootstrap measures the boost, and 1 TH inductors hold the two next-stage
* gates at vout plus that boost through the DC solution while staying open at every AC frequency.
* The levels are bounded to 0 to 2 vdd for the reason given for the CMFB control below.
vprobe_input probe_input_source 0 {vcm}
rprobe_input probe_input_source probe_input 100
vprobe_clock probe_clock_source 0 dc 0 pulse(0 {vdd} 20n 100p 100p 30n 100n)
rprobe_clock probe_clock_source probe_clock 100
vprobe_clock_b probe_clock_b_source 0 dc {vdd} pulse({vdd} 0 20n 100p 100p 30n 100n)
rprobe_clock_b probe_clock_b_source probe_clock_b 100
xprobe probe_input probe_s probe_f probe_plate0 probe_plate1 probe_plate2 probe_plate3 probe_clock probe_clock_b vdd 0 bootstrap
xprobe_cs probe_top probe_s cap_cmim w=12.85u l=12.85u
xprobe_cf probe_top probe_f cap_cmim w=12.85u l=12.85u
rprobe_top probe_top vcmi 100
vboost boost 0 0
bboost_p boost_p 0 v = min(max(v(outp) + v(boost), 0), 2 * {vdd})
bboost_n boost_n 0 v = min(max(v(outn) + v(boost), 0), 2 * {vdd})
lboost_p boost_p xnext_p.top 1e12
lboost_n boost_n xnext_n.top 1e12

* HELD CMFB CONTROL
* The CMFB control node holds charge in phi2 and has no DC path. A 1 TH inductor gives it the reference
* plus the output common-mode error, which is what the refresh caps leave on the sense caps. The CMFB
* caps are taken in their phi2 state: refresh caps on vcm and reference, sense caps on the outputs.
* The level is bounded to the rails, which the node cannot leave. Unbounded, it followed Newton's first
* iterations volts outside them, and the operating point at two crossings ended in NaN.
bcontrol control_level 0 v = min(max(v(cmfb_reference) + 0.5 * (v(outp) + v(outn)) - v(vcm), 0), {vdd})
lcontrol control_level cmfb_control 1e12

* COMMON-MODE LOOP INJECTION
* As for the differential loop, at the break between the two CMFB sense caps and the rest of control.
* The replica must match one 6.35 um sense cap.
vinject_cm inject_cm 0 dc 0 ac 0
vreplica_cm inject_cm replica_cm 0
xreplica_cm replica_cm 0 cap_cmim w=6.35u l=6.35u
fcm_p cmfb_control outp vreplica_cm 1
fcm_n cmfb_control outn vreplica_cm 1
icm 0 cmfb_control dc 0 ac 0

.control
set num_threads=1

* BOOST OF THE NEXT-STAGE SWITCH
* The hold inductors are cut to 1 uH for this transient, which cannot take a step with 1 TH in the circuit.
foreach hold lsum_p lsum_n lcontrol lboost_p lboost_n
  alter @$hold[inductance] = 1e-6
end
tran 50p 49n 0 50p
let last = length(time) - 1
let boost_gate = v(xprobe.gate)
let boost_input = v(probe_input)
let boost_level = boost_gate[last] - boost_input[last]
alter vboost dc = boost_level
foreach hold lsum_p lsum_n lcontrol lboost_p lboost_n
  alter @$hold[inductance] = 1e12
end

.endc

.include benches/amplify_loop.spice

.control
* COMMON-MODE LOOP
alter vinject_cm ac = 1
ac dec 20 10 10g
let admittance = i(vreplica_cm)
let forward = v(cmfb_control)
let loop_voltage = -(forward + 1) / forward
alter vinject_cm ac = 0
alter icm ac = 1
ac dec 20 10 10g
let returned = ac3.admittance * (v(outp) + v(outn) - 2 * v(cmfb_control))
let loop_current = -returned / (1 + returned)
let loop = (ac3.loop_voltage * loop_current - 1) / (ac3.loop_voltage + loop_current + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let loop_phase = loop_phase - 360 * floor(loop_phase[0] / 360 + 0.5)
let hertz = real(frequency)
let points = length(hertz) - 1
let k = 1
while k lt points
  if loop_db[k] le 0
    break
  end
  let k = k + 1
end
let j = k - 1
let share = loop_db[j] / (loop_db[j] - loop_db[k])
let cm_found = loop_db[k] le 0
let cm_unity_mhz = hertz[j] * (hertz[k] / hertz[j]) ^ share / 1e6
let cm_pm_deg = 180 + loop_phase[j] + share * (loop_phase[k] - loop_phase[j])

set cm_pm_value = "nan"
set cm_unity_value = "nan"
if cm_found
  set cm_pm_value = "$&cm_pm_deg"
  set cm_unity_value = "$&cm_unity_mhz"
end

* FIGURES
* A loop that never crosses 0 dB in the sweep prints nan.
set boost_value = "$&tran1.boost_level"
if $working_flag eq 0
  set cm_pm_value = "nan"
  set cm_unity_value = "nan"
  set boost_value = "nan"
end
echo "pm_deg = $pm_value"
echo "cm_pm_deg = $cm_pm_value"
echo "unity_mhz = $unity_value"
echo "cm_unity_mhz = $cm_unity_value"
echo "ota_unity_mhz = $ota_unity_value"
echo "dc_gain_db = $gain_value"
echo "dc_gain_swing_db = $swing_value"
echo "feedback_factor = $feedback_value"
echo "summing_cap_ff = $summing_value"
echo "iota_supply_ua = $supply_value"
echo "output_cm_mv = $cm_value"
echo "next_stage_boost_v = $boost_value"
.endc

.end
