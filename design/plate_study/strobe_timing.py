"""Strobe against the turn-off of the plate switches in a whole-stage run, from its waves and the switch's threshold."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure.transfer import MeasurementError  # noqa: E402

WAVES = "strobe_timing_waves.txt"
COLUMNS = ("vinp", "vinn", "gate_p", "gate_n", "strobe", "phi1e", "phi2", "ready0", "ready1", "ready2", "ready3")
# Constant-current threshold: 0.1 uA a square at 50 mV of drain voltage, source at the input, bulk on vss.
CURRENT_PER_SQUARE = 1e-7
DRAIN_V = 0.05
SOURCE_LEVELS = np.round(np.arange(0.2, 1.0001, 0.05), 3)
WARM_UP = 2
PERIOD = 100e-9
FIRST_EDGE = 50e-9


def plate_switch():
    """Instance parameters of xmn_plate0 in cells/bootstrap.spice."""
    text = (ROOT / "cells" / "bootstrap.spice").read_text()
    match = re.search(r"^xmn_plate0 \S+ \S+ \S+ \S+ sg13_lv_nmos ([^;\n]*)", text, flags=re.M)
    if not match:
        raise MeasurementError("no xmn_plate0 in cells/bootstrap.spice")
    parameters = match.group(1).strip()
    width = float(re.search(r"\bw=([\d.]+)u", parameters).group(1)) * 1e-6
    length = float(re.search(r"\bl=([\d.]+)u", parameters).group(1)) * 1e-6
    return parameters, width, length


def model_header(run_deck):
    """The kit libraries, options, temperature and parameters that signoff put ahead of the circuit."""
    lines = []
    for line in Path(run_deck).read_text().splitlines():
        if line.startswith(".include") and "models" not in line:
            break
        if line.startswith((".lib", ".include", ".option", ".temp", ".param")):
            lines.append(line)
    if not any(line.startswith(".lib") for line in lines):
        raise MeasurementError(f"{run_deck} names no model library")
    return lines


def switch_threshold(folder, header):
    """Constant-current threshold of the plate switch against its source level, from DC sweeps at this corner."""
    parameters, width, length = plate_switch()
    target = CURRENT_PER_SQUARE * width / length
    trials = "\n".join(f"""alter vsource dc = {level}
dc vgate 0 1.3 0.002
let drain_current = -i(vdrain)
meas dc vt when drain_current={target:.6g} rise=1
echo "{level} $&vt" >> plate_switch_vt.txt
destroy $curplot""" for level in SOURCE_LEVELS)
    deck = "\n".join(["plate switch threshold", *header, f"""
vsource source 0 0.3
vdrain drain source {DRAIN_V}
vgate gate source 0
xreplica drain gate source 0 sg13_lv_nmos {parameters}
.control
set num_threads=1
echo "source_v vt_v" > plate_switch_vt.txt
{trials}
.endc
.end
"""])
    path = Path(folder) / "plate_switch_vt.sp"
    path.write_text(deck)
    output = Path(folder) / "plate_switch_vt.txt"
    output.unlink(missing_ok=True)
    # The kit's PSP models are OSDI modules, which must be loaded before the deck is read.
    start = Path(folder) / "plate_switch_vt_init"
    start.mkdir(exist_ok=True)
    modules = sorted((Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    (start / ".spiceinit").write_text("".join(f"osdi {module}\n" for module in modules))
    run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                         env={**os.environ, "SPICE_USERINIT_DIR": str(start)})
    (Path(folder) / "plate_switch_vt.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or not output.exists():
        raise MeasurementError(f"the threshold deck failed, see {folder}/plate_switch_vt.log")
    rows = [line.split() for line in output.read_text().splitlines()[1:]]
    table = np.array(rows, dtype=float)
    if table.shape != (len(SOURCE_LEVELS), 2) or not np.all(np.isfinite(table)):
        raise MeasurementError(f"the threshold deck measured {table.shape[0]} of {len(SOURCE_LEVELS)} levels")
    return table


def read_waves(path):
    """time and the named columns of a wrdata file with one time column and vector names."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    data = np.array([line.split() for line in lines[1:] if line.strip()], dtype=float)
    if data.ndim != 2 or data.shape[1] != len(COLUMNS) + 1:
        raise MeasurementError(f"{path} holds {data.shape} values, expected {len(COLUMNS) + 1} columns")
    return data[:, 0], {name: data[:, index + 1] for index, name in enumerate(COLUMNS)}


def crossing(time, values, level, start, stop, rising, last=False):
    """Time at which values cross level in the given direction within [start, stop], by linear interpolation."""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if inside.size < 2:
        return None
    before, after = values[inside[:-1]] - level, values[inside[1:]] - level
    hits = np.nonzero((before < 0) & (after >= 0) if rising else (before > 0) & (after <= 0))[0]
    if hits.size == 0:
        return None
    index = inside[hits[-1] if last else hits[0]]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return float(time[index] + fraction * (time[index + 1] - time[index]))


def timing(time, waves, threshold, vdd):
    """One row for each measured conversion: strobe after each gate's turn-off, and phi2 after the last decision."""
    half = vdd / 2
    rows = []
    k = WARM_UP
    while FIRST_EDGE + k * PERIOD + 20e-9 < time[-1]:
        edge = FIRST_EDGE + k * PERIOD
        phi1e = crossing(time, waves["phi1e"], half, edge - 5e-9, edge + 10e-9, rising=False)
        strobe = crossing(time, waves["strobe"], half, edge, edge + 10e-9, rising=True)
        if phi1e is None or strobe is None:
            raise MeasurementError(f"conversion {k}: no phi1e fall or strobe rise near {edge * 1e9:.0f} ns")
        row = {"conversion": k, "phi1e_ns": phi1e * 1e9, "strobe_after_phi1e_ns": (strobe - phi1e) * 1e9}
        for side in ("p", "n"):
            vin = waves[f"vin{side}"]
            drive = waves[f"gate_{side}"] - vin - np.interp(vin, threshold[:, 0], threshold[:, 1])
            off = crossing(time, drive, 0.0, phi1e - 1e-9, edge + 15e-9, rising=False)
            if off is None:
                raise MeasurementError(f"conversion {k}: the {side} gate does not fall through vin + Vt")
            row[f"gate_{side}_off_after_phi1e_ns"] = (off - phi1e) * 1e9
            row[f"strobe_after_gate_{side}_ns"] = (strobe - off) * 1e9
            row[f"vin{side}_v"] = float(np.interp(off, time, vin))
        phi2 = crossing(time, waves["phi2"], half, strobe, edge + 20e-9, rising=True)
        readies = [crossing(time, waves[f"ready{j}"], half, strobe, edge + 20e-9, rising=True) for j in range(4)]
        if phi2 is None or any(ready is None for ready in readies):
            raise MeasurementError(f"conversion {k}: phi2 or a ready flag does not rise")
        row["decision_after_phi1e_ns"] = (max(readies) - phi1e) * 1e9
        row["phi2_after_decision_ns"] = (phi2 - max(readies)) * 1e9
        rows.append(row)
        k += 1
    if not rows:
        raise MeasurementError("the waves hold no measured conversion")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder with run.sp and the waves")
    args = parser.parse_args()
    folder = Path(args.folder)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else float(
            re.search(r"^\.param vdd=([\d.]+)", (folder / "run.sp").read_text(), flags=re.M).group(1))
        threshold = switch_threshold(folder, model_header(folder / "run.sp"))
        time, waves = read_waves(folder / WAVES)
        rows = timing(time, waves, threshold, vdd)
    except (MeasurementError, OSError, ValueError, AttributeError) as error:
        sys.exit(f"strobe_timing: {error}")
    names = list(rows[0])
    lines = [" ".join(names)] + [" ".join(f"{row[name]:.4f}" if isinstance(row[name], float) else str(row[name]) for name in names) for row in rows]
    (folder / "strobe_timing.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    margins = [min(row["strobe_after_gate_p_ns"], row["strobe_after_gate_n_ns"]) for row in rows]
    print(f"strobe_after_gate_min_ns = {min(margins):.4g}")
    print(f"gate_off_after_phi1e_max_ns = {max(max(row['gate_p_off_after_phi1e_ns'], row['gate_n_off_after_phi1e_ns']) for row in rows):.4g}")
    print(f"strobe_after_phi1e_ns = {np.mean([row['strobe_after_phi1e_ns'] for row in rows]):.4g}")
    print(f"decision_after_phi1e_max_ns = {max(row['decision_after_phi1e_ns'] for row in rows):.4g}")
    print(f"phi2_after_decision_min_ns = {min(row['phi2_after_decision_ns'] for row in rows):.4g}")


if __name__ == "__main__":
    main()
