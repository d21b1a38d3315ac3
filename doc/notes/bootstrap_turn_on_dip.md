# Bottom plate below ground as track starts

**What failed.** In the first cut (connect pulled to the bottom plate on phi1, gate charged from the top plate only) the bottom plate fell to -0.34 V at the start of each track at typ. connect followed it, and the devices between connect and vdd saw 1.53 to 1.55 V.

**Cause.** The boost capacitor charges the switch gates (about 100 fF) before xmn_input conducts. While xmn_ground is already off the bottom plate floats, so it gives up the same charge and falls until the junctions clamp it. Driving the bottom plate from the input on phi1 instead lifted the top plate above vdd + 0.1 V while the gate was still near ground.

**Fix.**
- The gate is precharged from vdd through xmn_precharge and the cascode, so xmn_input conducts before the top plate is connected. connect only goes low through xmn_follow, whose gate is the boosted gate, and through the weak xmn_start.
- xmn_follow sits under a cascode gated by vdd, so the kick that connect takes at the clock edge no longer reaches it.
- A 1 um x 1 um cap_cmim from phi1 to the discharge node cancels most of the clock kick of xmn_discharge, which had pulled the gate 14 mV below ground at fast_cold.

The bottom plate now stays within 16 mV of ground at every corner (bootstrap_stress). At fast_cold no device between connect or the gate and vdd sees more than 1.3204 V.
