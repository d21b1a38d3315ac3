.subckt comparator plate_p plate_n tapp tapn vcm phi2 phi2_b strobe clear out out_b ready vdd vss

* THRESHOLD CAPACITORS
* Top plates carry the StrongARM gates, bottom plates the switched side.
xcap_p gate_p plate_p cap_cmim w=10u l=10u ; 152 fF against 14 fF of gate load, 8% loss of input step
xcap_n gate_n plate_n cap_cmim w=10u l=10u
* The plates float while the StrongARM decides. Their own capacitance takes up the kickback and the plate
* switches' pedestal, which grows with the input.
xplate_p plate_p vss cap_cmim w=11.5u l=11.5u ; 200 fF, tracks at 0.83 to 0.91 of the MDAC sampler's time constant through the 6 um plate switch
xplate_n plate_n vss cap_cmim w=11.5u l=11.5u

* GATE RESET TO VCM IN PHI2
xreset_pn gate_p phi2 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; 25 kohm at vcm (mos_ss), 11 time constants in phi2
xreset_pp gate_p phi2_b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xreset_nn gate_n phi2 vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreset_np gate_n phi2_b vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PLATES TO THE LADDER TAPS
xtap_pn plate_p sample tapp vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 10 kohm at 0.54 V (mos_ss), 13 time constants in phi2
xtap_pp plate_p sample_b tapp vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xtap_nn plate_n sample tapn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtap_np plate_n sample_b tapn vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* STRONGARM
xinput_p drain_p gate_p tail vss sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 2.5 mV Pelgrom sigma a device, gm/ID 10 at L 0.3 um (mos_typ)
xinput_n drain_n gate_n tail vss sg13_lv_nmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xtail tail strobe_int vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; deep triode, leaves the pair 0.45 V of VGS
xlatch_np latch_p latch_n drain_p vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; offset divided by the pair gain
xlatch_nn latch_n latch_p drain_n vss sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlatch_pp latch_p latch_n vdd vdd sg13_lv_pmos w=2u l=0.15u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; holds the common-mode dip near vdd/2
xlatch_pn latch_n latch_p vdd vdd sg13_lv_pmos w=2u l=0.15u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xprecharge_lp latch_p strobe_int vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprecharge_ln latch_n strobe_int vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprecharge_dp drain_p strobe_int vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprecharge_dn drain_n strobe_int vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT BUFFERS AND SR LATCHES
* Both latch nodes dip to about vdd/2 before they split, which is where a CMOS buffer switches at
* these supplies. Each buffer is therefore a NOR with the other side's output, so the side that
* sets first locks the losing side out.
xbuffer_p set_p latch_p out_b vdd vss sg13g2_nor2_1
xbuffer_n set_n latch_n out vdd vss sg13g2_nor2_1
xset_p out clear hold_p vdd vss sg13g2_nor2_1
xhold_p hold_p set_p out vdd vss sg13g2_nor2_1
xset_n out_b clear hold_n vdd vss sg13g2_nor2_1
xhold_n hold_n set_n out_b vdd vss sg13g2_nor2_1

* READY AND SELF RESET
* The StrongARM returns to reset once its decision is latched, so the gates are isolated in phi2
* with the StrongARM in the same state as at the next strobe.
xready_b ready_b out out_b vdd vss sg13g2_nor2_1
xready ready ready_b vdd vss sg13g2_inv_1
xstrobe_gate strobe_int_b strobe ready_b vdd vss sg13g2_nand2_1
xstrobe_drive strobe_int strobe_int_b vdd vss sg13g2_inv_2

* SWITCH CONTROL
* The tap switches follow phi2 through two inverters, so they open after the gate reset and the
* tap is still on the plates when the gates are isolated.
xsample_invert sample_b phi2 vdd vss sg13g2_inv_1
xsample_drive sample sample_b vdd vss sg13g2_inv_1

* WIRING
xw_gate_p gate_p vss cparasitic c=1f
xw_gate_n gate_n vss cparasitic c=1f
xw_plate_p plate_p vss cparasitic c=1f
xw_plate_n plate_n vss cparasitic c=1f
xw_drain_p drain_p vss cparasitic c=0.5f
xw_drain_n drain_n vss cparasitic c=0.5f
xw_latch_p latch_p vss cparasitic c=0.5f
xw_latch_n latch_n vss cparasitic c=0.5f
xw_tail tail vss cparasitic c=0.5f
xw_set_p set_p vss cparasitic c=0.5f
xw_set_n set_n vss cparasitic c=0.5f
xw_hold_p hold_p vss cparasitic c=0.5f
xw_hold_n hold_n vss cparasitic c=0.5f
xw_ready_b ready_b vss cparasitic c=1f
xw_strobe_int_b strobe_int_b vss cparasitic c=0.5f
xw_strobe_int strobe_int vss cparasitic c=1f
xw_sample sample vss cparasitic c=1f
xw_sample_b sample_b vss cparasitic c=1f
.ends comparator
