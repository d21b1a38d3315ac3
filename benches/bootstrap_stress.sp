bootstrapped input switches on the stage's clocks, core and comparator plates, full scale and 1.2 Vref overrange

* SUPPLY AND REFERENCES
.csparam vdd={vdd}
vsupply vdd 0 {vdd}
vreference_p reference_p 0 {vcm+vref/2}
rreference_p reference_p vrefp 5
vreference_n reference_n 0 {vcm-vref/2}
rreference_n reference_n vrefn 5
vcommon common 0 {vcm}
rcommon common vcm 5

* CLOCK
* High is the track phase, as at the stage's clk pin, and clockgen makes every phase from it as in the stage.
* A 20 ns warm-up track ends at the first falling edge; the six measured tracks start at 70 ns.
vclock clock_source 0 pulse({vdd} 0 20n 100p 100p 49.9n 100n)
rclock clock_source clk 50
xclockgen clk phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e strobe clear vdd 0 clockgen

* CLOCK LOADS OUTSIDE THE CORE
* Gate area of the four comparators and the decoder at about 1.4 fF/um, and the next stage on phi2e.
xload_phi2 phi2 0 cparasitic c=55f
xload_phi2_b phi2_b 0 cparasitic c=11f
xload_phi1e phi1e 0 cparasitic c=4f
xload_phi1e_b phi1e_b 0 cparasitic c=4f
xload_strobe strobe 0 cparasitic c=10f
xload_clear clear 0 cparasitic c=21f
xload_phi2e phi2e 0 cparasitic c=15f

* INPUT
* Full scale in the warm-up and the first three tracks, 1.2 Vref overrange in the last three, each step taken while
* the switches are open. Steps take 20 ns, as from a band-limited driver. That is still four times the slew of a
* full-scale 5 MHz sine.
vinput_p source_p 0 pwl(0 {vcm+vref/2} 125n {vcm+vref/2} 145n {vcm-vref/2} 225n {vcm-vref/2} 245n {vcm+vref/2}
+ 325n {vcm+vref/2} 345n {vcm+0.6*vref} 425n {vcm+0.6*vref} 445n {vcm-0.6*vref} 525n {vcm-0.6*vref} 545n {vcm+0.6*vref})
vinput_n source_n 0 pwl(0 {vcm-vref/2} 125n {vcm-vref/2} 145n {vcm+vref/2} 225n {vcm+vref/2} 245n {vcm-vref/2}
+ 325n {vcm-vref/2} 345n {vcm-0.6*vref} 425n {vcm-0.6*vref} 445n {vcm+0.6*vref} 525n {vcm+0.6*vref} 545n {vcm-0.6*vref})
rinput_p source_p vin_p 100
rinput_n source_n vin_n 100
xw_vin_p vin_p 0 cparasitic c=30f
xw_vin_n vin_n 0 cparasitic c=30f

* SWITCHES UNDER TEST
xboot_p vin_p cs_p cf_p plate0_p plate1_p plate2_p plate3_p phi1 phi1_b vdd 0 bootstrap
xboot_n vin_n cs_n cf_n plate0_n plate1_n plate2_n plate3_n phi1 phi1_b vdd 0 bootstrap
xw_cs_p cs_p 0 cparasitic c=10f
xw_cs_n cs_n 0 cparasitic c=10f
xw_cf_p cf_p 0 cparasitic c=10f
xw_cf_n cf_n 0 cparasitic c=10f

* CORE
* Cs and Cf are the drawn core's, which also carries the rest of the clock load and its couplings.
xbias iota vcmi vcm vdd 0 bias
xcore outp outn sump sumn cs_p cs_n cf_p cf_n csh_p csh_n pn_p pn_n pnw_p pnw_n vcmi vcm iota
+ phi1 phi1_b phi1e phi1e_b phi2 phi2_b cmfb_control cmfb_reference vdd 0 mdac_core
xnext_p outp 0 cap_cmim w=18.2u l=18.2u
xnext_n outn 0 cap_cmim w=18.2u l=18.2u
xpn_p pn_p vcm 0 rppd w=1u l=1.2u b=0
xpn_n pn_n vcm 0 rppd w=1u l=1.2u b=0
xpnw_p pnw_p vcm 0 rppd w=1u l=1.2u b=0
xpnw_n pnw_n vcm 0 rppd w=1u l=1.2u b=0

* SUB-DAC
* The comparators' decision for each conversion comes from the bench, negative after tracks 2 and 5, which puts
* Cs and Csh on the reference of the input's sign in phi2, as the stage does beyond +-3Vref/4. Each plate then starts its
* next track up to 0.55 V away from the new input.
vdecision decision_source 0 pwl(0 {vdd} 195n {vdd} 195.1n 0 295n 0 295.1n {vdd} 495n {vdd} 495.1n 0 595n 0 595.1n {vdd})
rdecision decision_source decision_in 100
xdecision_b decision_b decision_in vdd 0 sg13g2_inv_1
xdecision decision decision_b vdd 0 sg13g2_inv_1
xpositive_gate positive_b phi2 decision vdd 0 sg13g2_nand2_1
xpositive positive positive_b vdd 0 sg13g2_inv_2
xnegative_gate negative_b phi2 decision_b vdd 0 sg13g2_nand2_1
xnegative negative negative_b vdd 0 sg13g2_inv_2
xmiddle middle phi2 vdd 0 sg13g2_inv_2
xmiddle_b middle_b middle vdd 0 sg13g2_inv_2
xdac_pos_pn cs_p positive vrefp 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdac_pos_pp cs_p positive_b vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xdac_pos_nn cs_n positive vrefn 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdac_pos_np cs_n positive_b vrefn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdac_neg_pn cs_p negative vrefn 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdac_neg_pp cs_p negative_b vrefn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdac_neg_nn cs_n negative vrefp 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdac_neg_np cs_n negative_b vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xshift_pos_pn csh_p positive vrefp 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshift_pos_pp csh_p positive_b vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xshift_pos_nn csh_n positive vrefn 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xshift_pos_np csh_n positive_b vrefn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshift_neg_pn csh_p negative vrefn 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xshift_neg_pp csh_p negative_b vrefn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshift_neg_nn csh_n negative vrefp 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshift_neg_np csh_n negative_b vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xshift_mid_pn csh_p middle vcm 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xshift_mid_pp csh_p middle_b vcm vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xshift_mid_nn csh_n middle vcm 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xshift_mid_np csh_n middle_b vcm vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* COMPARATOR PLATES
* Each plate is a comparator's 0.21 pF, put on its ladder tap in phi2 through the comparator's tap switch.
xladder vrefp vrefn tap_p3 tap_p1 tap_m1 tap_m3 0 ladder
.subckt plate_load plate tap sample sample_b vdd vss
xcap plate vss cap_cmim w=11.8u l=11.8u
xtap_n plate sample tap vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtap_p plate sample_b tap vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xwire plate vss cparasitic c=5f
.ends plate_load
.subckt tap_drive phi2 sample sample_b vdd vss
xinvert sample_b phi2 vdd vss sg13g2_inv_1
xdrive sample sample_b vdd vss sg13g2_inv_1
.ends tap_drive
xtap_drive0 phi2 sample0 sample0_b vdd 0 tap_drive
xtap_drive1 phi2 sample1 sample1_b vdd 0 tap_drive
xtap_drive2 phi2 sample2 sample2_b vdd 0 tap_drive
xtap_drive3 phi2 sample3 sample3_b vdd 0 tap_drive
xplate0_p plate0_p tap_m3 sample0 sample0_b vdd 0 plate_load
xplate0_n plate0_n tap_p3 sample0 sample0_b vdd 0 plate_load
xplate1_p plate1_p tap_m1 sample1 sample1_b vdd 0 plate_load
xplate1_n plate1_n tap_p1 sample1 sample1_b vdd 0 plate_load
xplate2_p plate2_p tap_p1 sample2 sample2_b vdd 0 plate_load
xplate2_n plate2_n tap_m1 sample2 sample2_b vdd 0 plate_load
xplate3_p plate3_p tap_p3 sample3 sample3_b vdd 0 plate_load
xplate3_n plate3_n tap_m3 sample3 sample3_b vdd 0 plate_load

* START
* The CMFB control node holds charge with no DC path and the bias has a second operating point, so as in the
* stage benches the outputs start at vcm, the control node at mid-supply, the boosted plates at the input plus
* 0.86 vdd and the bias near its running state; ngspice holds them only during the operating point.
.ic v(outp)={vcm} v(outn)={vcm} v(cmfb_control)={vdd/2}
.ic v(xboot_p.top)={vcm+vref/2+0.86*vdd} v(xboot_n.top)={vcm-vref/2+0.86*vdd}
.nodeset v(xbias.nbias)=0.35 v(xbias.pbias)={vdd-0.55} v(xbias.startup)=0
.nodeset v(phi1)={vdd} v(phi1_b)=0 v(phi1e)={vdd} v(phi1e_b)=0 v(phi2)=0 v(phi2_b)={vdd} v(phi2e)=0

.control
set num_threads=1
define emax(a, b) ((a + b + abs(a - b)) / 2)
define emin(a, b) ((a + b - abs(a - b)) / 2)

foreach side p n
  foreach device xmn_sample xmn_feedback xmn_plate0 xmn_plate1 xmn_plate2 xmn_plate3 xmn_ground xmn_input_gate xmn_input xmn_input_hold xmn_follow_cascode xmn_follow xmn_start xmn_cascode xmn_precharge xmn_discharge
    save @n.xboot_{$side}.{$device}.nsg13_lv_nmos[vth]
  end
  foreach device xmp_charge xmp_input_gate xmp_connect xmp_release
    save @n.xboot_{$side}.{$device}.nsg13_lv_pmos[vth]
  end
  save @n.xboot_{$side}.xmn_sample.nsg13_lv_nmos[gds]
  save v(vin_{$side}) v(cs_{$side}) v(cf_{$side}) v(source_{$side})
  save v(plate0_{$side}) v(plate1_{$side}) v(plate2_{$side}) v(plate3_{$side})
  save v(xboot_{$side}.gate) v(xboot_{$side}.top) v(xboot_{$side}.bottom) v(xboot_{$side}.input) v(xboot_{$side}.connect) v(xboot_{$side}.follow) v(xboot_{$side}.discharge)
end
save v(clk) v(phi1) v(phi1_b) v(phi1e) v(vdd)

* The last track ends at 620 ns, and its switches are open about 1.5 ns later. Every crossing is interpolated, so
* the step is left to the solver up to 40 ps: the peaks moved by at most 0.6 mV against 10 ps (fast_cold), at a
* third of the CPU.
tran 10p 622.5n 0 40p

* EDGES
* A failed meas keeps its old value, so each edge time starts at -1 and a missing one voids the run below.
* Each track's falling edges are the first after its rising edge.
let half = v(vdd)[0] / 2
let phi1_lag_ns = 99
let phi1_skew_ps = 0
let edges_found = 0
foreach track 1 2 3 4 5 6
  let phi1_rise = -1
  let phi1_b_fall = -1
  let phi1e_fall = -1
  let phi1_fall = -1
  let phi1_b_rise = -1
  let clock_fall = -1
  meas tran phi1_rise when v(phi1)=$&half rise=$track > /dev/null
  meas tran phi1_b_fall when v(phi1_b)=$&half fall=$track > /dev/null
  meas tran phi1e_fall when v(phi1e)=$&half fall=1 td=$&phi1_rise > /dev/null
  meas tran clock_fall when v(clk)=$&half fall=1 td=$&phi1_rise > /dev/null
  meas tran phi1_fall when v(phi1)=$&half fall=1 td=$&phi1_rise > /dev/null
  meas tran phi1_b_rise when v(phi1_b)=$&half rise=1 td=$&phi1_rise > /dev/null
  let edges_found = edges_found + (phi1_rise gt 0) * (phi1_b_fall gt 0) * (phi1e_fall gt 0) * (phi1_fall gt 0) * (phi1_b_rise gt 0) * (clock_fall gt 0)
  let rise_{$track} = phi1_rise
  let open_{$track} = phi1e_fall
  let settled_{$track} = clock_fall
  let phi1_lag_ns = emin(phi1_lag_ns, 1e9 * (phi1_fall - phi1e_fall))
  let phi1_skew_ps = emax(phi1_skew_ps, 1e12 * emax(abs(phi1_rise - phi1_b_fall), abs(phi1_fall - phi1_b_rise)))
end
if edges_found lt 6
  echo "error: $&edges_found of 6 clock edge sets found"
  quit 1
end
print phi1_lag_ns phi1_skew_ps

* FROM THE FIRST HOLD
* Figures are taken from 30 ns on. The warm-up track starts from the operating point with a guessed charge on each
* boost capacitor, and its sampling edge at 20 ns lifted the discharge node 23 mV above vdd once (fast_cold).
let counted = time ge 30n

* CLOCK PINS
* Millivolts beyond the rails at worst, negative while both pins stay inside.
define counted_max(x) vecmax(counted * x - (1 - counted) * 1e3)
let clock_outside_mv = 1e3 * emax(emax(counted_max(v(phi1) - v(vdd)), counted_max(-v(phi1))), emax(counted_max(v(phi1_b) - v(vdd)), counted_max(-v(phi1_b))))
print clock_outside_mv

* DEVICE VOLTAGES
* Gate-bulk counts except while gate-source and gate-drain both exceed the device's own threshold, when the channel
* shields the oxide. Where the channel appears or disappears between two time points, gate-bulk is taken at the
* instant at which min(gs, gd) - Vt crosses zero, interpolated, so the figure does not move with the time grid.
define channel(d, g, s) vecmax(counted * emax(emax(abs(g - s), abs(g - d)), abs(d - s)))
define margin_nmos(d, g, s, vt) (emin(g - s, g - d) - vt)
define margin_pmos(d, g, s, vt) (emin(s - g, d - g) - vt)
let last = length(time) - 1
let before = last - 1
define crossed(m) (((m[0,before] gt 0) * (m[1,last] le 0)) + ((m[0,before] le 0) * (m[1,last] gt 0)))
define at_crossing(u, m) (u[0,before] + m[0,before] / (m[0,before] - m[1,last] + 1 - crossed(m)) * (u[1,last] - u[0,before]))
define gate_bulk_off(u, m) emax(vecmax(counted * abs(u) * (m le 0)), vecmax(counted[1,last] * crossed(m) * abs(at_crossing(u, m))))

let terminal_channel_v_max = 0
let gate_bulk_off_v_max = 0
foreach side p n
  let vin = v(vin_{$side})
  let outs = v(cs_{$side})
  let outf = v(cf_{$side})
  let plate0 = v(plate0_{$side})
  let plate1 = v(plate1_{$side})
  let plate2 = v(plate2_{$side})
  let plate3 = v(plate3_{$side})
  let gate = v(xboot_{$side}.gate)
  let top = v(xboot_{$side}.top)
  let bottom = v(xboot_{$side}.bottom)
  let input_node = v(xboot_{$side}.input)
  let connect = v(xboot_{$side}.connect)
  let follow = v(xboot_{$side}.follow)
  let discharge = v(xboot_{$side}.discharge)
  let phase = v(phi1)
  let phase_b = v(phi1_b)
  let supply = v(vdd)
  let ground = 0 * supply

  * gs, gd and ds of each device
  let c_sample = channel(vin, gate, outs)
  let c_feedback = channel(vin, gate, outf)
  let c_plate = emax(emax(channel(vin, gate, plate0), channel(vin, gate, plate1)), emax(channel(vin, gate, plate2), channel(vin, gate, plate3)))
  let c_ground = channel(bottom, phase_b, ground)
  let c_charge = channel(supply, gate, top)
  let c_input_gate_n = channel(vin, phase, input_node)
  let c_input_gate_p = channel(vin, phase_b, input_node)
  let c_input = channel(input_node, gate, bottom)
  let c_input_hold = channel(vin, phase_b, input_node)
  let c_connect = channel(gate, connect, top)
  let c_release = channel(connect, gate, supply)
  let c_follow_cascode = channel(connect, supply, follow)
  let c_follow = channel(follow, gate, bottom)
  let c_start = channel(follow, phase, bottom)
  let c_cascode = channel(gate, supply, discharge)
  let c_precharge = channel(supply, phase, discharge)
  let c_discharge = channel(discharge, phase_b, bottom)
  echo "side $side gs gd ds: sample $&c_sample feedback $&c_feedback plates $&c_plate ground $&c_ground charge $&c_charge input_gate $&c_input_gate_n $&c_input_gate_p input $&c_input input_hold $&c_input_hold connect $&c_connect release $&c_release"
  echo "side $side gs gd ds: follow_cascode $&c_follow_cascode follow $&c_follow start $&c_start cascode $&c_cascode precharge $&c_precharge discharge $&c_discharge"
  let side_max = emax(emax(emax(c_sample, c_feedback), emax(c_ground, c_charge)), emax(emax(c_input, c_connect), emax(c_release, c_follow_cascode)))
  let side_max = emax(side_max, emax(emax(c_follow, c_start), emax(c_cascode, emax(c_precharge, c_discharge))))
  let side_max = emax(side_max, emax(emax(c_input_gate_n, c_input_gate_p), emax(c_input_hold, c_plate)))
  let terminal_channel_v_max = emax(terminal_channel_v_max, side_max)

  * gb of each device while its channel is not inverted
  let b_sample = gate_bulk_off(gate - ground, margin_nmos(vin, gate, outs, abs(@n.xboot_{$side}.xmn_sample.nsg13_lv_nmos[vth])))
  let b_feedback = gate_bulk_off(gate - ground, margin_nmos(vin, gate, outf, abs(@n.xboot_{$side}.xmn_feedback.nsg13_lv_nmos[vth])))
  let b_plate0 = gate_bulk_off(gate - ground, margin_nmos(vin, gate, plate0, abs(@n.xboot_{$side}.xmn_plate0.nsg13_lv_nmos[vth])))
  let b_plate1 = gate_bulk_off(gate - ground, margin_nmos(vin, gate, plate1, abs(@n.xboot_{$side}.xmn_plate1.nsg13_lv_nmos[vth])))
  let b_plate2 = gate_bulk_off(gate - ground, margin_nmos(vin, gate, plate2, abs(@n.xboot_{$side}.xmn_plate2.nsg13_lv_nmos[vth])))
  let b_plate3 = gate_bulk_off(gate - ground, margin_nmos(vin, gate, plate3, abs(@n.xboot_{$side}.xmn_plate3.nsg13_lv_nmos[vth])))
  let b_plate = emax(emax(b_plate0, b_plate1), emax(b_plate2, b_plate3))
  let b_ground = gate_bulk_off(phase_b - ground, margin_nmos(bottom, phase_b, ground, abs(@n.xboot_{$side}.xmn_ground.nsg13_lv_nmos[vth])))
  let b_charge = gate_bulk_off(gate - top, margin_pmos(supply, gate, top, abs(@n.xboot_{$side}.xmp_charge.nsg13_lv_pmos[vth])))
  let b_input_gate_n = gate_bulk_off(phase - ground, margin_nmos(vin, phase, input_node, abs(@n.xboot_{$side}.xmn_input_gate.nsg13_lv_nmos[vth])))
  let b_input_gate_p = gate_bulk_off(phase_b - supply, margin_pmos(vin, phase_b, input_node, abs(@n.xboot_{$side}.xmp_input_gate.nsg13_lv_pmos[vth])))
  let b_input = gate_bulk_off(gate - ground, margin_nmos(input_node, gate, bottom, abs(@n.xboot_{$side}.xmn_input.nsg13_lv_nmos[vth])))
  let b_input_hold = gate_bulk_off(phase_b - ground, margin_nmos(vin, phase_b, input_node, abs(@n.xboot_{$side}.xmn_input_hold.nsg13_lv_nmos[vth])))
  let b_connect = gate_bulk_off(connect - top, margin_pmos(gate, connect, top, abs(@n.xboot_{$side}.xmp_connect.nsg13_lv_pmos[vth])))
  let b_release = gate_bulk_off(gate - supply, margin_pmos(connect, gate, supply, abs(@n.xboot_{$side}.xmp_release.nsg13_lv_pmos[vth])))
  let b_follow_cascode = gate_bulk_off(supply - ground, margin_nmos(connect, supply, follow, abs(@n.xboot_{$side}.xmn_follow_cascode.nsg13_lv_nmos[vth])))
  let b_follow = gate_bulk_off(gate - ground, margin_nmos(follow, gate, bottom, abs(@n.xboot_{$side}.xmn_follow.nsg13_lv_nmos[vth])))
  let b_start = gate_bulk_off(phase - ground, margin_nmos(follow, phase, bottom, abs(@n.xboot_{$side}.xmn_start.nsg13_lv_nmos[vth])))
  let b_cascode = gate_bulk_off(supply - ground, margin_nmos(gate, supply, discharge, abs(@n.xboot_{$side}.xmn_cascode.nsg13_lv_nmos[vth])))
  let b_precharge = gate_bulk_off(phase - ground, margin_nmos(supply, phase, discharge, abs(@n.xboot_{$side}.xmn_precharge.nsg13_lv_nmos[vth])))
  let b_discharge = gate_bulk_off(phase_b - ground, margin_nmos(discharge, phase_b, bottom, abs(@n.xboot_{$side}.xmn_discharge.nsg13_lv_nmos[vth])))
  echo "side $side gb off: sample $&b_sample feedback $&b_feedback plates $&b_plate ground $&b_ground charge $&b_charge input_gate $&b_input_gate_n $&b_input_gate_p input $&b_input input_hold $&b_input_hold connect $&b_connect release $&b_release"
  echo "side $side gb off: follow_cascode $&b_follow_cascode follow $&b_follow start $&b_start cascode $&b_cascode precharge $&b_precharge discharge $&b_discharge"
  let side_max = emax(emax(emax(b_sample, b_feedback), emax(b_ground, b_charge)), emax(emax(b_input, b_connect), emax(b_release, b_follow_cascode)))
  let side_max = emax(side_max, emax(emax(b_follow, b_start), emax(b_cascode, emax(b_precharge, b_discharge))))
  let side_max = emax(side_max, emax(emax(b_input_gate_n, b_input_gate_p), emax(b_input_hold, b_plate)))
  let gate_bulk_off_v_max = emax(gate_bulk_off_v_max, side_max)

  let boost = vecmax(counted * (gate - vin))
  let gate_peak = vecmax(counted * gate)
  echo "side $side: boost $&boost gate peak $&gate_peak"
end
let terminal_v_max = emax(terminal_channel_v_max, gate_bulk_off_v_max)
print terminal_v_max terminal_channel_v_max gate_bulk_off_v_max

* SETTLING
* The last time in each track at which the Cs plate is more than 1/4096 of the 0.5 V step away from the source,
* counted from phi1 rising, over the five tracks that start with a step. Each track ends at the clk edge, since
* phi1e's edge kicks the plate by up to 1.5 mV through Cs before it reaches mid-rail.
let settle_ns = 0
foreach side p n
  let error = abs(v(cs_{$side}) - v(source_{$side}))
  foreach track 2 3 4 5 6
    let window = (time ge rise_{$track}) * (time le settled_{$track})
    let late = vecmax((time - rise_{$track}) * (error gt 0.5 / 4096) * window) * 1e9
    let settle_ns = emax(settle_ns, late)
  end
end
print settle_ns

* INPUT KICK
* The largest step on the input pins in the 2 ns after each sampling instant, when the comparators take their
* sample of the same line.
let input_kick_mv = 0
foreach side p n
  let kick = abs(v(vin_{$side}) - v(source_{$side}))
  foreach track 1 2 3 4 5 6
    let window = (time ge open_{$track}) * (time le open_{$track} + 2n)
    let input_kick_mv = emax(input_kick_mv, 1e3 * vecmax(kick * window))
  end
end
print input_kick_mv

* SWITCH RESISTANCE
* xmn_sample's channel resistance 0.5 ns before the sampling instant, at vin = 0.35 V (n side, track 1), 0.85 V
* (p side, track 1) and 0.9 V (p side, track 4), where the plates have settled and the drain-source voltage is nil.
let conductance_p = @n.xboot_p.xmn_sample.nsg13_lv_nmos[gds]
let conductance_n = @n.xboot_n.xmn_sample.nsg13_lv_nmos[gds]
let read_1 = open_1 - 0.5n
let read_4 = open_4 - 0.5n
let ron_low_ohm = -1
let ron_ohm = -1
let ron_overrange_ohm = -1
meas tran low_siemens find conductance_n at=$&read_1 > /dev/null
meas tran high_siemens find conductance_p at=$&read_1 > /dev/null
meas tran overrange_siemens find conductance_p at=$&read_4 > /dev/null
let ron_low_ohm = 1 / low_siemens
let ron_ohm = 1 / high_siemens
let ron_overrange_ohm = 1 / overrange_siemens
print ron_low_ohm ron_ohm ron_overrange_ohm
.endc
.end
