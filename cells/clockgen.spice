.subckt clockgen clk phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e strobe clear vdd vss

* INPUT
xclock_invert clock_b clk vdd vss sg13g2_inv_2 ; clean edge from the bench source impedance, drives two gates and an RC
xclock_restore clock clock_b vdd vss sg13g2_inv_1

* EARLY PHI1
* phi1e falls with clk and rises only after phi2 has been low for about 1.5 ns (non-overlap).
* The delays are RC sections into an inverter: one slow edge costs the simulator far fewer
* time points than a chain of delay cells, and the time is not critical to 20%.
xphi2_hold_resistor phi2_b phi2_hold_rc vss rppd w=0.5u l=7u b=0 ; 3.7 kohm at 260 ohm/sq, from the phi2_b driver
xphi2_hold_capacitor phi2_hold_rc vss cap_cmim w=11.5u l=11.5u ; 0.2 pF, RC 0.75 ns
xphi2_hold_restore phi2_late phi2_hold_rc vdd vss sg13g2_inv_1
xphi2_off phi2_off phi2 phi2_late vdd vss sg13g2_nor2_1 ; taken at the driven phi2, so the gap is counted at the switches
xphi1e_gate phi1e_raw_b clock phi2_off vdd vss sg13g2_nand2_1

* PHI1
* phi1 falls two gates after phi1e and rises with it, so the bottom plates open after the top plates.
xphi1_gate phi1_raw phi1e_raw_b vdd vss sg13g2_inv_1

* PHI1 SPLIT
* phi1 and phi1_b part one gate before their drivers, phi1_b's branch through an always-on transmission gate as slow
* as the inverter on phi1's branch, so both pins turn together. A pin that turns while the other rests kicks it past its rail.
xphi1_split phi1_split_b phi1_raw vdd vss sg13g2_inv_1
xphi1_pass_n phi1_raw vdd phi1_pass vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; two thirds of xphi1_split, so phi1_b turns about 20 ps after phi1 (fast_cold)
xphi1_pass_p phi1_raw vss phi1_pass vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 as=0.255p ad=0.255p ps=2.18u pd=2.18u

* STROBE AND CLEAR
* The clear pulse runs from phi1e falling to phi1 falling. The strobe waits an RC delay after phi1 falls,
* so the clear pulse has ended and the boosted gates have opened every comparator plate when it rises.
* The gates fall slowest at slow_cold at the lowest input.
xclear_gate clear_b phi1e_raw_b phi1 vdd vss sg13g2_nand2_1
xclear_drive clear clear_b vdd vss sg13g2_inv_2 ; four SR latches
xstrobe_resistor phi1_b strobe_rc vss rppd w=0.5u l=15u b=0 ; 8 kohm
xstrobe_capacitor strobe_rc vss cap_cmim w=10u l=10u ; 152 fF, RC 1.2 ns; the 24 fF before let the strobe rise while plates tracked
xstrobe_wait strobe_b strobe_rc vdd vss sg13g2_inv_1
xstrobe_drive strobe strobe_b vdd vss sg13g2_inv_4 ; four comparator clock inputs

* PHI2
* phi2 waits about 2.5 ns after phi1 falls, so the comparators decide before any DAC switch may close
xphi1_gone_resistor phi1 phi1_gone_rc vss rppd w=0.5u l=31u b=0 ; 16 kohm
xphi1_gone_capacitor phi1_gone_rc vss cap_cmim w=11.5u l=11.5u ; 0.2 pF, RC 3.2 ns, about 2.3 ns to mid-rail
xphi1_gone_restore phi1_gone phi1_gone_rc vdd vss sg13g2_inv_1
xclock_late_resistor clock clock_late_rc vss rppd w=0.5u l=21u b=0 ; 11 kohm, phi2 ends about 0.8 ns after phi2e
xclock_late_capacitor clock_late_rc vss cap_cmim w=5.5u l=5.5u ; 46 fF, RC 0.5 ns
xclock_late_restore clock_b_late clock_late_rc vdd vss sg13g2_inv_1
xphi2_gate phi2_raw_b clock_b_late phi1_gone vdd vss sg13g2_nand2_1
xphi2e_gate phi2e_raw_b clock_b phi1_gone vdd vss sg13g2_nand2_1

* DRIVERS
xphi1_drive phi1 phi1_split_b vdd vss sg13g2_inv_4 ; two bootstraps and the core, about 110 fF
xphi1_b_drive phi1_b phi1_pass vdd vss sg13g2_inv_4 ; two bootstraps and the core, about 130 fF
* Each driver's input edge kicks its own pin 9 to 12 mV past the rail it rests on before the pin turns (fast_cold).
* A resistor between the pins sets both far enough inside the rails that the kicks leave 6.7 mV to spare (slow_cold,
* 1.32 V), for 87 uW at 1.32 V. At 30 kohm only 0.8 mV was left.
xphi1_hold phi1 phi1_b vss rppd w=0.5u l=38.5u b=0 ; 20 kohm at 260 ohm/sq
xphi1e_drive phi1e phi1e_raw_b vdd vss sg13g2_inv_4 ; summing-node switches
xphi1e_restore phi1e_b phi1e vdd vss sg13g2_inv_1 ; the pn latches only
xphi2_drive phi2 phi2_raw_b vdd vss sg13g2_inv_4 ; flip-around switches, comparators, decoder
xphi2_restore phi2_b phi2 vdd vss sg13g2_inv_4
xphi2e_drive phi2e phi2e_raw_b vdd vss sg13g2_inv_4 ; leaves the stage

* WIRE LOADS
xw_clock clock vss cparasitic c=3f
xw_phi2_late phi2_late vss cparasitic c=2f
xw_phi1_gone phi1_gone vss cparasitic c=2f
xw_phi1 phi1 vss cparasitic c=15f ; about 100 um to both bootstraps
xw_phi1_b phi1_b vss cparasitic c=15f
xw_phi1_split_b phi1_split_b vss cparasitic c=1f
xw_phi1_pass phi1_pass vss cparasitic c=1f
xw_phi1e phi1e vss cparasitic c=10f
xw_phi1e_b phi1e_b vss cparasitic c=10f
xw_phi2 phi2 vss cparasitic c=20f
xw_phi2_b phi2_b vss cparasitic c=20f
xw_phi2e phi2e vss cparasitic c=15f
xw_strobe strobe vss cparasitic c=15f
xw_clear clear vss cparasitic c=10f
.ends clockgen
