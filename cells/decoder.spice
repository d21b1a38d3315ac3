.subckt decoder t0 t1 t2 t3 ready0 ready1 ready2 ready3 phi2 clk pn pn_en pn_wide
+ dac_pos dac_pos_b dac_mid dac_mid_b dac_neg dac_neg_b
+ shift_pos shift_pos_b shift_mid shift_mid_b shift_neg shift_neg_b
+ pn_pos pn_pos_b pn_mid pn_mid_b pn_neg pn_neg_b
+ wide_pos wide_pos_b wide_mid wide_mid_b wide_neg wide_neg_b vdd vss

* PN REGISTERS
* Registered on the falling clk edge, 50 ns after the calibration launches them on the rising edge.
xclock_invert clock_b clk vdd vss sg13g2_inv_1
xpn_register pn_held clock_b pn vdd vdd vss sg13g2_dfrbpq_1
xenable_register enable_held clock_b pn_en vdd vdd vss sg13g2_dfrbpq_1
xwide_register wide_held clock_b pn_wide vdd vdd vss sg13g2_dfrbpq_1

* DECISION READY
xdac_ready dac_ready ready1 ready2 phi2 vdd vss sg13g2_and3_1
xshift_ready shift_ready ready0 ready3 phi2 vdd vss sg13g2_and3_1

* SUB-DAC
xdac_low_invert t2_b t2 vdd vss sg13g2_inv_1
xdac_pos_gate dac_pos_raw dac_ready t2 vdd vss sg13g2_and2_1
xdac_mid_gate dac_mid_raw dac_ready t1 t2_b vdd vss sg13g2_and3_1
xdac_below dac_below t1 t2 vdd vss sg13g2_nor2_1
xdac_neg_gate dac_neg_raw dac_ready dac_below vdd vss sg13g2_and2_1

* SHIFT
xshift_below shift_below t0 t3 vdd vss sg13g2_nor2_1
xshift_pos_gate shift_pos_raw shift_ready t3 vdd vss sg13g2_and2_1
xshift_neg_gate shift_neg_raw shift_ready shift_below vdd vss sg13g2_and2_1
* Csh rests on vcm whenever no shift is chosen, which includes the whole sampling phase.
xshift_mid_gate shift_mid_raw shift_pos_raw shift_neg_raw vdd vss sg13g2_nor2_1

* PN
xpn_active pn_active phi2 enable_held vdd vss sg13g2_and2_1
xpn_invert pn_held_b pn_held vdd vss sg13g2_inv_1
xpn_pos_gate pn_pos_raw pn_active pn_held vdd vss sg13g2_and2_1
xpn_neg_gate pn_neg_raw pn_active pn_held_b vdd vss sg13g2_and2_1
xpn_mid_gate pn_mid_raw pn_pos_raw pn_neg_raw vdd vss sg13g2_nor2_1
xwide_pos_gate wide_pos_raw pn_pos_raw wide_held vdd vss sg13g2_and2_1
xwide_neg_gate wide_neg_raw pn_neg_raw wide_held vdd vss sg13g2_and2_1
xwide_mid_gate wide_mid_raw wide_pos_raw wide_neg_raw vdd vss sg13g2_nor2_1

* SWITCH DRIVERS
* Each control drives one transmission gate a side: an inverter pair gives both polarities with equal delay.
xdac_pos_b dac_pos_b dac_pos_raw vdd vss sg13g2_inv_2
xdac_pos dac_pos dac_pos_b vdd vss sg13g2_inv_2
xdac_mid_b dac_mid_b dac_mid_raw vdd vss sg13g2_inv_2
xdac_mid dac_mid dac_mid_b vdd vss sg13g2_inv_2
xdac_neg_b dac_neg_b dac_neg_raw vdd vss sg13g2_inv_2
xdac_neg dac_neg dac_neg_b vdd vss sg13g2_inv_2
xshift_pos_b shift_pos_b shift_pos_raw vdd vss sg13g2_inv_2
xshift_pos shift_pos shift_pos_b vdd vss sg13g2_inv_2
xshift_mid_b shift_mid_b shift_mid_raw vdd vss sg13g2_inv_2
xshift_mid shift_mid shift_mid_b vdd vss sg13g2_inv_2
xshift_neg_b shift_neg_b shift_neg_raw vdd vss sg13g2_inv_2
xshift_neg shift_neg shift_neg_b vdd vss sg13g2_inv_2
xpn_pos_b pn_pos_b pn_pos_raw vdd vss sg13g2_inv_1
xpn_pos pn_pos pn_pos_b vdd vss sg13g2_inv_1
xpn_mid_b pn_mid_b pn_mid_raw vdd vss sg13g2_inv_1
xpn_mid pn_mid pn_mid_b vdd vss sg13g2_inv_1
xpn_neg_b pn_neg_b pn_neg_raw vdd vss sg13g2_inv_1
xpn_neg pn_neg pn_neg_b vdd vss sg13g2_inv_1
xwide_pos_b wide_pos_b wide_pos_raw vdd vss sg13g2_inv_1
xwide_pos wide_pos wide_pos_b vdd vss sg13g2_inv_1
xwide_mid_b wide_mid_b wide_mid_raw vdd vss sg13g2_inv_1
xwide_mid wide_mid wide_mid_b vdd vss sg13g2_inv_1
xwide_neg_b wide_neg_b wide_neg_raw vdd vss sg13g2_inv_1
xwide_neg wide_neg wide_neg_b vdd vss sg13g2_inv_1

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
