* HELD SUMMING NODES
* The summing nodes hold charge in phi2 and have no DC path. 1 TH inductors give them vcmi, the level
* that the switched circuit settles to, and short them to the swept level of the DC gain sweep.
lsum_p sump sum_level_p 1e12
lsum_n sumn sum_level_n 1e12
vdifference_p sum_level_p vcmi 0
edifference_n sum_level_n vcmi sum_level_p vcmi -1

* DIFFERENTIAL LOOP INJECTION
* Middlebrook's voltage and current injection at the break between the Cf array and the rest of each
* summing node. The series source there is applied as its exact Norton equivalent: a current of Y v from
* the node into the far plate, where Y is the admittance of a replica of the array in this corner. The
* replica must match the cell: 16 Cf units of 4.51 um a side.
vinject_dm inject_dm 0 dc 0 ac 0
vreplica_dm inject_dm replica_dm 0
xreplica_dm replica_dm 0 cap_cmim w=4.51u l=4.51u
fdm_p sump cf_p vreplica_dm 16
fdm_n cf_n sumn vreplica_dm 16
idm sumn sump dc 0 ac 0

.control
* OPERATING POINT
* An operating point can settle with the outputs near a rail and the CMFB control at the other, where
* the AC runs still give a plausible margin. Every figure is printed as nan unless the outputs sit within
* 50 mV of vcm, vcmi within 30 mV of vcm/2, the hold inductors feed the summing nodes under 10 nA and
* the OTA amplifies in place.
* The inductors put the summing nodes on vcmi whatever the circuit does, so their level proves nothing.
* The current they feed does: in the stage it would charge the node, and 10 nA moves the 2 pF of a
* summing node by 0.25 mV over the 50 ns amplify phase. A switch or device that pulls a summing node
* off vcmi shows here.
op
let iota_supply_ua = 1e6 * i(vsense_core)
let output_cm_mv = 1e3 * (0.5 * (v(outp) + v(outn)) - v(vcm))
let vcmi_error_mv = 1e3 * (v(vcmi) - 0.5 * v(vcm))
let summing_hold_na = 1e9 * max(abs(i(lsum_p)), abs(i(lsum_n)))
let level_working = (abs(output_cm_mv) lt 50) & (abs(vcmi_error_mv) lt 30) & (summing_hold_na lt 10)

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

* FEEDBACK FACTOR
* Taken at 1 MHz, well under the crossover. On a drawn array the wiring between each summing node and its
* own Cf plate (about 5 fF) lies outside the loop break and feeds back through the OTA gain, so there the
* feedback factor reads low and the summing-node capacitance high by about 100 times that wiring.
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

* WORKING STATE
* Every figure is nan when the operating point is not the working one, or the OTA does not amplify in place.
let working = op1.level_working & (ac2.ota_low[0] gt 100)
echo "operating point: output common mode $&op1.output_cm_mv mV from vcm, vcmi $&op1.vcmi_error_mv mV from vcm/2, summing nodes held with $&op1.summing_hold_na nA, OTA gain in place $&ac2.dc_gain_db dB"
set working_flag = "$&working"
set supply_value = "$&op1.iota_supply_ua"
set cm_value = "$&op1.output_cm_mv"
if working eq 0
  echo "the operating point is not the working one, so every figure is nan"
  foreach figure pm_value unity_value ota_unity_value gain_value swing_value feedback_value summing_value supply_value cm_value
    set $figure = "nan"
  end
end
.endc
