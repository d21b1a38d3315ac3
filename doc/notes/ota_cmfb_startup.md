# Slow common-mode start from the operating point

**What failed.** A scratch transient of the core (six conversions, typ) started with the output common mode at 29 mV and reached only 0.51 V after six cycles.

**Cause.** The CMFB control node holds charge and has no DC path, so the operating point leaves it wherever the solver lands, here with the outputs near ground. Each phi1 then shares the refresh charge with the sense caps, and with 31 fF refresh caps against 62 fF sense caps only a third of the error went per cycle.

**Fix.** The refresh caps are now 125 fF, twice the sense caps, and two thirds of the error goes per cycle. The same transient reaches 0.59 V at the sixth cycle, and the residue at vi = 0.1 V settles to 0.19996 V from the third cycle on.

Any whole-stage bench still starts from that operating point. It should convert about six times before its first measured conversion.
