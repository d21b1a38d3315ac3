# Output common mode off by up to 28 mV

**What failed.** The first cut put the output common mode 9 to 22 mV below vcm. With cascoded mirror references it moved to 20 to 28 mV above.

**Cause.** The CMFB only trims two of the seven load units of each side. Any ratio error among the tail, the fixed loads and the reference branch has to be made up through control, and the output common mode moves by that current over the loop transconductance (about 160 uS). The PMOS units feeding the NMOS references ran at 0.8 V of VSD against 0.3 to 0.6 V on the tail, which put 4.5% more current into the fixed loads.

**Fix.** The reference feed now passes through a copy of the input pair whose gate sits at vcm/2, the level of vcmi. Its source then tracks the tail node, and the feeding unit sees the tail's VSD. The load references also sit under cascode copies at the loads' 0.2 V. The output common mode is now 4 to 7 mV above vcm at every corner.
