from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SWITCH_PREFIXES = ("xdac_", "xshift_", "xpn_", "xwide_")


def device_lines(path, prefixes):
    """Element lines with the given name prefixes, comments dropped and vss written as ground."""
    lines = {}
    for line in (ROOT / path).read_text().splitlines():
        fields = line.split(";")[0].split()
        if fields and fields[0].startswith(prefixes):
            lines[fields[0]] = ["0" if field == "vss" else field for field in fields]
    return lines


def test_loop_benches_hold_the_stage_switches():
    stage = device_lines("cells/stage.spice", SWITCH_PREFIXES)
    bench = device_lines("benches/mid_code_switches.spice", SWITCH_PREFIXES)
    assert len(stage) == 48
    assert bench == stage


def test_loop_benches_hold_the_stage_wire_loads():
    stage = device_lines("cells/stage.spice", ("xw_",))
    bench = device_lines("benches/mid_code_switches.spice", ("xw_",))
    assert bench
    for name, fields in bench.items():
        stage_name = name.replace("_outp", "_voutp").replace("_outn", "_voutn")
        assert stage_name in stage, name
        assert fields[3:] == stage[stage_name][3:], name


def test_mid_code_closes_only_the_mid_gates():
    levels = {}
    for line in (ROOT / "benches/mid_code_switches.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("r") and fields[1].startswith("control_"):
            levels[fields[2]] = fields[1]
    assert len(levels) == 24
    for gate, level in levels.items():
        closed = "_mid" in gate
        on_level = "control_low" if gate.endswith("_b") else "control_high"
        assert (level == on_level) == closed, gate
