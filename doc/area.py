"""Area of each schematic block, estimated from its devices and capacitors, for the datasheet."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"

# Source and drain diffusion beside each gate, and the spacing round a MIM unit.
DIFFUSION_UM = 0.6
MIM_MARGIN_UM = 0.6
# A small transistor takes at least what a kit inverter gives each of its two devices.
SMALLEST_MOS_UM2 = 2.7
# Devices take this share of a block's area; the rest is wiring and spacing.
UTILISATION = 0.5
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def cell_areas():
    areas = {}
    cell = None
    for line in LIBERTY.read_text().splitlines():
        name = re.match(r"\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", line)
        if name:
            cell = name.group(1)
        area = re.match(r"\s*area\s*:\s*([0-9.]+)", line)
        if area and cell:
            areas[cell] = float(area.group(1))
    return areas


def statements(path):
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split(";")[0].rstrip()
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        elif text and not text.startswith("*"):
            lines.append(text)
    return lines


def device_area_um2(fields, standard_cells):
    parameters = dict(field.split("=", 1) for field in fields if "=" in field)
    names = [field for field in fields if "=" not in field]
    model = names[-1]
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        return max(value(parameters["w"]) * 1e6 * (value(parameters["l"]) * 1e6 + DIFFUSION_UM), SMALLEST_MOS_UM2)
    if model == "cap_cmim":
        return (value(parameters["w"]) * 1e6 + MIM_MARGIN_UM) * (value(parameters["l"]) * 1e6 + MIM_MARGIN_UM)
    if model == "rppd":
        return value(parameters["w"]) * 1e6 * value(parameters["l"]) * 1e6 * 1.5
    if model in standard_cells:
        return standard_cells[model] * UTILISATION
    return None


def block_area_um2(name, standard_cells, skipped=()):
    """Device area of one block, leaving out the instances of the blocks named in skipped."""
    total = 0.0
    for line in statements(ROOT / "cells" / f"{name}.spice"):
        fields = line.split()
        if not fields[0].lower().startswith("x"):
            continue
        names = [field for field in fields if "=" not in field]
        if names[-1] == "cparasitic" or names[-1] in skipped:
            continue
        area = device_area_um2(fields, standard_cells)
        if area is None:
            sys.exit(f"area: {name}: no area for the device {names[-1]}")
        total += area
    return total


def main():
    standard_cells = cell_areas()
    blocks = sorted(path.stem for path in (ROOT / "cells").glob("*.spice"))
    instances = {}
    for line in statements(ROOT / "cells" / "stage.spice"):
        names = [field for field in line.split() if "=" not in field]
        if names[0].lower().startswith("x") and names[-1] in blocks:
            instances[names[-1]] = instances.get(names[-1], 0) + 1
    print("| block | instances | devices of one, um2 | estimate of all with wiring, um2 |")
    print("|---|---|---|---|")
    for name in blocks:
        if name in ("stage", "mdac_core", "ota"):
            continue
        devices = block_area_um2(name, standard_cells)
        count = instances.get(name, 0)
        print(f"| {name} | {count} | {devices:.0f} | {count * devices / UTILISATION:.0f} |")
    glue = block_area_um2("stage", standard_cells, skipped=blocks)
    print(f"| stage switches and decoupling | 1 | {glue:.0f} | {glue / UTILISATION:.0f} |")


if __name__ == "__main__":
    main()
