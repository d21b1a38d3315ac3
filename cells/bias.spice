.subckt bias iota vcmi vcm vdd vss

* CONSTANT-GM CORE
xmn_diode nbias nbias vss vss sg13_lv_nmos w=8.6u l=2u ng=1 as=2.924p ad=2.924p ps=17.88u pd=17.88u ; gm/ID 14 at L 2 um, 1.16 uA/um for 10 uA (mos_typ)
xmn_wide pbias nbias degen vss sg13_lv_nmos w=34.4u l=2u ng=4 as=9.116p ad=6.536p ps=53.72u pd=35.92u ; four times xmn_diode, so gm = 1/R
xmp_mirror nbias pbias vdd vdd sg13_lv_pmos w=15u l=2u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u ; gm/ID 10 at L 2 um, 0.67 uA/um (mos_typ), gain 220
xmp_diode pbias pbias vdd vdd sg13_lv_pmos w=15u l=2u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u ; matched to xmp_mirror
xr_degen degen vss vss rppd w=1u l=33u b=0 ; sets gm of xmn_diode near 140 uS at typ
xc_nbias nbias vss cap_cmim w=36u l=36u ; 2 pF holds the mirror gates against kicks from the OTA and the supply
xc_pbias vdd pbias cap_cmim w=36u l=36u ; 2 pF keeps the PMOS gates on vdd during supply steps

* OUTPUT MIRROR
xmn_out iota nbias vss vss sg13_lv_nmos w=16.4u l=2u ng=2 as=5.576p ad=3.116p ps=34.16u pd=17.16u ; 1.9 times xmn_diode, since the OTA diode holds iota near 0.7 V and channel-length modulation adds 5% (gain 41 at L 2 um, mos_typ)

* START-UP
xmp_sense_upper sense_stack vss vdd vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; weak pull-up stacked twice, about 0.3 uA
xmp_sense_lower startup vss sense_stack vdd sg13_lv_pmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmn_sense startup nbias vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2.3 uA when the core runs, overrides xmp_sense
xmn_kick pbias startup nbias vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; joins the two diodes while the core is off

* COMMON MODE FOR THE SUMMING NODES
* vcmi is common to both summing nodes, so its step at each reset is common mode and only has to settle
* well inside the track phase. The divider is sized for that instead of a large capacitor.
xr_upper vcm vcmi vss rppd w=1u l=38.5u b=0 ; 10 kohm, 30 uA from vcm, 5 kohm seen from vcmi
xr_lower vcmi vss vss rppd w=1u l=38.5u b=0 ; matched to xr_upper for vcm/2
xc_vcmi vcmi vss cap_cmim w=36u l=36u ; 2 pF, about 29 ns with the 3.8 pF of the summing nodes during reset

* WIRING
xw_nbias nbias vss cparasitic c=3f
xw_pbias pbias vss cparasitic c=3f
xw_degen degen vss cparasitic c=2f
xw_startup startup vss cparasitic c=1f
xw_sense_stack sense_stack vss cparasitic c=0.5f
xw_iota iota vss cparasitic c=10f
xw_vcmi vcmi vss cparasitic c=10f
.ends bias
