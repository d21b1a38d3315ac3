.subckt decoder t0 t1 t2 t3 t0_b t1_b t2_b t3_b phi2 phi1e phi1e_b pn pn_en pn_wide
+ dac_pos dac_pos_b dac_mid dac_mid_b dac_neg dac_neg_b
+ shift_pos shift_pos_b shift_mid shift_mid_b shift_neg shift_neg_b
+ pn_pos pn_pos_b pn_mid pn_mid_b pn_neg pn_neg_b
+ wide_pos wide_pos_b wide_mid wide_mid_b wide_neg wide_neg_b vdd vss

* PN LATCHES
* Transparent while phi1e is high, so they close at the sampling instant, 50 ns after the calibration
* launches pn, pn_en and pn_wide on the rising clk edge. They change only while phi2 is low.
xpn_pass_n pn_held phi1e pn vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; minimum, the data has 50 ns to pass
xpn_pass_p pn_held phi1e_b pn vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; minimum
xpn_invert_n pn_held_b pn_held vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; three gate loads at most
xpn_invert_p pn_held_b pn_held vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.218p ad=0.218p ps=1.96u pd=1.96u ; rise and fall alike
xpn_keep_pd pn_keep_p pn_held_b vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; holds the node only, no speed needed
xpn_keep_pc pn_held phi1e pn_keep_p vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; off while transparent
xpn_keep_nc pn_held phi1e_b pn_keep_n vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; off while transparent
xpn_keep_nd pn_keep_n pn_held_b vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; holds the node only
xenable_pass_n enable_held phi1e pn_en vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; as in the pn latch
xenable_pass_p enable_held phi1e_b pn_en vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; as in the pn latch
xenable_invert_n enable_held_b enable_held vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; as in the pn latch
xenable_invert_p enable_held_b enable_held vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.218p ad=0.218p ps=1.96u pd=1.96u ; as in the pn latch
xenable_keep_pd enable_keep_p enable_held_b vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; as in the pn latch
xenable_keep_pc enable_held phi1e enable_keep_p vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; as in the pn latch
xenable_keep_nc enable_held phi1e_b enable_keep_n vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; as in the pn latch
xenable_keep_nd enable_keep_n enable_held_b vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; as in the pn latch
xwide_pass_n wide_held phi1e pn_wide vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; as in the pn latch
xwide_pass_p wide_held phi1e_b pn_wide vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; as in the pn latch
xwide_invert_n wide_held_b wide_held vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; as in the pn latch
xwide_invert_p wide_held_b wide_held vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.218p ad=0.218p ps=1.96u pd=1.96u ; as in the pn latch
xwide_keep_pd wide_keep_p wide_held_b vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; as in the pn latch
xwide_keep_pc wide_held phi1e wide_keep_p vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; as in the pn latch
xwide_keep_nc wide_held phi1e_b wide_keep_n vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; as in the pn latch
xwide_keep_nd wide_keep_n wide_held_b vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; as in the pn latch

* SUB-DAC
* t and t_b are the SR-latch outputs of the comparators, both low until the decision, so a NAND of phi2
* and the decided levels closes no switch on an old or missing code. The decisions are made 1 ns before
* phi2 rises and held until phi2 has fallen, so only phi2 moves these gates and its input alone is sized.
xdac_pos_gate_p0 dac_pos_b phi2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 10 um of PMOS switch gates and 8 fF
xdac_pos_gate_p1 dac_pos_b t1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; never switches while phi2 is high
xdac_pos_gate_p2 dac_pos_b t2 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; never switches while phi2 is high
xdac_pos_gate_n0 dac_pos_b phi2 dac_pos_gate_stack0 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; three in series, closing is not critical
xdac_pos_gate_n1 dac_pos_gate_stack0 t1 dac_pos_gate_stack1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdac_pos_gate_n2 dac_pos_gate_stack1 t2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xdac_pos_drive_n dac_pos dac_pos_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; 6 um of NMOS switch gates and 8 fF
xdac_pos_drive_p dac_pos dac_pos_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; equal rise and fall
xdac_mid_gate_p0 dac_mid_b phi2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 32 um of PMOS switch gates, the vcm switches are the widest
xdac_mid_gate_p1 dac_mid_b t1 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; never switches while phi2 is high
xdac_mid_gate_p2 dac_mid_b t2_b vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; never switches while phi2 is high
xdac_mid_gate_n0 dac_mid_b phi2 dac_mid_gate_stack0 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; three in series
xdac_mid_gate_n1 dac_mid_gate_stack0 t1 dac_mid_gate_stack1 vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; same stack
xdac_mid_gate_n2 dac_mid_gate_stack1 t2_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; same stack
xdac_mid_drive_n dac_mid dac_mid_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 16 um of NMOS switch gates
xdac_mid_drive_p dac_mid dac_mid_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; equal rise and fall
xdac_neg_gate_p0 dac_neg_b phi2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same load as dac_pos_b
xdac_neg_gate_p1 dac_neg_b t1_b vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; never switches while phi2 is high
xdac_neg_gate_p2 dac_neg_b t2_b vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; never switches while phi2 is high
xdac_neg_gate_n0 dac_neg_b phi2 dac_neg_gate_stack0 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; three in series
xdac_neg_gate_n1 dac_neg_gate_stack0 t1_b dac_neg_gate_stack1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; same stack
xdac_neg_gate_n2 dac_neg_gate_stack1 t2_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; same stack
xdac_neg_drive_n dac_neg dac_neg_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; same load as dac_pos
xdac_neg_drive_p dac_neg dac_neg_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; equal rise and fall

* SHIFT
* Csh rests on vcm whenever no shift is chosen, which includes the whole sampling phase.
xshift_pos_gate_p0 shift_pos_b phi2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same load as dac_pos_b, plus one NAND input
xshift_pos_gate_p1 shift_pos_b t0 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; never switches while phi2 is high
xshift_pos_gate_p2 shift_pos_b t3 vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; never switches while phi2 is high
xshift_pos_gate_n0 shift_pos_b phi2 shift_pos_gate_stack0 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; three in series
xshift_pos_gate_n1 shift_pos_gate_stack0 t0 shift_pos_gate_stack1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; same stack
xshift_pos_gate_n2 shift_pos_gate_stack1 t3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; same stack
xshift_pos_drive_n shift_pos shift_pos_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; same load as dac_pos
xshift_pos_drive_p shift_pos shift_pos_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; equal rise and fall
xshift_neg_gate_p0 shift_neg_b phi2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same load as dac_pos_b, plus one NAND input
xshift_neg_gate_p1 shift_neg_b t0_b vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; never switches while phi2 is high
xshift_neg_gate_p2 shift_neg_b t3_b vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; never switches while phi2 is high
xshift_neg_gate_n0 shift_neg_b phi2 shift_neg_gate_stack0 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; three in series
xshift_neg_gate_n1 shift_neg_gate_stack0 t0_b shift_neg_gate_stack1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; same stack
xshift_neg_gate_n2 shift_neg_gate_stack1 t3_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; same stack
xshift_neg_drive_n shift_neg shift_neg_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; same load as dac_pos
xshift_neg_drive_p shift_neg shift_neg_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; equal rise and fall
xshift_mid_gate_p0 shift_mid_b shift_pos_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 32 um of PMOS switch gates, switches one stage after the shift gates
xshift_mid_gate_p1 shift_mid_b shift_neg_b vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; either input
xshift_mid_gate_n0 shift_mid_b shift_pos_b shift_mid_gate_stack0 vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; two in series
xshift_mid_gate_n1 shift_mid_gate_stack0 shift_neg_b vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same stack
xshift_mid_drive_n shift_mid shift_mid_b vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 16 um of NMOS switch gates
xshift_mid_drive_p shift_mid shift_mid_b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; equal rise and fall

* PN
xpn_pos_gate_p0 pn_pos_b phi2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 2.5 um of PMOS switch gates and 6 fF
xpn_pos_gate_p1 pn_pos_b enable_held vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; never switches while phi2 is high
xpn_pos_gate_p2 pn_pos_b pn_held vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; never switches while phi2 is high
xpn_pos_gate_n0 pn_pos_b phi2 pn_pos_gate_stack0 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; three in series
xpn_pos_gate_n1 pn_pos_gate_stack0 enable_held pn_pos_gate_stack1 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; same stack
xpn_pos_gate_n2 pn_pos_gate_stack1 pn_held vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; same stack
xpn_pos_drive_n pn_pos pn_pos_b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; 1.5 um of NMOS switch gates and 6 fF
xpn_pos_drive_p pn_pos pn_pos_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; equal rise and fall
xpn_neg_gate_p0 pn_neg_b phi2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same load as pn_pos_b
xpn_neg_gate_p1 pn_neg_b enable_held vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; never switches while phi2 is high
xpn_neg_gate_p2 pn_neg_b pn_held_b vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; never switches while phi2 is high
xpn_neg_gate_n0 pn_neg_b phi2 pn_neg_gate_stack0 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; three in series
xpn_neg_gate_n1 pn_neg_gate_stack0 enable_held pn_neg_gate_stack1 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; same stack
xpn_neg_gate_n2 pn_neg_gate_stack1 pn_held_b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; same stack
xpn_neg_drive_n pn_neg pn_neg_b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; same load as pn_pos
xpn_neg_drive_p pn_neg pn_neg_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; equal rise and fall
xpn_mid_gate_p0 pn_mid_b pn_pos_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 8 um of PMOS switch gates
xpn_mid_gate_p1 pn_mid_b pn_neg_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; either input
xpn_mid_gate_n0 pn_mid_b pn_pos_b pn_mid_gate_stack0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; two in series
xpn_mid_gate_n1 pn_mid_gate_stack0 pn_neg_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; same stack
xpn_mid_drive_n pn_mid pn_mid_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 4 um of NMOS switch gates
xpn_mid_drive_p pn_mid pn_mid_b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u ; equal rise and fall
xwide_pos_gate_p0 wide_pos_b phi2 vdd vdd sg13_lv_pmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; 1.3 um of PMOS switch gates and 6 fF
xwide_pos_gate_p1 wide_pos_b enable_held vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; never switches while phi2 is high
xwide_pos_gate_p2 wide_pos_b pn_held vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; never switches while phi2 is high
xwide_pos_gate_p3 wide_pos_b wide_held vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; never switches while phi2 is high
xwide_pos_gate_n0 wide_pos_b phi2 wide_pos_gate_stack0 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; four in series
xwide_pos_gate_n1 wide_pos_gate_stack0 enable_held wide_pos_gate_stack1 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; same stack
xwide_pos_gate_n2 wide_pos_gate_stack1 pn_held wide_pos_gate_stack2 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; same stack
xwide_pos_gate_n3 wide_pos_gate_stack2 wide_held vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; same stack
xwide_pos_drive_n wide_pos wide_pos_b vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; 0.8 um of NMOS switch gates and 6 fF
xwide_pos_drive_p wide_pos wide_pos_b vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.218p ad=0.218p ps=1.96u pd=1.96u ; equal rise and fall
xwide_neg_gate_p0 wide_neg_b phi2 vdd vdd sg13_lv_pmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; same load as wide_pos_b
xwide_neg_gate_p1 wide_neg_b enable_held vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; never switches while phi2 is high
xwide_neg_gate_p2 wide_neg_b pn_held_b vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; never switches while phi2 is high
xwide_neg_gate_p3 wide_neg_b wide_held vdd vdd sg13_lv_pmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; never switches while phi2 is high
xwide_neg_gate_n0 wide_neg_b phi2 wide_neg_gate_stack0 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; four in series
xwide_neg_gate_n1 wide_neg_gate_stack0 enable_held wide_neg_gate_stack1 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; same stack
xwide_neg_gate_n2 wide_neg_gate_stack1 pn_held_b wide_neg_gate_stack2 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; same stack
xwide_neg_gate_n3 wide_neg_gate_stack2 wide_held vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; same stack
xwide_neg_drive_n wide_neg wide_neg_b vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 as=0.143p ad=0.143p ps=1.52u pd=1.52u ; same load as wide_pos
xwide_neg_drive_p wide_neg wide_neg_b vdd vdd sg13_lv_pmos w=0.64u l=0.13u ng=1 as=0.218p ad=0.218p ps=1.96u pd=1.96u ; equal rise and fall
xwide_mid_gate_p0 wide_mid_b wide_pos_b vdd vdd sg13_lv_pmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; 4 um of PMOS switch gates
xwide_mid_gate_p1 wide_mid_b wide_neg_b vdd vdd sg13_lv_pmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; either input
xwide_mid_gate_n0 wide_mid_b wide_pos_b wide_mid_gate_stack0 vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; two in series
xwide_mid_gate_n1 wide_mid_gate_stack0 wide_neg_b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; same stack
xwide_mid_drive_n wide_mid wide_mid_b vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.252p ad=0.252p ps=2.16u pd=2.16u ; 2 um of NMOS switch gates
xwide_mid_drive_p wide_mid wide_mid_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.381p ad=0.381p ps=2.92u pd=2.92u ; equal rise and fall

* WIRE LOADS
xw_dac_pos dac_pos vss cparasitic c=8f ; about 50 um to the Cs switches of both sides
xw_dac_pos_b dac_pos_b vss cparasitic c=8f
xw_dac_mid dac_mid vss cparasitic c=8f
xw_dac_mid_b dac_mid_b vss cparasitic c=8f
xw_dac_neg dac_neg vss cparasitic c=8f
xw_dac_neg_b dac_neg_b vss cparasitic c=8f
xw_shift_pos shift_pos vss cparasitic c=8f
xw_shift_pos_b shift_pos_b vss cparasitic c=8f
xw_shift_mid shift_mid vss cparasitic c=8f
xw_shift_mid_b shift_mid_b vss cparasitic c=8f
xw_shift_neg shift_neg vss cparasitic c=8f
xw_shift_neg_b shift_neg_b vss cparasitic c=8f
xw_pn_pos pn_pos vss cparasitic c=6f
xw_pn_pos_b pn_pos_b vss cparasitic c=6f
xw_pn_mid pn_mid vss cparasitic c=6f
xw_pn_mid_b pn_mid_b vss cparasitic c=6f
xw_pn_neg pn_neg vss cparasitic c=6f
xw_pn_neg_b pn_neg_b vss cparasitic c=6f
xw_wide_pos wide_pos vss cparasitic c=6f
xw_wide_pos_b wide_pos_b vss cparasitic c=6f
xw_wide_mid wide_mid vss cparasitic c=6f
xw_wide_mid_b wide_mid_b vss cparasitic c=6f
xw_wide_neg wide_neg vss cparasitic c=6f
xw_wide_neg_b wide_neg_b vss cparasitic c=6f
.ends decoder
