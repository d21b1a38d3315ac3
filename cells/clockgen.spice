.subckt clockgen clk phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e strobe clear vdd vss

* INPUT
xclock_buffer clock clk vdd vss sg13g2_buf_2 ; clean edge from the bench source impedance
xclock_invert clock_b clock vdd vss sg13g2_inv_1

* EARLY PHI1
* phi1e falls with clk and rises only after phi2 has been low for about 1 ns (non-overlap)
* The long delays are RC sections into an inverter: one slow edge costs the simulator far fewer
* time points than a chain of delay cells, and the time is not critical to 20%.
xphi2_hold_invert phi2_hold_b phi2_raw vdd vss sg13g2_inv_1
xphi2_hold_resistor phi2_hold_b phi2_hold_rc vss rppd w=0.5u l=13u b=0 ; 6.9 kohm at 260 ohm/sq
xphi2_hold_capacitor phi2_hold_rc vss cap_cmim w=11.5u l=11.5u ; 0.2 pF, RC 1.4 ns, about 1 ns to mid-rail
xphi2_hold_restore phi2_late phi2_hold_rc vdd vss sg13g2_inv_1
xphi2_off phi2_off phi2_raw phi2_late vdd vss sg13g2_nor2_1
xphi1e_gate phi1e_raw clock phi2_off vdd vss sg13g2_and2_1

* PHI1
* phi1 falls 0.5 ns after phi1e and rises with it, so the bottom plates open after the top plates
xphi1e_late phi1e_delayed phi1e_raw vdd vss sg13g2_dlygate4sd3_1 ; 0.37 ns typ plus the OR for 0.5 ns
xphi1_gate phi1_raw phi1e_raw phi1e_delayed vdd vss sg13g2_or2_1

* STROBE AND CLEAR
* strobe waits one more short delay so that the clear pulse has ended when it rises
xstrobe_gate strobe_early_b phi1_raw phi1e_raw vdd vss sg13g2_or2_1
xstrobe_wait strobe_b strobe_early_b vdd vss sg13g2_dlygate4sd1_1 ; 0.14 ns typ (gate_delays)
xstrobe_drive strobe strobe_b vdd vss sg13g2_inv_4 ; four comparator clock inputs
xclear_gate clear_b phi1e_raw phi1_raw_b vdd vss sg13g2_or2_1
xclear_drive clear clear_b vdd vss sg13g2_inv_2 ; four SR latches
xphi1_invert phi1_raw_b phi1_raw vdd vss sg13g2_inv_1

* PHI2
* phi2 waits about 2.5 ns after phi1 falls, so the comparators decide before any DAC switch may close
xphi1_gone_resistor phi1_raw phi1_gone_rc vss rppd w=0.5u l=31u b=0 ; 16 kohm
xphi1_gone_capacitor phi1_gone_rc vss cap_cmim w=11.5u l=11.5u ; 0.2 pF, RC 3.2 ns, about 2.3 ns to mid-rail
xphi1_gone_restore phi1_gone phi1_gone_rc vdd vss sg13g2_inv_1
xclock_late clock_b_late clock_b vdd vss sg13g2_dlygate4sd3_1 ; phi2 ends 0.4 ns after phi2e
xphi2_gate phi2_raw clock_b_late phi1_gone vdd vss sg13g2_and2_1
xphi2e_gate phi2e_raw clock_b phi1_gone vdd vss sg13g2_and2_1

* DRIVERS
xphi1_drive phi1_b phi1_raw vdd vss sg13g2_inv_4 ; two bootstraps and four comparators
xphi1_restore phi1 phi1_b vdd vss sg13g2_inv_4
xphi1e_drive phi1e_b phi1e_raw vdd vss sg13g2_inv_4 ; summing-node switches
xphi1e_restore phi1e phi1e_b vdd vss sg13g2_inv_4
xphi2_drive phi2_b phi2_raw vdd vss sg13g2_inv_4 ; flip-around switches, comparators, decoder
xphi2_restore phi2 phi2_b vdd vss sg13g2_inv_4
xphi2e_drive phi2e phi2e_raw vdd vss sg13g2_buf_4 ; leaves the stage

* WIRE LOADS
xw_clock clock vss cparasitic c=3f
xw_phi2_late phi2_late vss cparasitic c=2f
xw_phi1_gone phi1_gone vss cparasitic c=2f
xw_phi1 phi1 vss cparasitic c=20f ; about 150 um to both bootstraps and the comparators
xw_phi1_b phi1_b vss cparasitic c=20f
xw_phi1e phi1e vss cparasitic c=10f
xw_phi1e_b phi1e_b vss cparasitic c=10f
xw_phi2 phi2 vss cparasitic c=20f
xw_phi2_b phi2_b vss cparasitic c=20f
xw_phi2e phi2e vss cparasitic c=15f
xw_strobe strobe vss cparasitic c=15f
xw_clear clear vss cparasitic c=10f
.ends clockgen
