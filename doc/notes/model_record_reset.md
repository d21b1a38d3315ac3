# Reset of the calibration in the Verilator tops

**What failed.** The first record ended with g_cal = 0 and words stuck near the rails.

**Cause.** reset_n started at 0 at time zero and rose 10 ns later, before the first clock edge. Verilator does not see a falling edge of a signal that starts low, and no rising clk edge came while reset_n was low, so no flip-flop was ever reset. Verilator's two-state start value of 0 left g_cal at 0 and the step counter at 0.

**Fix.** Every Verilator top holds reset_n low over the first rising clk edge. The Icarus reset test starts reset_n from x, so that its fall to 0 is an edge, and it checks the outputs before any clock edge as well.
