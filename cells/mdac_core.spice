.subckt mdac_core outp outn sump sumn cs_p cs_n cf_p cf_n csh_p csh_n pn_p pn_n pnw_p pnw_n vcmi vcm iota phi1 phi1_b phi1e phi1e_b phi2 phi2_b cmfb_control cmfb_reference vdd vss

* AMPLIFIER
xamplifier sump sumn outp outn vcm iota phi1 phi1_b phi2 phi2_b cmfb_control cmfb_reference vdd vss ota

* CAPACITOR ARRAY
* Unit 31.25 fF is w = l = 4.51 um (1.5 fF/um2 and 40 aF/um of perimeter). Every unit is its own instance, so each draws its own mismatch.
xccs_p1 sump cs_p cap_cmim w=4.51u l=4.51u
xccs_p2 sump cs_p cap_cmim w=4.51u l=4.51u
xccs_p3 sump cs_p cap_cmim w=4.51u l=4.51u
xccs_p4 sump cs_p cap_cmim w=4.51u l=4.51u
xccs_p5 sump cs_p cap_cmim w=4.51u l=4.51u
xccs_p6 sump cs_p cap_cmim w=4.51u l=4.51u
xccs_p7 sump cs_p cap_cmim w=4.51u l=4.51u
xccs_p8 sump cs_p cap_cmim w=4.51u l=4.51u
xccs_p9 sump cs_p cap_cmim w=4.51u l=4.51u
xccs_p10 sump cs_p cap_cmim w=4.51u l=4.51u
xccs_p11 sump cs_p cap_cmim w=4.51u l=4.51u
xccs_p12 sump cs_p cap_cmim w=4.51u l=4.51u
xccs_p13 sump cs_p cap_cmim w=4.51u l=4.51u
xccs_p14 sump cs_p cap_cmim w=4.51u l=4.51u
xccs_p15 sump cs_p cap_cmim w=4.51u l=4.51u
xccs_p16 sump cs_p cap_cmim w=4.51u l=4.51u
xccf_p1 sump cf_p cap_cmim w=4.51u l=4.51u
xccf_p2 sump cf_p cap_cmim w=4.51u l=4.51u
xccf_p3 sump cf_p cap_cmim w=4.51u l=4.51u
xccf_p4 sump cf_p cap_cmim w=4.51u l=4.51u
xccf_p5 sump cf_p cap_cmim w=4.51u l=4.51u
xccf_p6 sump cf_p cap_cmim w=4.51u l=4.51u
xccf_p7 sump cf_p cap_cmim w=4.51u l=4.51u
xccf_p8 sump cf_p cap_cmim w=4.51u l=4.51u
xccf_p9 sump cf_p cap_cmim w=4.51u l=4.51u
xccf_p10 sump cf_p cap_cmim w=4.51u l=4.51u
xccf_p11 sump cf_p cap_cmim w=4.51u l=4.51u
xccf_p12 sump cf_p cap_cmim w=4.51u l=4.51u
xccf_p13 sump cf_p cap_cmim w=4.51u l=4.51u
xccf_p14 sump cf_p cap_cmim w=4.51u l=4.51u
xccf_p15 sump cf_p cap_cmim w=4.51u l=4.51u
xccf_p16 sump cf_p cap_cmim w=4.51u l=4.51u
xccsh_p1 sump csh_p cap_cmim w=4.51u l=4.51u
xccsh_p2 sump csh_p cap_cmim w=4.51u l=4.51u
xccsh_p3 sump csh_p cap_cmim w=4.51u l=4.51u
xccsh_p4 sump csh_p cap_cmim w=4.51u l=4.51u
xccsh_p5 sump csh_p cap_cmim w=4.51u l=4.51u
xccsh_p6 sump csh_p cap_cmim w=4.51u l=4.51u
xccsh_p7 sump csh_p cap_cmim w=4.51u l=4.51u
xccsh_p8 sump csh_p cap_cmim w=4.51u l=4.51u
xccsh_p9 sump csh_p cap_cmim w=4.51u l=4.51u
xccsh_p10 sump csh_p cap_cmim w=4.51u l=4.51u
xccsh_p11 sump csh_p cap_cmim w=4.51u l=4.51u
xccsh_p12 sump csh_p cap_cmim w=4.51u l=4.51u
xccsh_p13 sump csh_p cap_cmim w=4.51u l=4.51u
xccsh_p14 sump csh_p cap_cmim w=4.51u l=4.51u
xccsh_p15 sump csh_p cap_cmim w=4.51u l=4.51u
xccsh_p16 sump csh_p cap_cmim w=4.51u l=4.51u
xcpn_p1 sump pn_p cap_cmim w=4.51u l=4.51u
xcpn_p2 sump pn_p cap_cmim w=4.51u l=4.51u
xcpnw_p1 sump pnw_p cap_cmim w=4.51u l=4.51u
xccs_n1 sumn cs_n cap_cmim w=4.51u l=4.51u
xccs_n2 sumn cs_n cap_cmim w=4.51u l=4.51u
xccs_n3 sumn cs_n cap_cmim w=4.51u l=4.51u
xccs_n4 sumn cs_n cap_cmim w=4.51u l=4.51u
xccs_n5 sumn cs_n cap_cmim w=4.51u l=4.51u
xccs_n6 sumn cs_n cap_cmim w=4.51u l=4.51u
xccs_n7 sumn cs_n cap_cmim w=4.51u l=4.51u
xccs_n8 sumn cs_n cap_cmim w=4.51u l=4.51u
xccs_n9 sumn cs_n cap_cmim w=4.51u l=4.51u
xccs_n10 sumn cs_n cap_cmim w=4.51u l=4.51u
xccs_n11 sumn cs_n cap_cmim w=4.51u l=4.51u
xccs_n12 sumn cs_n cap_cmim w=4.51u l=4.51u
xccs_n13 sumn cs_n cap_cmim w=4.51u l=4.51u
xccs_n14 sumn cs_n cap_cmim w=4.51u l=4.51u
xccs_n15 sumn cs_n cap_cmim w=4.51u l=4.51u
xccs_n16 sumn cs_n cap_cmim w=4.51u l=4.51u
xccf_n1 sumn cf_n cap_cmim w=4.51u l=4.51u
xccf_n2 sumn cf_n cap_cmim w=4.51u l=4.51u
xccf_n3 sumn cf_n cap_cmim w=4.51u l=4.51u
xccf_n4 sumn cf_n cap_cmim w=4.51u l=4.51u
xccf_n5 sumn cf_n cap_cmim w=4.51u l=4.51u
xccf_n6 sumn cf_n cap_cmim w=4.51u l=4.51u
xccf_n7 sumn cf_n cap_cmim w=4.51u l=4.51u
xccf_n8 sumn cf_n cap_cmim w=4.51u l=4.51u
xccf_n9 sumn cf_n cap_cmim w=4.51u l=4.51u
xccf_n10 sumn cf_n cap_cmim w=4.51u l=4.51u
xccf_n11 sumn cf_n cap_cmim w=4.51u l=4.51u
xccf_n12 sumn cf_n cap_cmim w=4.51u l=4.51u
xccf_n13 sumn cf_n cap_cmim w=4.51u l=4.51u
xccf_n14 sumn cf_n cap_cmim w=4.51u l=4.51u
xccf_n15 sumn cf_n cap_cmim w=4.51u l=4.51u
xccf_n16 sumn cf_n cap_cmim w=4.51u l=4.51u
xccsh_n1 sumn csh_n cap_cmim w=4.51u l=4.51u
xccsh_n2 sumn csh_n cap_cmim w=4.51u l=4.51u
xccsh_n3 sumn csh_n cap_cmim w=4.51u l=4.51u
xccsh_n4 sumn csh_n cap_cmim w=4.51u l=4.51u
xccsh_n5 sumn csh_n cap_cmim w=4.51u l=4.51u
xccsh_n6 sumn csh_n cap_cmim w=4.51u l=4.51u
xccsh_n7 sumn csh_n cap_cmim w=4.51u l=4.51u
xccsh_n8 sumn csh_n cap_cmim w=4.51u l=4.51u
xccsh_n9 sumn csh_n cap_cmim w=4.51u l=4.51u
xccsh_n10 sumn csh_n cap_cmim w=4.51u l=4.51u
xccsh_n11 sumn csh_n cap_cmim w=4.51u l=4.51u
xccsh_n12 sumn csh_n cap_cmim w=4.51u l=4.51u
xccsh_n13 sumn csh_n cap_cmim w=4.51u l=4.51u
xccsh_n14 sumn csh_n cap_cmim w=4.51u l=4.51u
xccsh_n15 sumn csh_n cap_cmim w=4.51u l=4.51u
xccsh_n16 sumn csh_n cap_cmim w=4.51u l=4.51u
xcpn_n1 sumn pn_n cap_cmim w=4.51u l=4.51u
xcpn_n2 sumn pn_n cap_cmim w=4.51u l=4.51u
xcpnw_n1 sumn pnw_n cap_cmim w=4.51u l=4.51u

* SWITCHES
* phi1e_b is not used: at vcmi = 0.3 V a PMOS half would add capacitance to the summing node and no conductance.
xntop_p sump phi1e vcmi vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; top plate to vcmi, 290 Ohm at slow_cold
xntop_n sumn phi1e vcmi vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xnflip_p cf_p phi2 outp vss sg13_lv_nmos w=76u l=0.13u ng=8 as=17.29p ad=14.44p ps=98.64u pd=79.04u ; with the PMOS, 367 Ohm at worst (0.56 V, slow_cold)
xpflip_p cf_p phi2_b outp vdd sg13_lv_pmos w=152u l=0.13u ng=16 as=31.73p ad=28.88p ps=177.7u pd=158.1u ; twice the NMOS, carries the upper half of the swing
xnflip_n cf_n phi2 outn vss sg13_lv_nmos w=76u l=0.13u ng=8 as=17.29p ad=14.44p ps=98.64u pd=79.04u
xpflip_n cf_n phi2_b outn vdd sg13_lv_pmos w=152u l=0.13u ng=16 as=31.73p ad=28.88p ps=177.7u pd=158.1u
* The outputs are shorted in phi1 rather than tied to vcm, which keeps the common mode under the CMFB and starts phi2 from its level.
xnreset_out outp phi1 outn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; a few kOhm is enough to empty the residue within phi1
xpreset_out outp phi1_b outn vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
.ends mdac_core
