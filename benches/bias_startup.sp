bias start-up from zero supply, fast and slow ramp

* FAST RAMP
vsupply_fast supply_fast 0 dc {vdd} pwl(0 0 1u {vdd})
rsupply_fast supply_fast vdd_fast 1
vreference_fast reference_fast 0 dc {vcm} pwl(0 0 1u {vcm})
rreference_fast reference_fast vcm_fast 100
xbias_fast iota_fast vcmi_fast vcm_fast vdd_fast 0 bias

* The OTA sits on iota in its amplify state, inputs on vcmi, with the clock levels following the supply.
vhigh_fast high_fast 0 dc {vdd} pwl(0 0 1u {vdd})
rphi2_fast high_fast phi2_fast 100
rphi1_b_fast high_fast phi1_b_fast 100
rphi1_fast phi1_fast 0 100
rphi2_b_fast phi2_b_fast 0 100
xota_fast vcmi_fast vcmi_fast outp_fast outn_fast vcm_fast iota_fast phi1_fast phi1_b_fast phi2_fast phi2_b_fast control_fast reference_fast vdd_fast 0 ota
xcload_p_fast outp_fast 0 cap_cmim w=18.2u l=18.2u
xcload_n_fast outn_fast 0 cap_cmim w=18.2u l=18.2u

* SLOW RAMP
vsupply_slow supply_slow 0 dc {vdd} pwl(0 0 100u {vdd})
rsupply_slow supply_slow vdd_slow 1
vreference_slow reference_slow 0 dc {vcm} pwl(0 0 100u {vcm})
rreference_slow reference_slow vcm_slow 100
xbias_slow iota_slow vcmi_slow vcm_slow vdd_slow 0 bias
vhigh_slow high_slow 0 dc {vdd} pwl(0 0 100u {vdd})
rphi2_slow high_slow phi2_slow 100
rphi1_b_slow high_slow phi1_b_slow 100
rphi1_slow phi1_slow 0 100
rphi2_b_slow phi2_b_slow 0 100
xota_slow vcmi_slow vcmi_slow outp_slow outn_slow vcm_slow iota_slow phi1_slow phi1_b_slow phi2_slow phi2_b_slow control_slow reference_slow vdd_slow 0 ota
xcload_p_slow outp_slow 0 cap_cmim w=18.2u l=18.2u
xcload_n_slow outn_slow 0 cap_cmim w=18.2u l=18.2u

* OPERATING POINT
* The CMFB caps of the OTA float in its amplify state, and the operating point fails at the slow corners without a DC path.
* Every node gets 1 Tohm to ground, which carries 1 pA per volt.
.option rshunt=1e12
.nodeset v(xbias_fast.nbias)=0.3 v(xbias_fast.pbias)={vdd-0.5} v(xbias_fast.startup)=0 v(iota_fast)={vdd-0.5}
.nodeset v(xbias_slow.nbias)=0.3 v(xbias_slow.pbias)={vdd-0.5} v(xbias_slow.startup)=0 v(iota_slow)={vdd-0.5}

.control
set num_threads=1
save v(iota_fast) v(iota_slow) @n.xbias_fast.xmn_out.nsg13_lv_nmos[ids] @n.xbias_slow.xmn_out.nsg13_lv_nmos[ids]
save v(vdd_fast) @n.xbias_fast.xmp_diode.nsg13_lv_pmos[ids] @n.xbias_fast.xmp_mirror.nsg13_lv_pmos[ids] @n.xbias_fast.xmn_kick.nsg13_lv_nmos[ids] @n.xbias_slow.xmn_kick.nsg13_lv_nmos[ids]
save @n.xbias_fast.xmp_sense_lower.nsg13_lv_pmos[ids] @n.xbias_slow.xmp_sense_lower.nsg13_lv_pmos[ids]

* FINAL VALUE AT FULL SUPPLY
op
let ifinal = @n.xbias_fast.xmn_out.nsg13_lv_nmos[ids]
set ifinal_fast = "$&ifinal"
let ifinal = @n.xbias_slow.xmn_out.nsg13_lv_nmos[ids]
set ifinal_slow = "$&ifinal"
* an operating point stuck near zero current is no reference
let valid = (@n.xbias_fast.xmn_out.nsg13_lv_nmos[ids] gt 1u) * (@n.xbias_slow.xmn_out.nsg13_lv_nmos[ids] gt 1u)
set valid = "$&valid"
let ibias_op_ua = 1e6 * @n.xbias_fast.xmn_out.nsg13_lv_nmos[ids]
let branches = @n.xbias_fast.xmp_diode.nsg13_lv_pmos[ids] + @n.xbias_fast.xmp_mirror.nsg13_lv_pmos[ids] + @n.xbias_fast.xmp_sense_lower.nsg13_lv_pmos[ids]
let bias_power_uw = 1e6 * v(vdd_fast) * (abs(branches) + @n.xbias_fast.xmn_out.nsg13_lv_nmos[ids])
print ibias_op_ua bias_power_uw

* RAMP FROM ZERO
foreach ramp_us 1 100
  if $ramp_us lt 10
    tran 5n 21u 0 10n uic
    let current = @n.xbias_fast.xmn_out.nsg13_lv_nmos[ids]
    let error = abs(current / $ifinal_fast - 1)
    let kick = @n.xbias_fast.xmn_kick.nsg13_lv_nmos[ids]
    let sense = @n.xbias_fast.xmp_sense_lower.nsg13_lv_pmos[ids]
  else
    tran 5n 120u 0 10n uic
    let current = @n.xbias_slow.xmn_out.nsg13_lv_nmos[ids]
    let error = abs(current / $ifinal_slow - 1)
    let kick = @n.xbias_slow.xmn_kick.nsg13_lv_nmos[ids]
    let sense = @n.xbias_slow.xmp_sense_lower.nsg13_lv_pmos[ids]
  end
  let full = $ramp_us * 1u

  * last sample outside the 1% band after full supply
  echo "supply ramp of $ramp_us us"
  let last = length(time) - 1
  let outside = time * (error gt 0.01) * (time ge full)
  let settle_us = 1e6 * (vecmax(outside) - full)
  if settle_us lt 0
    let settle_us = 0
  end
  if (error[last] gt 0.01) or ($valid lt 0.5)
    echo "settle_us = nan"
  else
    print settle_us
  end
  let ibias_ua = 1e6 * current[last]
  let startup_branch_ua = 1e6 * abs(kick[last])
  let startup_sense_ua = 1e6 * abs(sense[last])
  print ibias_ua startup_branch_ua startup_sense_ua
end
.endc
.end
