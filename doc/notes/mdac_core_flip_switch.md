# Flip-around switch too resistive at mid-rail

**What failed.** A first transmission gate of 10 um NMOS and 30 um PMOS measured 1.5 to 2 kOhm at 0.5 to 0.6 V at slow_cold, against the 400 Ohm budget.

**Cause.** At 1.08 V and 0 C both halves are near threshold at mid-rail. The NMOS sees 0.48 V of gate drive with 0.6 V of source-bulk bias, and the PMOS sees 0.6 V with its well at vdd.

**Fix.** The gate is now 76 um NMOS and 152 um PMOS, 367 Ohm at worst (0.56 V) over 0.4 to 0.8 V at slow_cold. We kept the PMOS well at vdd, since a well on the output would forward-bias toward a Cf plate that samples up to 0.91 V. We estimate that the larger gate adds about 0.2 pF to each output. The loop keeps 80 deg of phase margin with it.
