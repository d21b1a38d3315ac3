# Bench access to the CMFB control node of the drawn core

**What failed.** Once mdac_core had its layout key, stage_ramp stopped before its first time point at typ: `.ic v(xstage.xcore.xamplifier.control)` in benches/stage_fixture.spice was a syntax error, since the node did not exist (`signoff sim signoff/stage.toml stage_ramp --corner typ -j 1`, 6 s).

**Cause.** The extracted core is flat, so the OTA's control node is xamplifier_control inside it. signoff renames such probes only in the deck itself and only for a drawn cell instantiated there, while the fixture is an included file and reaches the core through xstage. The same name was needed on the schematic, which the benches also run.

**Fix.** The CMFB control and reference are pins of the OTA (control, reference) and of the core (cmfb_control, cmfb_reference), labelled on metal in the layout. The stage wires them to nets of its own, so the fixture starts `v(xstage.cmfb_control)` and ota_loop holds and injects at `cmfb_control` on the schematic and on the extracted netlist alike. LVS matches 27 ports.
