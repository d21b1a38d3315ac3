* REFERENCES
* As in the stage fixture; the open switches' far sides sit on them.
vreference_p reference_p 0 {vcm+vref/2}
rreference_p reference_p vrefp 5
vreference_n reference_n 0 {vcm-vref/2}
rreference_n reference_n vrefn 5

* SWITCH CONTROLS AT MID CODE
* D = S = 0 with the PN and wide PN units on vcm: the mid gates closed, the others open. Each control
* is held through 1 kOhm, about the on-resistance of the decoder's drivers.
vcontrol_high control_high 0 {vdd}
vcontrol_low control_low 0 0
rdac_pos control_low dac_pos 1k
rdac_pos_b control_high dac_pos_b 1k
rdac_mid control_high dac_mid 1k
rdac_mid_b control_low dac_mid_b 1k
rdac_neg control_low dac_neg 1k
rdac_neg_b control_high dac_neg_b 1k
rshift_pos control_low shift_pos 1k
rshift_pos_b control_high shift_pos_b 1k
rshift_mid control_high shift_mid 1k
rshift_mid_b control_low shift_mid_b 1k
rshift_neg control_low shift_neg 1k
rshift_neg_b control_high shift_neg_b 1k
rpn_pos control_low pn_pos 1k
rpn_pos_b control_high pn_pos_b 1k
rpn_mid control_high pn_mid 1k
rpn_mid_b control_low pn_mid_b 1k
rpn_neg control_low pn_neg 1k
rpn_neg_b control_high pn_neg_b 1k
rwide_pos control_low wide_pos 1k
rwide_pos_b control_high wide_pos_b 1k
rwide_mid control_high wide_mid 1k
rwide_mid_b control_low wide_mid_b 1k
rwide_neg control_low wide_neg 1k
rwide_neg_b control_high wide_neg_b 1k

* SUB-DAC SWITCHES
xdac_pos_pn cs_p dac_pos vrefp 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdac_pos_pp cs_p dac_pos_b vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xdac_pos_nn cs_n dac_pos vrefn 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdac_pos_np cs_n dac_pos_b vrefn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdac_neg_pn cs_p dac_neg vrefn 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdac_neg_pp cs_p dac_neg_b vrefn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdac_neg_nn cs_n dac_neg vrefp 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdac_neg_np cs_n dac_neg_b vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xdac_mid_pn cs_p dac_mid vcm 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xdac_mid_pp cs_p dac_mid_b vcm vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xdac_mid_nn cs_n dac_mid vcm 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xdac_mid_np cs_n dac_mid_b vcm vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* SHIFT SWITCHES
xshift_pos_pn csh_p shift_pos vrefp 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshift_pos_pp csh_p shift_pos_b vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xshift_pos_nn csh_n shift_pos vrefn 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xshift_pos_np csh_n shift_pos_b vrefn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshift_neg_pn csh_p shift_neg vrefn 0 sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xshift_neg_pp csh_p shift_neg_b vrefn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshift_neg_nn csh_n shift_neg vrefp 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshift_neg_np csh_n shift_neg_b vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xshift_mid_pn csh_p shift_mid vcm 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xshift_mid_pp csh_p shift_mid_b vcm vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u
xshift_mid_nn csh_n shift_mid vcm 0 sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xshift_mid_np csh_n shift_mid_b vcm vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* PN SWITCHES
xpn_pos_pn pn_p pn_pos vrefn 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpn_pos_pp pn_p pn_pos_b vrefn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpn_pos_nn pn_n pn_pos vrefp 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpn_pos_np pn_n pn_pos_b vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpn_neg_pn pn_p pn_neg vrefp 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpn_neg_pp pn_p pn_neg_b vrefp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpn_neg_nn pn_n pn_neg vrefn 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpn_neg_np pn_n pn_neg_b vrefn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpn_mid_pn pn_p pn_mid vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpn_mid_pp pn_p pn_mid_b vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpn_mid_nn pn_n pn_mid vcm 0 sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpn_mid_np pn_n pn_mid_b vcm vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xwide_pos_pn pnw_p wide_pos vrefn 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xwide_pos_pp pnw_p wide_pos_b vrefn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xwide_pos_nn pnw_n wide_pos vrefp 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xwide_pos_np pnw_n wide_pos_b vrefp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwide_neg_pn pnw_p wide_neg vrefp 0 sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xwide_neg_pp pnw_p wide_neg_b vrefp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwide_neg_nn pnw_n wide_neg vrefn 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xwide_neg_np pnw_n wide_neg_b vrefn vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
xwide_mid_pn pnw_p wide_mid vcm 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwide_mid_pp pnw_p wide_mid_b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xwide_mid_nn pnw_n wide_mid vcm 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xwide_mid_np pnw_n wide_mid_b vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* WIRE LOADS
* The stage's estimates for the nets that it shares with the core.
xw_cs_p cs_p 0 cparasitic c=10f
xw_cs_n cs_n 0 cparasitic c=10f
xw_cf_p cf_p 0 cparasitic c=10f
xw_cf_n cf_n 0 cparasitic c=10f
xw_csh_p csh_p 0 cparasitic c=8f
xw_csh_n csh_n 0 cparasitic c=8f
xw_pn_p pn_p 0 cparasitic c=4f
xw_pn_n pn_n 0 cparasitic c=4f
xw_pnw_p pnw_p 0 cparasitic c=4f
xw_pnw_n pnw_n 0 cparasitic c=4f
xw_vrefp vrefp 0 cparasitic c=20f
xw_vrefn vrefn 0 cparasitic c=20f
xw_vcm vcm 0 cparasitic c=20f
xw_outp outp 0 cparasitic c=15f
xw_outn outn 0 cparasitic c=15f
xw_iota iota 0 cparasitic c=5f
xw_vcmi vcmi 0 cparasitic c=10f
