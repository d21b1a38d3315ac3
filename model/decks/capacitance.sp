capacitance: capacitor array of the drawn core with its top plates open, from the AC current into the summing nodes
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $MEASURED

* SUPPLIES AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
vcommon common 0 {vcm}
rcommon common vcm 5

* CLOCKS
* phi1e is held low, so the top-plate switches are open as in the amplify phase, and phi2 low, so
* that the Cf plates can be driven apart from the outputs. phi1 is held high: the OTA's own reset
* switches short its outputs and its Miller nodes, so it needs no balance at its input. With the flip
* switches closed, a drive on a Cf plate also moves the OTA's inner nodes through its Miller
* capacitors, and the input pair's gate capacitance then adds about 3 fF that the settled amplify
* phase does not see.
vphi1 phi1_source 0 {vdd}
rphi1 phi1_source phi1 100
vphi1_b phi1_b_source 0 0
rphi1_b phi1_b_source phi1_b 100
vphi1e phi1e_source 0 0
rphi1e phi1e_source phi1e 100
vphi1e_b phi1e_b_source 0 {vdd}
rphi1e_b phi1e_b_source phi1e_b 100
vphi2 phi2_source 0 0
rphi2 phi2_source phi2 100
vphi2_b phi2_b_source 0 {vdd}
rphi2_b phi2_b_source phi2_b 100

* BIAS AND CORE
xbias iota vcmi vcm vdd 0 bias
xcore outp outn sump sumn cs_p cs_n cf_p cf_n csh_p csh_n pn_p pn_n pnw_p pnw_n vcmi vcm iota
+ phi1 phi1_b phi1e phi1e_b phi2 phi2_b cmfb_control cmfb_reference vdd 0 mdac_core

* HELD PLATES AND SUMMING NODES
* Every bottom plate sits at vcm and each summing node at vcmi (from amplify_gain). The plate sources
* of one group at a time carry the AC drive, and the summing-node sources read the current.
vsum_p sump 0 dc {summing_level} ac 0
vsum_n sumn 0 dc {summing_level} ac 0
vplate_cs_p cs_p 0 dc {vcm} ac 0
vplate_cs_n cs_n 0 dc {vcm} ac 0
vplate_cf_p cf_p 0 dc {vcm} ac 0
vplate_cf_n cf_n 0 dc {vcm} ac 0
vplate_csh_p csh_p 0 dc {vcm} ac 0
vplate_csh_n csh_n 0 dc {vcm} ac 0
vplate_pn_p pn_p 0 dc {vcm} ac 0
vplate_pn_n pn_n 0 dc {vcm} ac 0
vplate_pnw_p pnw_p 0 dc {vcm} ac 0
vplate_pnw_n pnw_n 0 dc {vcm} ac 0

* HELD CMFB CONTROL
* As in ota_loop: the control node has no DC path, and a 1 TH inductor gives it the reference
* plus the output common-mode error.
bcontrol control_level 0 v = v(cmfb_reference) + 0.5 * (v(outp) + v(outn)) - v(vcm)
lcontrol control_level cmfb_control 1e12

.control
set num_threads=1
option reltol=1e-6
op
let output_cm_mv = 1e3 * (0.5 * (v(outp) + v(outn)) - v(vcm))
let output_dm_mv = 1e3 * (v(outp) - v(outn))
echo "operating_point output_cm_mv $&output_cm_mv output_dm_mv $&output_dm_mv" > capacitance.txt

* ONE GROUP AT A TIME
* Both plates of a group are driven at 1 MHz, the p plate in phase and the n plate 90 degrees ahead.
* The plates reach the summing nodes through capacitance alone, so the p plate's share of a source's
* current is its imaginary part and the n plate's is its real part, less than 1 ppm of which comes
* from anything else. The summing-node source's current is the one that flows from the node into the
* source, which is the current that the driven plates send through their capacitors.
echo "drive sump_ff sumn_ff" >> capacitance.txt
foreach group cs cf csh pn pnw
  alter vplate_{$group}_p acmag = 1
  alter vplate_{$group}_n acmag = 1
  alter vplate_{$group}_n acphase = 90
  ac lin 1 1meg 1meg
  let omega = 2 * pi * 1e6
  let p_to_sump = 1e15 * imag(i(vsum_p)) / omega
  let p_to_sumn = 1e15 * imag(i(vsum_n)) / omega
  let n_to_sump = -1e15 * real(i(vsum_p)) / omega
  let n_to_sumn = -1e15 * real(i(vsum_n)) / omega
  echo "{$group}_p $&p_to_sump $&p_to_sumn" >> capacitance.txt
  echo "{$group}_n $&n_to_sump $&n_to_sumn" >> capacitance.txt
  alter vplate_{$group}_p acmag = 0
  alter vplate_{$group}_n acmag = 0
  destroy $curplot
end

* SUMMING NODES DIFFERENTIAL
* +0.5 V on sump and -0.5 V on sumn, every plate at AC ground. The current that each source sends into
* its node, over omega and half a volt, is that side's capacitance in the differential half circuit.
alter @vsum_p[acmag] = 0.5
alter @vsum_n[acmag] = 0.5
alter @vsum_n[acphase] = 180
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let from_sump = -1e15 * imag(i(vsum_p)) / omega / 0.5
let from_sumn = -1e15 * imag(i(vsum_n)) / omega / (-0.5)
echo "summing_differential $&from_sump $&from_sumn" >> capacitance.txt
.endc
.end
