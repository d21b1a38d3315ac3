# No operating point for ota_loop at two slow crossings on the drawn core

**What failed.** ota_loop through signoff/stage.toml, with the core extracted from its layout, found no operating point with slow devices at 1.32 V and 0 C (`signoff sim signoff/stage.toml ota_loop --corner slow_cold --at vdd=1.32 -j 1`), nor with slow devices and fast passives at 1.08 V and 70 C (`signoff sim crossings/stage_crossings.toml ota_loop --corner slow_devices_fast_passives -j 1`). Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient operating point that ngspice falls back to had not finished after 9 and 5 min of CPU, when we stopped the runs. The locked corners, slow_cold among them, converge, and so did the schematic core at both crossings.

**Cause.** Not found. The bench holds the summing nodes and the CMFB control through 1 TH inductors, and the extracted core adds 650 capacitors and a body net for each rppd, which `rshunt=1e12` ties down at the locked corners.

**Not fixed.** The case stands in signoff/pending under its own key. A .nodeset of the core's inner nodes from a converged corner, or the bench's operating point taken in two steps (the bias alone first), are the next things to try.
