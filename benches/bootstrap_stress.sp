bootstrapped input switch, device voltages at full scale and 1.2 Vref overrange

* SUPPLY AND CLOCK
vsupply vdd 0 {vdd}
* The clocks come from kit inverters on vdd, as in clockgen; a resistive source overshoots the rails.
vphase phase_source 0 pulse(0 {vdd} 51.45n 100p 100p 48.9n 100n)
rphase phase_source phase_in 100
xphase_b phi1_b phase_in vdd 0 sg13g2_inv_4
xphase phi1 phi1_b vdd 0 sg13g2_inv_4
xw_phi1 phi1 0 cparasitic c=10f
xw_phi1_b phi1_b 0 cparasitic c=10f

* INPUT
* Full scale in the first three tracks, 1.2 Vref overrange in the last three, each step taken while the switches are open.
* Steps take 20 ns, as from a band-limited driver. That is still four times the slew of a full-scale 5 MHz sine.
vinput_p source_p 0 pwl(0 {vcm} 25n {vcm} 45n {vcm+vref/2} 125n {vcm+vref/2} 145n {vcm-vref/2} 225n {vcm-vref/2} 245n {vcm+vref/2}
+ 325n {vcm+vref/2} 345n {vcm+0.6*vref} 425n {vcm+0.6*vref} 445n {vcm-0.6*vref} 525n {vcm-0.6*vref} 545n {vcm+0.6*vref})
vinput_n source_n 0 pwl(0 {vcm} 25n {vcm} 45n {vcm-vref/2} 125n {vcm-vref/2} 145n {vcm+vref/2} 225n {vcm+vref/2} 245n {vcm-vref/2}
+ 325n {vcm-vref/2} 345n {vcm-0.6*vref} 425n {vcm-0.6*vref} 445n {vcm+0.6*vref} 525n {vcm+0.6*vref} 545n {vcm-0.6*vref})
rinput_p source_p vin_p 100
rinput_n source_n vin_n 100

* SWITCHES UNDER TEST
xboot_p vin_p outs_p outf_p boot_p_plate0 boot_p_plate1 boot_p_plate2 boot_p_plate3 phi1 phi1_b vdd 0 bootstrap
xboot_n vin_n outs_n outf_n boot_n_plate0 boot_n_plate1 boot_n_plate2 boot_n_plate3 phi1 phi1_b vdd 0 bootstrap

* CS AND CF
vsumming summing_source 0 0.3
rsumming_p summing_source summing_p 100
rsumming_n summing_source summing_n 100
xcs_p summing_p outs_p cap_cmim w=18.2u l=18.2u
xcf_p summing_p outf_p cap_cmim w=18.2u l=18.2u
xcs_n summing_n outs_n cap_cmim w=18.2u l=18.2u
xcf_n summing_n outf_n cap_cmim w=18.2u l=18.2u

* RESISTANCE PROBES
* Each probe switch tracks a fixed input and passes 50 uA into 5 kohm, so Ron is the drop across it at the end of a track.
* The probes have their own clock driver, so the switches under test see the clock load of one stage.
vprobe_phase probe_phase_source 0 pulse(0 {vdd} 51.45n 100p 100p 48.9n 100n)
rprobe_phase probe_phase_source probe_phase_in 100
xprobe_phase_b probe_phi1_b probe_phase_in vdd 0 sg13g2_inv_4
xprobe_phase probe_phi1 probe_phi1_b vdd 0 sg13g2_inv_4
xw_probe_phi1 probe_phi1 0 cparasitic c=10f
xw_probe_phi1_b probe_phi1_b 0 cparasitic c=10f
vprobe_low probe_low_source 0 0.35
rprobe_low probe_low_source probe_low_in 100
xprobe_low probe_low_in probe_low_outs probe_low_outf probe_low_plate0 probe_low_plate1 probe_low_plate2 probe_low_plate3 probe_phi1 probe_phi1_b vdd 0 bootstrap
vreturn_low return_low 0 0.6
vprobe_mid probe_mid_source 0 0.6
rprobe_mid probe_mid_source probe_mid_in 100
xprobe_mid probe_mid_in probe_mid_outs probe_mid_outf probe_mid_plate0 probe_mid_plate1 probe_mid_plate2 probe_mid_plate3 probe_phi1 probe_phi1_b vdd 0 bootstrap
vreturn_mid return_mid 0 0.35
vprobe_high probe_high_source 0 0.85
rprobe_high probe_high_source probe_high_in 100
xprobe_high probe_high_in probe_high_outs probe_high_outf probe_high_plate0 probe_high_plate1 probe_high_plate2 probe_high_plate3 probe_phi1 probe_phi1_b vdd 0 bootstrap
vreturn_high return_high 0 0.6
rload_low_s probe_low_outs return_low 5k
rload_low_f probe_low_outf return_low 5k
rload_mid_s probe_mid_outs return_mid 5k
rload_mid_f probe_mid_outf return_mid 5k
rload_high_s probe_high_outs return_high 5k
rload_high_f probe_high_outf return_high 5k
rsumming_probe summing_source summing_probe 100
xcs_low summing_probe probe_low_outs cap_cmim w=18.2u l=18.2u
xcf_low summing_probe probe_low_outf cap_cmim w=18.2u l=18.2u
xcs_mid summing_probe probe_mid_outs cap_cmim w=18.2u l=18.2u
xcf_mid summing_probe probe_mid_outf cap_cmim w=18.2u l=18.2u
xcs_high summing_probe probe_high_outs cap_cmim w=18.2u l=18.2u
xcf_high summing_probe probe_high_outf cap_cmim w=18.2u l=18.2u

.control
set num_threads=1

* DEVICE VOLTAGES
* Gate-bulk counts except while gate-source and gate-drain both exceed the device's own threshold, when the channel shields the oxide.
define emax(a, b) ((a + b + abs(a - b)) / 2)
define channel(d, g, s) vecmax(emax(emax(abs(g - s), abs(g - d)), abs(d - s)))
define bulk_nmos(d, g, s, b, vt) vecmax(abs(g - b) * (1 - ((g - s) gt vt) * ((g - d) gt vt)))
define bulk_pmos(d, g, s, b, vt) vecmax(abs(g - b) * (1 - ((s - g) gt vt) * ((d - g) gt vt)))

foreach side p n
  foreach device xmn_sample xmn_feedback xmn_ground xmn_input_gate xmn_input xmn_input_hold xmn_follow_cascode xmn_follow xmn_start xmn_cascode xmn_precharge xmn_discharge
    save @n.xboot_{$side}.{$device}.nsg13_lv_nmos[vth]
  end
  foreach device xmp_charge xmp_input_gate xmp_connect xmp_release
    save @n.xboot_{$side}.{$device}.nsg13_lv_pmos[vth]
  end
  save v(vin_{$side}) v(outs_{$side}) v(outf_{$side}) v(source_{$side})
  save v(xboot_{$side}.gate) v(xboot_{$side}.top) v(xboot_{$side}.bottom) v(xboot_{$side}.input) v(xboot_{$side}.connect) v(xboot_{$side}.follow) v(xboot_{$side}.discharge)
end
save v(phi1) v(phi1_b) v(vdd)
save v(probe_low_in) v(probe_low_outs) v(return_low) v(probe_mid_in) v(probe_mid_outs) v(return_mid) v(probe_high_in) v(probe_high_outs) v(return_high)

tran 10p 600.4n 0 10p

let terminal_channel_v_max = 0
let gate_bulk_off_v_max = 0
foreach side p n
  let vin = v(vin_{$side})
  let outs = v(outs_{$side})
  let outf = v(outf_{$side})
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
  echo "side $side gs gd ds: sample $&c_sample feedback $&c_feedback ground $&c_ground charge $&c_charge input_gate $&c_input_gate_n $&c_input_gate_p input $&c_input input_hold $&c_input_hold connect $&c_connect release $&c_release"
  echo "side $side gs gd ds: follow_cascode $&c_follow_cascode follow $&c_follow start $&c_start cascode $&c_cascode precharge $&c_precharge discharge $&c_discharge"
  let side_max = emax(emax(emax(c_sample, c_feedback), emax(c_ground, c_charge)), emax(emax(c_input, c_connect), emax(c_release, c_follow_cascode)))
  let side_max = emax(side_max, emax(emax(c_follow, c_start), emax(c_cascode, emax(c_precharge, c_discharge))))
  let side_max = emax(side_max, emax(emax(c_input_gate_n, c_input_gate_p), c_input_hold))
  let terminal_channel_v_max = emax(terminal_channel_v_max, side_max)

  * gb of each device while its channel is not inverted
  let b_sample = bulk_nmos(vin, gate, outs, ground, abs(@n.xboot_{$side}.xmn_sample.nsg13_lv_nmos[vth]))
  let b_feedback = bulk_nmos(vin, gate, outf, ground, abs(@n.xboot_{$side}.xmn_feedback.nsg13_lv_nmos[vth]))
  let b_ground = bulk_nmos(bottom, phase_b, ground, ground, abs(@n.xboot_{$side}.xmn_ground.nsg13_lv_nmos[vth]))
  let b_charge = bulk_pmos(supply, gate, top, top, abs(@n.xboot_{$side}.xmp_charge.nsg13_lv_pmos[vth]))
  let b_input_gate_n = bulk_nmos(vin, phase, input_node, ground, abs(@n.xboot_{$side}.xmn_input_gate.nsg13_lv_nmos[vth]))
  let b_input_gate_p = bulk_pmos(vin, phase_b, input_node, supply, abs(@n.xboot_{$side}.xmp_input_gate.nsg13_lv_pmos[vth]))
  let b_input = bulk_nmos(input_node, gate, bottom, ground, abs(@n.xboot_{$side}.xmn_input.nsg13_lv_nmos[vth]))
  let b_input_hold = bulk_nmos(vin, phase_b, input_node, ground, abs(@n.xboot_{$side}.xmn_input_hold.nsg13_lv_nmos[vth]))
  let b_connect = bulk_pmos(gate, connect, top, top, abs(@n.xboot_{$side}.xmp_connect.nsg13_lv_pmos[vth]))
  let b_release = bulk_pmos(connect, gate, supply, supply, abs(@n.xboot_{$side}.xmp_release.nsg13_lv_pmos[vth]))
  let b_follow_cascode = bulk_nmos(connect, supply, follow, ground, abs(@n.xboot_{$side}.xmn_follow_cascode.nsg13_lv_nmos[vth]))
  let b_follow = bulk_nmos(follow, gate, bottom, ground, abs(@n.xboot_{$side}.xmn_follow.nsg13_lv_nmos[vth]))
  let b_start = bulk_nmos(follow, phase, bottom, ground, abs(@n.xboot_{$side}.xmn_start.nsg13_lv_nmos[vth]))
  let b_cascode = bulk_nmos(gate, supply, discharge, ground, abs(@n.xboot_{$side}.xmn_cascode.nsg13_lv_nmos[vth]))
  let b_precharge = bulk_nmos(supply, phase, discharge, ground, abs(@n.xboot_{$side}.xmn_precharge.nsg13_lv_nmos[vth]))
  let b_discharge = bulk_nmos(discharge, phase_b, bottom, ground, abs(@n.xboot_{$side}.xmn_discharge.nsg13_lv_nmos[vth]))
  echo "side $side gb off: sample $&b_sample feedback $&b_feedback ground $&b_ground charge $&b_charge input_gate $&b_input_gate_n $&b_input_gate_p input $&b_input input_hold $&b_input_hold connect $&b_connect release $&b_release"
  echo "side $side gb off: follow_cascode $&b_follow_cascode follow $&b_follow start $&b_start cascode $&b_cascode precharge $&b_precharge discharge $&b_discharge"
  let side_max = emax(emax(emax(b_sample, b_feedback), emax(b_ground, b_charge)), emax(emax(b_input, b_connect), emax(b_release, b_follow_cascode)))
  let side_max = emax(side_max, emax(emax(b_follow, b_start), emax(b_cascode, emax(b_precharge, b_discharge))))
  let side_max = emax(side_max, emax(emax(b_input_gate_n, b_input_gate_p), b_input_hold))
  let gate_bulk_off_v_max = emax(gate_bulk_off_v_max, side_max)

  let boost = vecmax(gate - vin)
  let gate_peak = vecmax(gate)
  echo "side $side: boost $&boost gate peak $&gate_peak"
end
let terminal_v_max = emax(terminal_channel_v_max, gate_bulk_off_v_max)
print terminal_v_max terminal_channel_v_max gate_bulk_off_v_max

* SETTLING
* The last sample of each track at which outs is more than 1/4096 of the 0.5 V step away from the source.
let settle_ns = 0
foreach side p n
  let error = abs(v(outs_{$side}) - v(source_{$side}))
  foreach start 151.5 251.5 351.5 451.5 551.5
    let window = (time ge $start * 1n) * (time le ($start + 48.5) * 1n)
    let late = vecmax(time * (error gt 0.5 / 4096) * window) * 1e9 - $start
    let settle_ns = emax(settle_ns, late)
  end
end
print settle_ns

* INPUT KICK
* The largest step on the input pins in the 2 ns after each opening, when the comparators take their sample of the same line.
let input_kick_mv = 0
foreach side p n
  let kick = abs(v(vin_{$side}) - v(source_{$side}))
  foreach open 100.5 200.5 300.5 400.5 500.5
    let window = (time ge $open * 1n) * (time le ($open + 2) * 1n)
    let input_kick_mv = emax(input_kick_mv, 1e3 * vecmax(kick * window))
  end
end
print input_kick_mv

* SWITCH RESISTANCE
let ron_low_ohm = 5k * (v(probe_low_outs) - v(probe_low_in)) / (v(return_low) - v(probe_low_outs))
let ron_mid_ohm = 5k * (v(probe_mid_in) - v(probe_mid_outs)) / (v(probe_mid_outs) - v(return_mid))
let ron_ohm = 5k * (v(probe_high_in) - v(probe_high_outs)) / (v(probe_high_outs) - v(return_high))
let last = length(time) - 1
let ron_low_ohm = ron_low_ohm[last]
let ron_mid_ohm = ron_mid_ohm[last]
let ron_ohm = ron_ohm[last]
print ron_low_ohm ron_mid_ohm ron_ohm
.endc
.end
