# Bias

The bias is a constant-gm reference. xmn_diode (8.6 um / 2 um) and xmn_wide (four times wider, on a 33 um rppd of about 8.6 kOhm) carry equal currents set by the PMOS mirror xmp_diode and xmp_mirror (15 um / 2 um each), so the gm of xmn_diode is near 1/R. Each core branch carries about 10 uA at typ, and xmn_out copies xmn_diode 1.9 times into iota.

- All core devices have L = 2 um. The NMOS intrinsic gain is only about 40 there (mos_typ), so xmn_out is 1.9 rather than 2 times xmn_diode: the OTA's diode holds iota near 0.7 V against 0.3 V on xmn_diode.
- 2 pF cap_cmim decouples nbias to vss and pbias to vdd. They hold the mirror gates against supply steps and kicks from the OTA, and they keep the core from starting on the displacement current of a supply ramp, so the start-up branch is what starts it.
- Start-up: a weak pull-up (two 0.15 um / 10 um PMOS in series, 0.16 to 0.46 uA) holds the node startup high while the core is off, and xmn_kick then joins the two diode nodes. Once the core runs, xmn_sense (a 2 um copy of xmn_diode) pulls startup to ground and xmn_kick carries a few fA.
- vcmi is vcm/2 from two equal 38.5 um rppd segments (about 20 kOhm in total, 30 uA from vcm, 5 kOhm seen from vcmi), decoupled by one 36 um x 36 um cap_cmim (2 pF). It only has to settle within each track phase, because both summing nodes sample it and its step at each reset is common mode (see the note on the vcmi step at reset).

## Ports

| port | direction | function |
|---|---|---|
| iota | out | sinks 20 uA at typ (NMOS mirror output) |
| vcmi | out | vcm/2 = 0.3 V for the summing nodes |
| vcm | in | bench common mode, feeds the vcmi divider |
| vdd, vss | supply | 1.08 to 1.32 V |

## Results

benches/bias_startup.sp ramps the supply (and vcm) from zero with every node at zero, once in 1 us and once in 100 us, and runs 20 us past full supply. iota drives the OTA in its amplify state, inputs on vcmi and 0.5 pF on each output. The final current comes from an operating point at full supply with nodesets, and settle_us is the time from full supply until iota stays within 1% of it. Schematic with estimated wiring, one run per corner.

| figure | typ | slow_hot | slow_cold | fast_cold |
|---|---|---|---|---|
| ibias_op_ua (operating point) | 20.19 | 18.25 | 14.03 | 23.47 |
| settle_us, 1 us ramp | 0.48 | 0.86 | 0.76 | 0.24 |
| settle_us, 100 us ramp | 0 | 0 | 0 | 0 |
| ibias_ua, both ramps | 20.19 | 18.25 | 14.03 | 23.47 |
| startup_branch_ua (xmn_kick at the end) | 4.1e-9 | 6.7e-9 | 7.5e-12 | 7.1e-9 |
| startup_sense_ua (pull-up at the end) | 0.29 | 0.16 | 0.19 | 0.46 |
| bias_power_uw (core, pull-up and iota at vdd) | 46.6 | 38.9 | 29.9 | 58.1 |
| CPU (s) | 29 | 22 | 24 | 24 |

With the slow ramp the core follows the supply and is within 1% of its final current when the ramp ends. iota follows gm = 1/R and so falls to 14 uA at slow_cold, where the rppd is at its high corner.

The planted fault tests/faults/bias_no_startup.patch moves the drain of xmn_kick to a misspelled net. At typ bias_startup then reads ibias_ua = 0.0114 uA and settle_us = nan with the 1 us ramp, and 20.19 uA and 0 with the 100 us ramp, where the core starts from leakage during the ramp.

## Not done

- No mismatch run and no run at the crossings of the specification's ranges.
- The supply rejection of iota and the noise of the reference were not simulated.
