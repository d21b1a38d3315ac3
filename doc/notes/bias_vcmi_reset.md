# vcmi moves by about 1 mV at each summing-node reset

**What failed.** vcmi was to move by well under 0.1 mV when the top-plate switches put the summing nodes back on it. We sized the decoupling for the channel charge of those switches (about 2 fC each, under 0.1 mV for both on 42 pF) and then measured it in a scratch transient of the whole stage at typ (cells/stage.spice with benches/stage_fixture.spice, nine conversions of the stage_ramp staircase, 277 s of CPU). vcmi steps up by 1.07 to 1.29 mV at every reset and spans 0.3 mV in the 4 ns around each sampling instant.

**Cause.** Between the end of phi2 and the closing of the top-plate switches the loop is open, and the summing nodes are kicked by the output short and the opening flip switches. When the switches close they sit about 150 mV apart and roughly 10 mV above vcmi in common mode, so each reset moves about 50 fC into vcmi, over ten times the switch charge. A step of well under 0.1 mV would need more than 500 pF. The opening at the sampling instant moves vcmi down by 0.29 mV, which is the switch charge alone.

**Not fixed.** The step is common mode on both summing nodes. Its source is the state of the summing nodes just before the reset, which belongs to mdac_core, the OTA and the clock sequence, and a buffer on vcmi would not change the first nanosecond of the step. The 42 pF stays. vcmi also still rises by about 0.15 mV per cycle in that run, since the divider and the decoupling settle with a time constant of about 0.8 us.
