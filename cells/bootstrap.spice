.subckt bootstrap vin outs outf plate0 plate1 plate2 plate3 phi1 phi1_b vdd vss

* SAMPLING SWITCHES
* Every device that passes the input has L 0.3 um or more. When the gate falls below vin + Vt the channel is no longer inverted
* and the gate-bulk voltage is vin + Vt, so the lower threshold of the longer channel keeps it under 1.32 V at vin = 0.9 V.
xmn_sample vin gate outs vss sg13_lv_nmos w=10u l=0.32u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; VGS 0.41 V at L 0.3 um against 0.52 V at L 0.13 um, gm/ID 18 (mos_slow_cold), about 170 ohm at 0.85 V
xmn_feedback vin gate outf vss sg13_lv_nmos w=10u l=0.32u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u ; same as xmn_sample, so Cs and Cf track alike

* COMPARATOR PLATE SWITCHES
* The four comparator plates of this side track through the same boosted gate, so they follow the input as fast as
* Cs and Cf do at every level. Their gates take 47 to 100 fF from the boost.
xmn_plate0 vin gate plate0 vss sg13_lv_nmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; plate time constant 0.86 to 0.88 of xmn_sample's at slow_cold, 4 um gave 1.38
xmn_plate1 vin gate plate1 vss sg13_lv_nmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmn_plate2 vin gate plate2 vss sg13_lv_nmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmn_plate3 vin gate plate3 vss sg13_lv_nmos w=6u l=0.3u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u

* BOOST CAPACITOR
xc_boost top bottom cap_cmim w=21.6u l=21.6u ; 0.7 pF, boost 0.84 to 0.88 of vdd over the corners
xmn_ground bottom phi1_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp_charge vdd gate top top sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; gated by the boosted gate, so it opens by itself in track

* INPUT TO THE BOTTOM PLATE
* The transmission gate opens on the phi1 edge, before the boosted gate has fallen. Otherwise xmn_input and xmn_ground
* conduct together for about a nanosecond as track ends and pull the input line down by 90 mV.
xmn_input_gate vin phi1 input vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; a narrower one lets the bottom plate dip below ground at low input
xmp_input_gate vin phi1_b input vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn_input input gate bottom vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmn_input_hold vin phi1_b input vss sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; keeps input off ground while open, so xmp_input_gate sees at most vdd - vin

* GATE DRIVE
xmp_connect gate connect top top sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmp_release connect gate vdd vdd sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weaker than xmn_follow, which takes connect over as the gate rises
xmn_follow_cascode connect vdd follow vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; keeps kicks on connect off xmn_follow
xmn_follow follow gate bottom vss sg13_lv_nmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; turns xmp_connect on only once xmn_input conducts
* A weak direct pull-down helps at the slow corners, where the precharged gate leaves xmn_follow barely above threshold.
xmn_start follow phi1 bottom vss sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* GATE PRECHARGE AND DISCHARGE
* The gate is first charged from vdd through the cascode, so xmn_input holds the bottom plate before the boost capacitor is connected.
* It is discharged into the bottom plate, not into vss, so the current that leaves the top plate does not push the bottom plate below ground.
xmn_cascode gate vdd discharge vss sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; keeps gate minus discharge near the boost as the gate falls
xmn_precharge vdd phi1 discharge vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xc_compensate phi1 discharge cap_cmim w=1.14u l=1.14u ; smallest MIM the rules allow, cancels the clock kick of xmn_discharge, so the gate does not dip below ground as track starts
xmn_discharge discharge phi1_b bottom vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRING
xw_gate gate vss cparasitic c=4f
xw_top top vss cparasitic c=2f
xw_bottom bottom vss cparasitic c=2f
xw_connect connect vss cparasitic c=1f
xw_follow follow vss cparasitic c=0.5f
xw_input input vss cparasitic c=1f
xw_discharge discharge vss cparasitic c=1f
xw_outs outs vss cparasitic c=5f
xw_outf outf vss cparasitic c=5f
.ends bootstrap
