strobe_timing: each side's boosted gate and the strobe over the stage_sine conversions
.include cells/stage.spice
.include benches/stage_sine_stimulus.spice
.include benches/stage_fixture.spice

* DEVICE UNDER TEST
xstage vinp vinn clk vrefp vrefn vcm_in pn pn_en pn_wide voutp voutn phi2e t0 t1 t2 t3 vdd_stage 0 stage

* INPUT
* As in benches/stage_sine.sp.
.param sine_frequency={sine_cycles / sine_conversions * 1e7}
.param sine_amplitude={vref * 0.94406}
vsignal_p signal_p 0 sin({vcm} {sine_amplitude / 2} {sine_frequency} 0 0 17)
vsignal_n signal_n 0 sin({vcm} {-sine_amplitude / 2} {sine_frequency} 0 0 17)
rsignal_p signal_p vinp 50
rsignal_n signal_n vinn 50
xenable_level pn_en vdd_bench 0 sg13g2_tiehi
xwide_level pn_wide vdd_bench 0 sg13g2_tielo

* CLOCK
vclock clock_source 0 pulse({vdd} 0 50n 100p 100p 49.9n 100n)
rclock clock_source clk 50

.control
save v(vinp) v(vinn) v(xstage.xsample_p.gate) v(xstage.xsample_n.gate) v(xstage.strobe) v(xstage.phi1e) v(xstage.phi2)
save v(xstage.ready0) v(xstage.ready1) v(xstage.ready2) v(xstage.ready3)
let stop_time = conversions * 100n + 2n
tran 0.2n $&stop_time 0 1n
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata strobe_timing_waves.txt v(vinp) v(vinn) v(xstage.xsample_p.gate) v(xstage.xsample_n.gate) v(xstage.strobe) v(xstage.phi1e) v(xstage.phi2) v(xstage.ready0) v(xstage.ready1) v(xstage.ready2) v(xstage.ready3)
.endc
.end
