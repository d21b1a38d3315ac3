plate_tracking: time constant of a comparator plate and of the MDAC sampler over the input range

* SUPPLY AND REFERENCES
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
vrefp_source vrefp_source 0 {vcm + vref/2}
vrefn_source vrefn_source 0 {vcm - vref/2}
vcm_source vcm_source 0 {vcm}
rrefp vrefp_source vrefp 5
rrefn vrefn_source vrefn 5
rcm vcm_source vcm 5
xladder vrefp vrefn tap_p3 tap_p1 tap_m1 tap_m3 0 ladder

* CLOCK
* One hold phase charges the boost capacitors, then a track phase of 960 ns leaves room for the slowest
* transmission gate, about 11 ns at slow_cold, to settle many times over after the step. The sampling
* edge at 1000 ns then opens the plates, whose pedestal is read as the strobe rises.
vclock clock_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 1000n {vdd} 1000.1n 0)
rclock clock_source clk 50
xclockgen clk phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e strobe clear vdd 0 clockgen

* INPUTS
* Each side sits at its level and steps by 10 mV at 200 ns, through the stage fixture's 50 ohm. The
* n side takes the mirrored level, so one run covers two levels.
vlevel_p level_p 0 dc {vcm}
vlevel_n level_n 0 dc {vcm}
vstep_p signal_p level_p pulse(0 0.01 200n 50p 50p 1 2)
vstep_n signal_n level_n pulse(0 0.01 200n 50p 50p 1 2)
rsignal_p signal_p vinp 50
rsignal_n signal_n vinn 50
xw_vinp vinp 0 cparasitic c=30f
xw_vinn vinn 0 cparasitic c=30f
vprevious_p previous_signal_p level_p pulse(0 0.01 200n 50p 50p 1 2)
vprevious_n previous_signal_n level_n pulse(0 0.01 200n 50p 50p 1 2)
rprevious_p previous_signal_p previous_vinp 50
rprevious_n previous_signal_n previous_vinn 50
xw_previous_vinp previous_vinp 0 cparasitic c=30f
xw_previous_vinn previous_vinn 0 cparasitic c=30f

* PLATE SWITCHES OF THE BOOTSTRAP
* Cs and Cf bottom plates of 0.5 pF each stand for the MDAC core; their top plates are held in track.
xsample_p vinp cs_p cf_p plate0_p plate1_p plate2_p plate3_p phi1 phi1_b vdd 0 bootstrap
xsample_n vinn cs_n cf_n plate0_n plate1_n plate2_n plate3_n phi1 phi1_b vdd 0 bootstrap
xcs_p cs_p 0 cap_cmim w=18.25u l=18.25u
xcf_p cf_p 0 cap_cmim w=18.25u l=18.25u
xcs_n cs_n 0 cap_cmim w=18.25u l=18.25u
xcf_n cf_n 0 cap_cmim w=18.25u l=18.25u
xw_cs_p cs_p 0 cparasitic c=10f
xw_cf_p cf_p 0 cparasitic c=10f
xw_cs_n cs_n 0 cparasitic c=10f
xw_cf_n cf_n 0 cparasitic c=10f
xw_plate1_p plate1_p 0 cparasitic c=5f
xw_plate1_n plate1_n 0 cparasitic c=5f
xcompare1 plate1_p plate1_n tap_m1 tap_p1 vcm phi2 phi2_b strobe clear t1 t1_b ready1 vdd 0 comparator
* The other three plates of each side carry a comparator plate's own capacitance.
xplate0_p plate0_p 0 cap_cmim w=11.5u l=11.5u
xplate2_p plate2_p 0 cap_cmim w=11.5u l=11.5u
xplate3_p plate3_p 0 cap_cmim w=11.5u l=11.5u
xplate0_n plate0_n 0 cap_cmim w=11.5u l=11.5u
xplate2_n plate2_n 0 cap_cmim w=11.5u l=11.5u
xplate3_n plate3_n 0 cap_cmim w=11.5u l=11.5u

* PREVIOUS TRANSMISSION GATE
* The comparator's own input switches before the plates moved to the bootstrap (cells/comparator.spice
* of eec4590), driving a comparator of the present design.
xprevious_pn previous_plate_p phi1 previous_vinp 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprevious_pp previous_plate_p phi1_b previous_vinp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xprevious_nn previous_plate_n phi1 previous_vinn 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xprevious_np previous_plate_n phi1_b previous_vinn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xw_previous_plate_p previous_plate_p 0 cparasitic c=1f
xw_previous_plate_n previous_plate_n 0 cparasitic c=1f
xprevious_compare previous_plate_p previous_plate_n tap_m1 tap_p1 vcm phi2 phi2_b strobe clear previous_t previous_t_b previous_ready vdd 0 comparator

.csparam common = {vcm}
.csparam supply = {vdd}

* START
.ic v(xsample_p.top)={vcm+0.86*vdd} v(xsample_n.top)={vcm+0.86*vdd}
.ic v(xcompare1.gate_p)={vcm} v(xcompare1.gate_n)={vcm} v(xprevious_compare.gate_p)={vcm} v(xprevious_compare.gate_n)={vcm}
.nodeset v(vrefp)={vcm + vref/2} v(vrefn)={vcm - vref/2} v(tap_p3)={vcm + 3*vref/8}
+ v(tap_p1)={vcm + vref/8} v(tap_m1)={vcm - vref/8} v(tap_m3)={vcm - 3*vref/8}

.control
set num_threads=1
option noinit
save v(vinp) v(vinn) v(plate1_p) v(plate1_n) v(cs_p) v(cs_n) v(previous_vinp) v(previous_vinn) v(previous_plate_p) v(previous_plate_n) v(strobe)

* The area between input and output after the step, less the offset before it, over the step, is the
* time constant of a first-order tracker and the lag of any tracker behind a slow ramp.
let levels = vector(7) * 0.1 + 0.3
let middle = common
let count = length(levels)
let tau_plate = 0 * vector(14)
let tau_sampler = 0 * vector(14)
let tau_previous = 0 * vector(14)
let side_level = 0 * vector(14)
let pedestal = 0 * vector(14)
let previous_pedestal_all = 0 * vector(14)
let half = supply / 2
let j = 0
while j < count
  let level_p = levels[j]
  let level_n = 2 * middle - levels[j]
  alter vlevel_p dc = $&level_p
  alter vlevel_n dc = $&level_n
  tran 1n 1006n 0 2n
  let offset = 0
  foreach side p n
    let plate_lag = v(vin$side) - v(plate1_$side)
    let sampler_lag = v(vin$side) - v(cs_$side)
    let previous_lag = v(previous_vin$side) - v(previous_plate_$side)
    meas tran step_before find v(vin$side) at=199n
    meas tran step_after find v(vin$side) at=999n
    meas tran previous_step_before find v(previous_vin$side) at=199n
    meas tran previous_step_after find v(previous_vin$side) at=999n
    meas tran plate_offset avg plate_lag from=180n to=199n
    meas tran sampler_offset avg sampler_lag from=180n to=199n
    meas tran previous_offset avg previous_lag from=180n to=199n
    meas tran plate_area integ plate_lag from=199n to=999n
    meas tran sampler_area integ sampler_lag from=199n to=999n
    meas tran previous_area integ previous_lag from=199n to=999n
    meas tran plate_pedestal find plate_lag when v(strobe)=$&half rise=1 td=1000n
    meas tran previous_pedestal find previous_lag when v(strobe)=$&half rise=1 td=1000n
    let entry = j + offset
    let side_level[entry] = step_before
    let tau_plate[entry] = (plate_area - 800n * plate_offset) / (step_after - step_before)
    let tau_sampler[entry] = (sampler_area - 800n * sampler_offset) / (step_after - step_before)
    let tau_previous[entry] = (previous_area - 800n * previous_offset) / (previous_step_after - previous_step_before)
    let pedestal[entry] = -plate_pedestal
    let previous_pedestal_all[entry] = -previous_pedestal
    let offset = count
  end
  destroy $curplot
  let j = j + 1
end

* FIGURES
echo "side level_v plate_ns sampler_ns previous_ns pedestal_mv previous_pedestal_mv" > plate_tracking.txt
let k = 0
while k < 2 * count
  let level = side_level[k]
  let plate_ns = 1e9 * tau_plate[k]
  let sampler_ns = 1e9 * tau_sampler[k]
  let previous_ns = 1e9 * tau_previous[k]
  let pedestal_mv = 1e3 * pedestal[k]
  let previous_pedestal_mv = 1e3 * previous_pedestal_all[k]
  if k < count
    echo "p $&level $&plate_ns $&sampler_ns $&previous_ns $&pedestal_mv $&previous_pedestal_mv" >> plate_tracking.txt
  else
    echo "n $&level $&plate_ns $&sampler_ns $&previous_ns $&pedestal_mv $&previous_pedestal_mv" >> plate_tracking.txt
  end
  let k = k + 1
end
shell cat plate_tracking.txt
let plate_tau_max_ns = 1e9 * vecmax(tau_plate)
let sampler_tau_min_ns = 1e9 * vecmin(tau_sampler)
let previous_tau_max_ns = 1e9 * vecmax(tau_previous)
let plate_to_sampler_max = vecmax(tau_plate / tau_sampler)
echo plate_tau_max_ns = $&plate_tau_max_ns
echo sampler_tau_min_ns = $&sampler_tau_min_ns
echo previous_tau_max_ns = $&previous_tau_max_ns
echo plate_to_sampler_max = $&plate_to_sampler_max
.endc
.end
