# Both comparator outputs set near the threshold

**What failed.** Within 1 mV of the threshold the comparator sometimes set out and out_b together at typ, so the bisection could not tell the side.

**Cause.** Each side first had its own SR latch, set through an inverter from its latch node. Both latch nodes of the StrongARM dip together before they split, to 0.50 V at slow_hot and 0.56 V at typ. That is below the switching point of any CMOS buffer at these supplies (0.48 to 0.60 V for a kit NOR2 or a skewed inverter at mos_ss and mos_tt), so both buffers fired.

**Fix.**
- Each output buffer is a NOR of its latch node and the other side's output. The side that sets first locks the losing side out, so the pair works as an arbiter.
- The latch PMOS went to 2 um at L = 0.15 um to hold the dip near vdd/2.
- The bench prints nan for a comparator whose outputs are both high at the end of a trial.

Since then no bench trial has set both outputs, and design/strongarm_delay.py decides correctly at all four corners down to 0.1 mV (0.01 mV in a one-off run).
