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
+ phi1 phi1_b phi1e phi1e_b phi2 phi2_b vdd_core 0 mdac_core

* INPUT SWITCHES
* The input bootstraps are open in phi2 and only add their off-state load to the Cs and Cf plates.
vinput_p input_p_source 0 {vcm}
rinput_p input_p_source input_p 100
vinput_n input_n_source 0 {vcm}
rinput_n input_n_source input_n 100
xinput_p input_p cs_p cf_p phi1 phi1_b vdd 0 bootstrap
xinput_n input_n cs_n cf_n phi1 phi1_b vdd 0 bootstrap

* SUB-DAC AT MID CODE
* D = S = 0 and the PN units at vcm, each plate through 300 Ohm for its DAC switch.
rdac_p cs_p vcm 300
rdac_n cs_n vcm 300
rshift_p csh_p vcm 300
rshift_n csh_n vcm 300
rpn_p pn_p vcm 300
rpn_n pn_n vcm 300
rpnw_p pnw_p vcm 300
rpnw_n pnw_n vcm 300

* NEXT STAGE
* Half-scaled second stage: 0.25 pF on each sampling plate, tracking through its bootstrap while phi2e is high.
xnext_p outp next_s_p next_f_p phi2e phi2e_b vdd 0 bootstrap
xnext_n outn next_s_n next_f_n phi2e phi2e_b vdd 0 bootstrap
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
vprobe_input probe_input_source 0 {vcm}
rprobe_input probe_input_source probe_input 100
vprobe_clock probe_clock_source 0 dc 0 pulse(0 {vdd} 20n 100p 100p 30n 100n)
rprobe_clock probe_clock_source probe_clock 100
vprobe_clock_b probe_clock_b_source 0 dc {vdd} pulse({vdd} 0 20n 100p 100p 30n 100n)
rprobe_clock_b probe_clock_b_source probe_clock_b 100
xprobe probe_input probe_s probe_f probe_clock probe_clock_b vdd 0 bootstrap
xprobe_cs probe_top probe_s cap_cmim w=12.85u l=12.85u
xprobe_cf probe_top probe_f cap_cmim w=12.85u l=12.85u
rprobe_top probe_top vcmi 100
vboost boost 0 0
bboost_p boost_p 0 v = v(outp) + v(boost)
bboost_n boost_n 0 v = v(outn) + v(boost)
lboost_p boost_p xnext_p.top 1e12
lboost_n boost_n xnext_n.top 1e12

* HELD CHARGE
* The summing nodes and the CMFB control node hold charge in phi2 and have no DC path. 1 TH inductors give
* them the levels that the switched circuit settles to: vcmi on the summing nodes, and on control the
* reference plus the output common-mode error, which is what the refresh caps leave on the sense caps.
* The CMFB caps are taken in their phi2 state: refresh caps on vcm and reference, sense caps on the outputs.
lsum_p sump sum_level_p 1e12
lsum_n sumn sum_level_n 1e12
vdifference_p sum_level_p vcmi 0
edifference_n sum_level_n vcmi sum_level_p vcmi -1
bcontrol control_level 0 v = v(xcore.xamplifier.reference) + 0.5 * (v(outp) + v(outn)) - v(vcm)
lcontrol control_level xcore.xamplifier.control 1e12

* LOOP INJECTION
* Middlebrook's voltage and current injection at two breaks. The differential break is between the Cf
* array and the rest of each summing node, the common-mode break between the two CMFB sense caps and the
* rest of control. A series source there is applied as its exact Norton equivalent: a current of Y v
* from the node into the far plate, where Y is the admittance of a replica of the array in this corner.
* The replicas must match the cells: 16 Cf units of 4.51 um and one 6.35 um sense cap a side.
vinject_dm inject_dm 0 dc 0 ac 0
vreplica_dm inject_dm replica_dm 0
xreplica_dm replica_dm 0 cap_cmim w=4.51u l=4.51u
fdm_p sump cf_p vreplica_dm 16
fdm_n cf_n sumn vreplica_dm 16
idm sumn sump dc 0 ac 0
vinject_cm inject_cm 0 dc 0 ac 0
vreplica_cm inject_cm replica_cm 0
xreplica_cm replica_cm 0 cap_cmim w=6.35u l=6.35u
fcm_p xcore.xamplifier.control outp vreplica_cm 1
fcm_n xcore.xamplifier.control outn vreplica_cm 1
icm 0 xcore.xamplifier.control dc 0 ac 0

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

* OPERATING POINT
* An operating point can settle with the outputs near a rail and the CMFB control at the other, where
* the AC runs still give a plausible margin. Every figure is printed as nan unless the outputs sit within
* 50 mV of vcm, vcmi within 30 mV of vcm/2, both summing nodes on vcmi and the OTA amplifies in place.
op
let iota_supply_ua = 1e6 * i(vsense_core)
let output_cm_mv = 1e3 * (0.5 * (v(outp) + v(outn)) - v(vcm))
let vcmi_error_mv = 1e3 * (v(vcmi) - 0.5 * v(vcm))
let summing_error_mv = 1e3 * max(abs(v(sump) - v(vcmi)), abs(v(sumn) - v(vcmi)))
let level_working = (abs(output_cm_mv) lt 50) & (abs(vcmi_error_mv) lt 30) & (summing_error_mv lt 1)

* DIFFERENTIAL LOOP
alter vinject_dm ac = 1
ac dec 20 10 10g
let admittance = 16 * i(vreplica_dm)
let forward_p = 0.5 * (v(sump) - v(sumn))
let loop_voltage = -(forward_p + 1) / forward_p
let ota_gain = -(v(outp) - v(outn)) / (v(sump) - v(sumn))
alter vinject_dm ac = 0
alter idm ac = 1
ac dec 20 10 10g
let returned = ac1.admittance * 0.5 * ((v(cf_p) - v(cf_n)) - (v(sump) - v(sumn)))
let loop_current = -returned / (1 + returned)
let loop = (ac1.loop_voltage * loop_current - 1) / (ac1.loop_voltage + loop_current + 2)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
let loop_phase = loop_phase - 360 * floor(loop_phase[0] / 360 + 0.5)
let ota_db = db(ac1.ota_gain)
let ota_low = mag(ac1.ota_gain)
let dc_gain_db = db(ota_low[0])

* first fall of the loop gain through 0 dB, interpolated on log frequency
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
let dm_found = loop_db[k] le 0
let unity_mhz = hertz[j] * (hertz[k] / hertz[j]) ^ share / 1e6
let pm_deg = 180 + loop_phase[j] + share * (loop_phase[k] - loop_phase[j])

* OTA unity gain in place
let k = 1
while k lt points
  if ota_db[k] le 0
    break
  end
  let k = k + 1
end
let j = k - 1
let share = ota_db[j] / (ota_db[j] - ota_db[k])
let ota_found = ota_db[k] le 0
let ota_unity_mhz = hertz[j] * (hertz[k] / hertz[j]) ^ share / 1e6

* feedback factor at 1 MHz, well under the crossover
let k = 0
while hertz[k] lt 1e6
  let k = k + 1
end
let feedback_factor = 10 ^ ((loop_db[k] - ota_db[k]) / 20)

* summing-node capacitance outside the 51 array units, from the Cf replica and the feedback factor
let feedback_admittance = mag(ac1.admittance)
let feedback_cap = feedback_admittance[k] / (2 * pi * hertz[k])
let summing_cap_ff = 1e15 * (feedback_cap / feedback_factor - 51 / 16 * feedback_cap)
set summing_value = "$&summing_cap_ff"
set pm_value = "nan"
set unity_value = "nan"
if dm_found
  set pm_value = "$&pm_deg"
  set unity_value = "$&unity_mhz"
end
set ota_unity_value = "nan"
if ota_found
  set ota_unity_value = "$&ota_unity_mhz"
end
set gain_value = "$&dc_gain_db"
set feedback_value = "$&feedback_factor"
alter idm ac = 0

* OPEN-LOOP DC GAIN OVER THE SWING
* The summing nodes are swept differentially through the hold inductors, which are shorts at DC.
* The gain is taken where each output stays within 0.2 V of its common mode. The first span is three
* times what the small-signal gain needs, and it widens fourfold until both ends of the swing are reached,
* so a low gain is measured rather than lost. A sweep point whose summing nodes did not settle onto the
* swept level is left out; the first point can miss it.
let gain_low = ota_low[0]
let half_span = 0.6 / gain_low
set span_1 = "$&half_span"
let half_span = 4 * half_span
set span_2 = "$&half_span"
let half_span = 4 * half_span
set span_3 = "$&half_span"
let half_span = 4 * half_span
set span_4 = "$&half_span"
let swing_reached = 0
foreach half $span_1 $span_2 $span_3 $span_4
  let sweep_step = $half / 200
  dc vdifference_p -$half $half $&sweep_step
  let output_dm = v(outp) - v(outn)
  let swing_reached = (vecmax(output_dm) ge 0.4) & (vecmin(output_dm) le -0.4)
  if swing_reached
    break
  end
end
set swing_value = "nan"
if swing_reached
  let output_dm = v(outp) - v(outn)
  let input_dm = v(sump) - v(sumn)
  let gain_dm = abs(deriv(output_dm) / deriv(input_dm))
  let input_set = v(sum_level_p) - v(sum_level_n)
  let settled = abs(input_dm - input_set) lt 1e-7
  let inside = (abs(output_dm) le 0.4) * settled
  let gain_inside = gain_dm * inside + 1e12 * (1 - inside)
  let dc_gain_swing_db = db(vecmin(gain_inside))
  set swing_value = "$&dc_gain_swing_db"
end

* COMMON-MODE LOOP
alter vinject_cm ac = 1
ac dec 20 10 10g
let admittance = i(vreplica_cm)
let forward = v(xcore.xamplifier.control)
let loop_voltage = -(forward + 1) / forward
alter vinject_cm ac = 0
alter icm ac = 1
ac dec 20 10 10g
let returned = ac3.admittance * (v(outp) + v(outn) - 2 * v(xcore.xamplifier.control))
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
let working = op1.level_working & (ac2.ota_low[0] gt 100)
echo "operating point: output common mode $&op1.output_cm_mv mV from vcm, vcmi $&op1.vcmi_error_mv mV from vcm/2, summing nodes $&op1.summing_error_mv mV from vcmi, OTA gain in place $&ac2.dc_gain_db dB"
if working eq 0
  echo "the operating point is not the working one, so every figure is nan"
  foreach figure pm_value cm_pm_value unity_value cm_unity_value ota_unity_value gain_value swing_value feedback_value summing_value
    set $figure = "nan"
  end
  set supply_value = "nan"
  set cm_value = "nan"
  set boost_value = "nan"
else
  set supply_value = "$&op1.iota_supply_ua"
  set cm_value = "$&op1.output_cm_mv"
  set boost_value = "$&tran1.boost_level"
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
