"""Model bench: block parameters from the transistors at this corner, then the long record in Verilator."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np

from measure.gain_match import gain_match_pct
from measure.gcal import gcal_error_pct, read_summary
from measure.spectrum import SpectrumError, coherent_bin, read_codes, tone_figures
from measure.stage_ramp import logic
from measure.transfer import MeasurementError, read_records, read_values, working

BINARY = ROOT / "build" / "model" / "record"
CONVERSIONS = 2**23
RECORD = 2**14
TONE_FRACTION = 0.1
AMPLITUDE_DBFS = -0.5
GAIN_ERROR = -0.01
SEED = 1
TRANSISTOR_COLUMNS = ("conversion", "vin", "residue", "reference", "t0", "t1", "t2", "t3", "pn", "output_cm", "summing_cm")
MODEL_COLUMNS = ("vin", "t0", "t1", "t2", "t3", "pn", "residue")


class BenchError(RuntimeError):
    pass


def run(command, folder, log_name):
    with open(folder / log_name, "w") as log:
        result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} failed with {result.returncode}, see {folder / log_name}")


# PARAMETERS
def parameters(folder, mismatch):
    command = [sys.executable, str(ROOT / "model" / "parameters.py")] + (["--mismatch"] if mismatch else [])
    with open(folder / "parameters.log", "w") as log:
        result = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"the parameter runs failed, see {folder / 'parameters.log'}")
    return read_values(folder / "parameters.txt", ("vref", "noise_input_rms"))


def build():
    with open(os.devnull, "w") as quiet:
        result = subprocess.run([str(ROOT / "model" / "build.sh")], stdout=quiet, stderr=sys.stderr)
    if result.returncode != 0 or not BINARY.is_file():
        raise BenchError("the model binary could not be built")


# GAIN AGAINST THE TRANSISTORS
def transistor_conversions(folder, vdd):
    records = read_records(folder / "conversions.txt", TRANSISTOR_COLUMNS)
    if not working(records["output_cm"], records["summing_cm"]):
        raise BenchError("the transistor run did not reach its working state")
    thermometer = np.column_stack([logic(records[name], vdd) for name in ("t0", "t1", "t2", "t3")])
    return {
        "vin": records["vin"],
        "thermometer": thermometer,
        "pn": 2 * logic(records["pn"], vdd) - 1,
        "residue": records["residue"],
        "reference": records["reference"],
    }


def model_conversions(folder, transistor):
    points = folder / "points.txt"
    lines = [f"{vin:.9g} {int(pn > 0)}" for vin, pn in zip(transistor["vin"], transistor["pn"])]
    points.write_text("\n".join(lines) + "\n")
    run([str(BINARY), f"+parameters={folder / 'parameters.txt'}", f"+points={points}", f"+out={folder / 'model_points.txt'}"], folder, "model_points.log")
    rows = [line.split() for line in (folder / "model_points.txt").read_text().splitlines() if line.strip()]
    if len(rows) != len(lines) or any(len(row) != len(MODEL_COLUMNS) for row in rows):
        raise BenchError("the model's points file does not hold one conversion for each input")
    table = np.array(rows, dtype=float)
    return {
        "vin": table[:, 0],
        "thermometer": table[:, 1:5].astype(int),
        "pn": 2 * table[:, 5].astype(int) - 1,
        "residue": table[:, 6],
    }


# LONG RECORD
def record(folder, seed, parameters=None, trace=False):
    """The tone record in folder: the last words in record.txt, g_cal in summary.txt, and on request its trace."""
    tone_bin = coherent_bin(RECORD, TONE_FRACTION)
    out = folder / "record.txt"
    summary = folder / "summary.txt"
    run(
        [
            str(BINARY),
            f"+parameters={parameters or folder / 'parameters.txt'}",
            f"+seed={seed}",
            f"+gain_error={GAIN_ERROR}",
            f"+conversions={CONVERSIONS}",
            f"+bin={tone_bin}",
            f"+record={RECORD}",
            f"+amplitude_dbfs={AMPLITUDE_DBFS}",
            f"+out={out}",
            f"+summary={summary}",
        ] + ([f"+trace={folder / 'trace.txt'}"] if trace else []),
        folder,
        "record.log",
    )
    values = read_summary(summary)
    if int(values["conversions"]) != CONVERSIONS:
        raise BenchError(f"the record ran {values['conversions']:.0f} conversions, not {CONVERSIONS}")
    figures = tone_figures(read_codes(out), tone_bin)
    figures["gcal_error_pct"] = gcal_error_pct(values)
    return figures


def record_only(args):
    """The tone record alone, outside signoff, from a given parameter file."""
    folder = Path(args.record).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        build()
        figures = record(folder, args.seed, Path(args.parameters).resolve(), args.trace)
    except (BenchError, MeasurementError, SpectrumError, OSError, ValueError) as error:
        sys.exit(f"model: {error}")
    for name in ("sndr_db", "sfdr_db", "gcal_error_pct"):
        print(f"{name} = {figures[name]:.4f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mismatch", action="store_true", help="capacitors of this mismatch sample, record only")
    parser.add_argument("--record", metavar="FOLDER", help="only the tone record, into FOLDER, from --parameters")
    parser.add_argument("--parameters", default="tests/cases/model_parameters_nominal.txt")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--trace", action="store_true", help="with --record, g_cal over the record in trace.txt")
    args = parser.parse_args()
    if args.record:
        record_only(args)
        return
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        values = parameters(folder, args.mismatch)
        build()
        figures = record(folder, SEED)
        if args.mismatch:
            print(f"sfdr_db = {figures['sfdr_db']:.3f}")
            print(f"sndr_db = {figures['sndr_db']:.3f}")
            return
        transistor = transistor_conversions(folder, vdd)
        model = model_conversions(folder, transistor)
        match, measured, modelled = gain_match_pct(transistor, model, transistor["reference"], values["vref"])
    except (BenchError, MeasurementError, SpectrumError, OSError, ValueError, KeyError) as error:
        sys.exit(f"model: {error}")
    print(f"gain_match_pct = {match:.4f}")
    print(f"stage_gain_transistor = {measured:.6f}")
    print(f"stage_gain_model = {modelled:.6f}")
    print(f"sndr_db = {figures['sndr_db']:.3f}")
    print(f"sfdr_db = {figures['sfdr_db']:.3f}")
    # The row bounds the size of the error; its sign goes out under a name of its own.
    print(f"gcal_error_pct = {abs(figures['gcal_error_pct']):.4f}")
    print(f"gcal_error_signed_pct = {figures['gcal_error_pct']:.4f}")
    # The noise is an estimate from .noise: ngspice's devices are silent in transient.
    print(f"noise_input_estimate_uv = {1e6 * values['noise_input_rms']:.1f}")


if __name__ == "__main__":
    main()
