.subckt stage vinp vinn clk vrefp vrefn vcm pn pn_en pn_wide voutp voutn phi2e t0 t1 t2 t3 vdd vss

* SUPPLY DECOUPLING
* A gate capacitor carries the stage's own switching current at each clock edge. Without it the
* whole-stage transient at reltol 1e-3 stops with 'timestep too small' on vdd where phi2 and its
* switches turn on.
xsupply_decouple vss vdd vss vss sg13_lv_nmos w=500u l=2u ng=50 as=55p ad=55p ps=620u pd=620u ; about 16 pF in 1000 um2, ten times a MIM's density

* CLOCKS AND BIAS
xclockgen clk phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e strobe clear vdd vss clockgen
xbias iota vcmi vcm vdd vss bias

* INPUT SAMPLING
xsample_p vinp cs_p cf_p plate0_p plate1_p plate2_p plate3_p phi1 phi1_b vdd vss bootstrap
xsample_n vinn cs_n cf_n plate0_n plate1_n plate2_n plate3_n phi1 phi1_b vdd vss bootstrap

* MDAC CORE
xcore voutp voutn sump sumn cs_p cs_n cf_p cf_n csh_p csh_n pn_p pn_n pnw_p pnw_n vcmi vcm iota
+ phi1 phi1_b phi1e phi1e_b phi2 phi2_b cmfb_control cmfb_reference vdd vss mdac_core

* COMPARATORS
xladder vrefp vrefn tap_p3 tap_p1 tap_m1 tap_m3 vss ladder
xcompare0 plate0_p plate0_n tap_m3 tap_p3 vcm phi2 phi2_b strobe clear t0 t0_b ready0 vdd vss comparator
xcompare1 plate1_p plate1_n tap_m1 tap_p1 vcm phi2 phi2_b strobe clear t1 t1_b ready1 vdd vss comparator
xcompare2 plate2_p plate2_n tap_p1 tap_m1 vcm phi2 phi2_b strobe clear t2 t2_b ready2 vdd vss comparator
xcompare3 plate3_p plate3_n tap_p3 tap_m3 vcm phi2 phi2_b strobe clear t3 t3_b ready3 vdd vss comparator

* DECODER
xdecoder t0 t1 t2 t3 t0_b t1_b t2_b t3_b phi2 phi1e phi1e_b pn pn_en pn_wide
+ dac_pos dac_pos_b dac_mid dac_mid_b dac_neg dac_neg_b
+ shift_pos shift_pos_b shift_mid shift_mid_b shift_neg shift_neg_b
+ pn_pos pn_pos_b pn_mid pn_mid_b pn_neg pn_neg_b
+ wide_pos wide_pos_b wide_mid wide_mid_b wide_neg wide_neg_b vdd vss decoder

* SUB-DAC SWITCHES
* Transmission gates: vrefp passes through the PMOS, vrefn through the NMOS, vcm through both at mid rail,
* where slow_cold at 1.08 V leaves about 0.1 V of overdrive, so the vcm gates are the widest.
xdac_pos_pn cs_p dac_pos vrefp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; vrefp side aid, weak at 0.85 V
xdac_pos_pp cs_p dac_pos_b vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 0.5 pF in 0.5 ns, about 200 ohm at slow_cold
xdac_pos_nn cs_n dac_pos vrefn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 0.35 V leaves 0.7 V of drive
xdac_pos_np cs_n dac_pos_b vrefn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdac_neg_pn cs_p dac_neg vrefn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdac_neg_pp cs_p dac_neg_b vrefn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdac_neg_nn cs_n dac_neg vrefp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdac_neg_np cs_n dac_neg_b vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xdac_mid_pn cs_p dac_mid vcm vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; mid rail, both devices near threshold at slow_cold
xdac_mid_pp cs_p dac_mid_b vcm vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xdac_mid_nn cs_n dac_mid vcm vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xdac_mid_np cs_n dac_mid_b vcm vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* SHIFT SWITCHES
* Csh samples vcm through the mid gates, which stay closed whenever no shift is chosen.
xshift_pos_pn csh_p shift_pos vrefp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same load as Cs
xshift_pos_pp csh_p shift_pos_b vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xshift_pos_nn csh_n shift_pos vrefn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xshift_pos_np csh_n shift_pos_b vrefn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshift_neg_pn csh_p shift_neg vrefn vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xshift_neg_pp csh_p shift_neg_b vrefn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshift_neg_nn csh_n shift_neg vrefp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshift_neg_np csh_n shift_neg_b vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xshift_mid_pn csh_p shift_mid vcm vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xshift_mid_pp csh_p shift_mid_b vcm vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xshift_mid_nn csh_n shift_mid vcm vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xshift_mid_np csh_n shift_mid_b vcm vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* PN SWITCHES
* P = +1 puts vrefn on the p side, which adds +Vref/8 to the residue.
xpn_pos_pn pn_p pn_pos vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 62.5 fF, an eighth of the DAC load
xpn_pos_pp pn_p pn_pos_b vrefn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpn_pos_nn pn_n pn_pos vrefp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpn_pos_np pn_n pn_pos_b vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpn_neg_pn pn_p pn_neg vrefp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpn_neg_pp pn_p pn_neg_b vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpn_neg_nn pn_n pn_neg vrefn vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpn_neg_np pn_n pn_neg_b vrefn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpn_mid_pn pn_p pn_mid vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpn_mid_pp pn_p pn_mid_b vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpn_mid_nn pn_n pn_mid vcm vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpn_mid_np pn_n pn_mid_b vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xwide_pos_pn pnw_p wide_pos vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 31 fF, half of the PN pair
xwide_pos_pp pnw_p wide_pos_b vrefn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xwide_pos_nn pnw_n wide_pos vrefp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xwide_pos_np pnw_n wide_pos_b vrefp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwide_neg_pn pnw_p wide_neg vrefp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xwide_neg_pp pnw_p wide_neg_b vrefp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwide_neg_nn pnw_n wide_neg vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xwide_neg_np pnw_n wide_neg_b vrefn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xwide_mid_pn pnw_p wide_mid vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwide_mid_pp pnw_p wide_mid_b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwide_mid_nn pnw_n wide_mid vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwide_mid_np pnw_n wide_mid_b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE LOADS
xw_vinp vinp vss cparasitic c=30f ; input pin to the bootstrap, about 200 um
xw_vinn vinn vss cparasitic c=30f
xw_plate0_p plate0_p vss cparasitic c=5f ; input switch to each comparator plate, about 50 um
xw_plate1_p plate1_p vss cparasitic c=5f
xw_plate2_p plate2_p vss cparasitic c=5f
xw_plate3_p plate3_p vss cparasitic c=5f
xw_plate0_n plate0_n vss cparasitic c=5f
xw_plate1_n plate1_n vss cparasitic c=5f
xw_plate2_n plate2_n vss cparasitic c=5f
xw_plate3_n plate3_n vss cparasitic c=5f
xw_cs_p cs_p vss cparasitic c=10f
xw_cs_n cs_n vss cparasitic c=10f
xw_cf_p cf_p vss cparasitic c=10f
xw_cf_n cf_n vss cparasitic c=10f
xw_csh_p csh_p vss cparasitic c=8f
xw_csh_n csh_n vss cparasitic c=8f
xw_pn_p pn_p vss cparasitic c=4f
xw_pn_n pn_n vss cparasitic c=4f
xw_pnw_p pnw_p vss cparasitic c=4f
xw_pnw_n pnw_n vss cparasitic c=4f
xw_vrefp vrefp vss cparasitic c=20f
xw_vrefn vrefn vss cparasitic c=20f
xw_vcm vcm vss cparasitic c=20f
xw_voutp voutp vss cparasitic c=15f ; output to the next stage
xw_voutn voutn vss cparasitic c=15f
xw_t0 t0 vss cparasitic c=5f
xw_t1 t1 vss cparasitic c=5f
xw_t2 t2 vss cparasitic c=5f
xw_t3 t3 vss cparasitic c=5f
xw_iota iota vss cparasitic c=5f
xw_vcmi vcmi vss cparasitic c=10f
.ends stage
