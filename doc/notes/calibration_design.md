# Calibration logic

The calibration (top module `calibration`, rtl/calibration.sv) launches the PN bit and the mode bits to the stage, finds the inverse stage gain g_cal by correlating the PN dither in the backend word R, and rebuilds the output word

    Dout = (g_cal R - w P + 2048 (D + S)) / 2

with w = 256, 384 in the wide mode and 0 with PN off. It is one clock domain at 10 MHz with an asynchronous active-low reset, 373 flip-flops and about 4,200 cells.

## Ports

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | 10 MHz, rising edge launches pn and reads t and r |
| reset_n | in | 1 | asynchronous reset, active low |
| t | in | 4 | comparator thermometer t0..t3, valid from 5 ns after the falling edge to the next falling edge |
| r | in | 12, signed | backend word R, from a register clocked on the rising edge |
| pn_enable | in | 1 | PN on, synchronised by two flip-flops |
| pn_wide_mode | in | 1 | 3Vref/16 PN, synchronised by two flip-flops |
| pn | out | 1 | PN bit (1 is P = +1), bit 0 of a 31-bit LFSR (x^31 + x^28 + 1) |
| pn_en, pn_wide | out | 1 | registered mode bits, launched with pn |
| dout | out | 12, signed | corrected word, saturating at -2048 and +2047 |
| overrange | out | 1 | dout was saturated |
| g_cal | out | 24 | inverse gain, unsigned with 23 fractional bits (1.0 is 0x800000) |

## Alignment

The stage latches pn, pn_en and pn_wide at the falling edge, 50 ns after the launch, and converts. At the next rising edge the calibration reads t of that conversion and the backend samples its residue. The first stage of the delay line takes {pn, pn_en, pn_wide, t} at that same edge, while pn still holds the bit of that conversion. The backend's word of the conversion sampled at rising edge k is in r from edge k + LATENCY - 1, so a delay line of LATENCY stages hands each r its own P, mode bits and code. LATENCY is a parameter (3), and the model's backend uses the same value.

## Estimator

Each conversion uses its region r (D + S + 2, from t as the stage decodes it) and three quantities in 12-bit LSB with 4 fractional bits:

- x = g_cal R - w P, rounded, which also gives Dout;
- the region mean m_r, an exponential mean of x with a time constant of 256 conversions in that region;
- e = x - m_r, the error of the update, taken with the mean before this conversion's update.

The update is g_cal <- g_cal - mu_n k_r P e / w. We made the parts of it cheap in logic:

- k_r is a power of two near the inverse variance of e in the region. The mean absolute deviation of e is kept per region (time constant 256), and k_r = 2^(18 - q) with q = 2 log2 of it to half a bit, limited to 1 to 16. A NumPy check on a -0.5 dBFS tone gave 0.0459% one sigma with power-of-two weights against 0.0450% with exact ones.
- The step counter adds k_r at each update and mu_n = 0.75 / 2^msb of it. The counter is the sum of the weights, so mu_n k_r is the normalised 1/n step without a division, falling in power-of-two stages.
- The factor 0.75 makes 0.75/w equal to 3/1024 or 2/1024, so the division by w is exact and the update is a shift of 3e or 2e.
- g_cal is held in 1.40 fixed point. Every update is a left shift of an integer, so nothing is truncated. The counter saturates at 2^27, where the step stops falling.

After reset g_cal is 1.0 and the counter 2^11, which weighs the reset value like a few hundred conversions of a full-scale tone.

## Modes and guards

- With PN off (pn_en of the conversion low) w = 0, so Dout needs no PN term, and g_cal, the counter and the weights hold.
- A change of pn_wide in the delay line restarts the counter at 2^20, which keeps g_cal and lets the new mode's target pull it within about 2^20 conversions.
- The update is skipped for both signs of P when |x| + w >= g_cal (2048 - 16) or R sits on a rail, because the other sign of P could have clipped. The region statistics skip those conversions too.
- g_cal saturates at 0.75 and 1.25.

## Registers

| register | bits | reset |
|---|---|---|
| lfsr | 31 | 0x2AC35F19 |
| enable_sync, wide_sync | 2 + 2 | 0 |
| pn_en, pn_wide | 2 | 0 |
| delay line | 7 x LATENCY | 0 |
| gain (g_cal and its 17 lower bits) | 41 | 1.0 |
| step_count | 27 | 2^11 |
| last_wide | 1 | 0 |
| mean_sum | 5 x 25 | 0 |
| spread_sum | 5 x 22 | 512 LSB |
| dout, overrange | 13 | 0 |

## Parameters

| parameter | value | meaning |
|---|---|---|
| LATENCY | 3 | backend registers, the length of the delay line |
| LFSR_SEED | 0x2AC35F19 | LFSR state at reset |
| MEAN_SHIFT, SPREAD_SHIFT | 8, 8 | time constants of the region statistics, 2^8 conversions |
| STEP_START, STEP_RESTART | 11, 20 | counter at reset and at a change of width (log2) |
| STEP_BITS | 27 | counter width |
| WEIGHT_REFERENCE, WEIGHT_SHIFT_MAX | 18, 4 | k_r = 1 at a deviation of 512 LSB, at most 16 |
| GAIN_MIN, GAIN_MAX | 0.75, 1.25 | g_cal saturation |
| CLIP_MARGIN | 16 | LSB kept below the backend rail by the clip guard |

A Yosys synthesis on the kit's slow Liberty (1.08 V, 125 C, before placement) gave 4,168 cells, 59,163 um2 and a longest path of 23.6 ns from r to the gain register, against the 100 ns period.

## Verification

cal_bench (tb/cal_bench.sv) runs the model stage, the ideal backend and this logic in Verilator at the nominal parameters. Every Dout is compared with the ideal word 2048 Vi/Vref, clamped, of its own conversion. The largest error allowed is 12 LSB: noise is 0.8 LSB rms and a gain 0.4% off adds 2.6 LSB, while a one-conversion slip of P, pn_en or pn_wide costs 128, 128 or 64 LSB and a slip of t or of the word 1024 LSB or more. The rms limit is 1.5 LSB against 0.9 to 1.0 LSB measured.

| case | checks | limit |
|---|---|---|
| convergence from reset, gain 3% low, 2^21 conversions of a -0.5 dBFS tone | g_cal against the true gain | 0.4% (about 5 sigma) |
| PN off for 2^16 conversions, then on | g_cal holds to the bit, then moves again; Dout across both changes | exact; 12 LSB |
| 4096 conversions at +-1.47 Vref, where one PN sign clips | g_cal holds to the bit, every word on the rail with overrange | exact |
| 1.6 Vref tone for 2^18 conversions | change of g_cal | 0.15% (sigma about 0.04%) |
| +-Vref held | Dout within 4 LSB of the rail, overrange only on the rail, no wrong sign | 4 LSB |
| +-1.3 Vref held, ramp over +-1.4 Vref | every word on the rail with overrange, ramp within 12 LSB | exact; 12 LSB |
| pn_wide on and off | counter restarted at 2^20, g_cal within 0.4%, Dout across the change | exact; 0.4%; 12 LSB |
| gain step of 1% with a change of width, 2^21 conversions | g_cal against the true gain | 0.3% (0.5% would remain without the restart) |
| reset in a run | outputs at their reset values, reconvergence in 2^21 conversions | exact; 0.4% |
| stage gain 40% low and 40% high, from reset, 2^21 conversions each | g_cal never beyond 1.25 or 0.75 over the next 4096 conversions, and within 0.1% of that limit | exact; 0.1% |

Each planted slip below was built into a copy of the logic and run through the bench. Every one failed it. The counts are of the 102 checks that the bench had before the gain-limit case, except for the last row, which was run on the 106 of today's bench.

| slip | failed checks |
|---|---|
| P one conversion late or early | 32 of 102, g_cal and Dout in every case |
| pn_en one conversion late or early | 2, Dout across the PN off and on changes |
| pn_wide one conversion late or early | 2 or 4, Dout across the width changes and the restart |
| t one conversion late | 43 |
| delay line one stage short or long | 40, 54 |
| only the clipped sign skipped | 10, among them the exact hold at +-1.47 Vref and the 1.6 Vref tone |
| no restart on a change of width | 4 |
| g_cal updated with PN off | 1, the exact hold |
| PN weight 256 in the wide mode | 12 |
| both saturation limits removed | 2, g_cal beyond its limit on all 4096 conversions of each gain-limit case |

cal_reset (tb/cal_reset.sv) runs in Icarus. It asserts reset while every input is unknown, then drives known inputs, switches both modes, resets again in the run, and counts every output bit that is x or z at any of its 457 samples. It reads 0. Removing the reset of the delay line or of the region means reads 12 and 36.

An output count alone missed a register without reset. The loops that find the top set bit of the spread and of the step counter used `if`, which reads an unknown bit as 0, so with the reset of step_count deleted the test still read 0 unknown outputs while the counter was all x. On silicon a random power-up count can set the step near its floor, which by estimate leaves about 0.7% of a 1% gain error after 2^23 conversions. We made two changes:

- The bit scans use the conditional operator, so an unknown bit reaches g_cal in simulation. With the step counter's reset deleted, cal_reset now reads 36 unknown outputs.
- The test reads every register of the design at every sample as well (`unknown_register_bits`), and cal_reset.sh fails when any bit was unknown. The same slip gives 132 unknown register bits.

The slip is kept as the planted fault tests/faults/calibration_step_no_reset.patch on the logic_reset row. The flow of the changed logic (`make flow`, 3 min 57 s wall, 6.5 CPU-minutes) gave setup slack 44.43 and 44.65 ns and hold slack 0.288 and 0.094 ns at the slow and fast corners, with no routing violation.

## Results

| figure | value | command | CPU |
|---|---|---|---|
| cal_bench failures | 0 of 106 checks | `make cal-bench` | 24 s wall for build and run |
| cal_reset unknown outputs | 0 | `make cal-reset` | 0.2 s |
| g_cal error, 2^23 conversions, gain 1% low, seed 1 | -0.033% | `make gcal` | 9.9 s |
| g_cal error over 30 seeds | mean -0.004%, sigma 0.042%, worst -0.103% | `make gcal-seeds` | 246 s (2 min 5 s on 2 cores) |

The g_cal figures in this table come from the model with the nominal parameters (tests/cases/model_parameters_nominal.txt). The specification's limit is 0.2%. The model bench (`model/bench.py`) now takes its parameters from the transistors at each corner and reads SNDR with measure/spectrum.py; its figures at every corner are in the README and the datasheet, with the run that made them.
