.subckt ota inp inn outp outn vcm iota phi1 phi1_b phi2 phi2_b control reference vdd vss

* BIAS
xpdiode iota iota vdd vdd sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u ; two mirror units take the 20 uA of iota
xpbias_n bias_feed iota vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; mirror unit, gm/ID 12 at L 0.5 um, 1.63 uA/um (mos_typ)
* The feed copies the input pair at vcm/2 = vcmi. The unit above it then sees the VSD of the tail, and the loads get the tail's own ratio.
xpfeed bias_n divider_middle bias_feed bias_feed sg13_lv_pmos w=9.333u l=0.3u ng=1 as=3.173p ad=3.173p ps=19.35u pd=19.35u ; input pair density at 10 uA
* Each load-unit reference sits under a cascode copy and sees the same 0.2 V of VDS as the loads it sets.
xncascode_bias_n bias_n bias_cascode_n bias_n_low vss sg13_lv_nmos w=5.4u l=1u ng=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u ; cascode density at 10 uA
xnbias bias_n_low bias_n vss vss sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; load unit, gm/ID 12 at L 1 um, 3.42 uA/um (mos_typ)
xpbias_cascode bias_cascode_n iota vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u ; mirror unit
xncascode_bias bias_cascode_n bias_cascode_n cascode_mid vss sg13_lv_nmos w=5.4u l=1u ng=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u ; cascode density at 10 uA
xncascode_bottom cascode_mid bias_cascode_n vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; triode, sets 0.15 to 0.2 V under the cascodes

* The PMOS cascode gate sits at vcm/4 to leave the input pair about vcmi - vcm/4 = 0.15 V of VSD at every corner.
xrdivider1 vcm divider_upper vss rppd w=0.5u l=48u b=0 ; 25 kOhm, 6 uA from vcm
xrdivider2 divider_upper divider_middle vss rppd w=0.5u l=48u b=0
xrdivider3 divider_middle bias_cascode_p vss rppd w=0.5u l=48u b=0
xrdivider4 bias_cascode_p vss vss rppd w=0.5u l=48u b=0
xcdecouple_cascode bias_cascode_p vss cap_cmim w=8.15u l=8.15u ; 0.1 pF

* FIRST STAGE
xptail tail iota vdd vdd sg13_lv_pmos w=84u l=0.5u ng=14 as=17.76p ad=15.96p ps=101.9u pd=89.32u ; 14 units, 140 uA
xpinput_p pair_p inn tail tail sg13_lv_pmos w=65.33u l=0.3u ng=8 as=14.86p ad=12.41p ps=85.31u pd=68.37u ; gm/ID 15 at L 0.3 um, 1.07 uA/um (mos_slow_hot), 0.89 mS at the slow_hot bias
xpinput_n pair_n inp tail tail sg13_lv_pmos w=65.33u l=0.3u ng=8 as=14.86p ad=12.41p ps=85.31u pd=68.37u ; bulk on the tail to avoid body effect at 0.3 V input
xpcascode_p first_p bias_cascode_p pair_p pair_p sg13_lv_pmos w=112u l=0.5u ng=8 as=25.48p ad=21.28p ps=143.6u pd=115u ; gm/ID 17 at L 0.5 um (mos_typ), near the pair so VSG tracks
xpcascode_n first_n bias_cascode_p pair_n pair_n sg13_lv_pmos w=112u l=0.5u ng=8 as=25.48p ad=21.28p ps=143.6u pd=115u
xncascode_p first_p bias_cascode_n load_p vss sg13_lv_nmos w=37.33u l=1u ng=4 as=9.893p ad=7.093p ps=58.12u pd=38.85u ; gm/ID 15 at L 1 um, 1.88 uA/um (mos_typ)
xncascode_n first_n bias_cascode_n load_n vss sg13_lv_nmos w=37.33u l=1u ng=4 as=9.893p ad=7.093p ps=58.12u pd=38.85u
xnfixed_p load_p bias_n vss vss sg13_lv_nmos w=15u l=1u ng=5 as=3.3p ad=3.3p ps=20.2u pd=20.2u ; 5 load units, 50 uA
xnfixed_n load_n bias_n vss vss sg13_lv_nmos w=15u l=1u ng=5 as=3.3p ad=3.3p ps=20.2u pd=20.2u
xncontrol_p load_p load_control vss vss sg13_lv_nmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u ; two load units, 20 uA under common-mode control
xncontrol_n load_n load_control vss vss sg13_lv_nmos w=6u l=1u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xnreset_first first_p phi1 first_n vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; small, the Miller nodes only need to meet in phi1

* SECOND STAGE
xndrive_p drive_p first_p vss vss sg13_lv_nmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; gm/ID 15 at L 0.5 um, 3.1 uA/um (mos_typ), 1.5 mS
xndrive_n drive_n first_n vss vss sg13_lv_nmos w=32u l=0.5u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xncascode_out_p outp bias_cascode_n drive_p vss sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u ; gm/ID 15 at L 0.5 um (mos_typ), leaves 0.13 to 0.17 V on the drive
xncascode_out_n outn bias_cascode_n drive_n vss sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xpload_p outp iota vdd vdd sg13_lv_pmos w=60u l=0.5u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u ; 10 units, 100 uA
xpload_n outn iota vdd vdd sg13_lv_pmos w=60u l=0.5u ng=10 as=13.2p ad=11.4p ps=76.4u pd=63.8u

* MILLER COMPENSATION
xrzero_p first_p comp_p vss rppd w=1u l=8u b=0 ; 2.1 kOhm, three times 1/gm2, puts the zero near 120 MHz in the left half plane
xrzero_n first_n comp_n vss rppd w=1u l=8u b=0
xccomp_p comp_p outp cap_cmim w=24.6u l=24.6u ; 0.91 pF
xccomp_n comp_n outn cap_cmim w=24.6u l=24.6u

* COMMON-MODE FEEDBACK
* control follows the output common mode through the sense caps. The refresh caps take vcm - reference in phi2
* and share it with the sense caps in phi1, which is also when the outputs are shorted.
xcsense_p control outp cap_cmim w=6.35u l=6.35u ; 62 fF
xcsense_n control outn cap_cmim w=6.35u l=6.35u
xcrefresh_p refresh_control_p refresh_output_p cap_cmim w=18.1u l=18.1u ; 0.5 pF, eight sense caps, so each phi1 removes 8/9 of the CM error and a start takes three cycles
xcrefresh_n refresh_control_n refresh_output_n cap_cmim w=18.1u l=18.1u
xnshare_output_p refresh_output_p phi1 outp vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; minimum pair, 0.13 pF settles in a few ns
xpshare_output_p refresh_output_p phi1_b outp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnrefresh_output_p refresh_output_p phi2 vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprefresh_output_p refresh_output_p phi2_b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnshare_control_p refresh_control_p phi1 control vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpshare_control_p refresh_control_p phi1_b control vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnrefresh_control_p refresh_control_p phi2 reference vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprefresh_control_p refresh_control_p phi2_b reference vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnshare_output_n refresh_output_n phi1 outn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpshare_output_n refresh_output_n phi1_b outn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnrefresh_output_n refresh_output_n phi2 vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprefresh_output_n refresh_output_n phi2_b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnshare_control_n refresh_control_n phi1 control vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpshare_control_n refresh_control_n phi1_b control vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xnrefresh_control_n refresh_control_n phi2 reference vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprefresh_control_n refresh_control_n phi2_b reference vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpreplica load_control control vdd vdd sg13_lv_pmos w=4.5u l=1u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u ; gm/ID 8 at L 1 um, 2.2 uA/um (mos_typ), sets the CM loop gain
xncascode_control load_control bias_cascode_n control_low vss sg13_lv_nmos w=5.4u l=1u ng=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u ; cascode density at 10 uA
xndiode_control control_low load_control vss vss sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; load unit
xpreference reference reference vdd vdd sg13_lv_pmos w=4.5u l=1u ng=1 as=1.53p ad=1.53p ps=9.68u pd=9.68u ; copy of the replica at its nominal 10 uA
xncascode_reference reference bias_cascode_n reference_low vss sg13_lv_nmos w=5.4u l=1u ng=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u ; cascode density at 10 uA
xnsink_reference reference_low bias_n vss vss sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; load unit
.ends ota
