"""Code error and residue error of the stage_ramp bench, from the conversions it wrote."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.transfer import MeasurementError, code_error_lsb, decode_all, ideal_residue, read_records, residue_error_mv, run_post, working

COLUMNS = ("conversion", "vin", "residue", "reference", "t0", "t1", "t2", "t3", "pn", "output_cm", "summing_cm")
FAILED = 999
PN_WEIGHT = 256
FIGURES = ("code_error_lsb", "residue_error_mv", "stage_gain")


def logic(levels, vdd):
    """Logic levels to bits, refusing any level between 20% and 80% of vdd."""
    levels = np.asarray(levels, dtype=float)
    undecided = np.abs(levels - vdd / 2) < 0.3 * vdd
    if np.any(undecided):
        raise MeasurementError(f"logic levels near mid-rail: {levels[undecided]}")
    return (levels > vdd / 2).astype(int)


def thermometer(records, vdd):
    """Rows of t0..t3 bits, one for each conversion."""
    return np.column_stack([logic(records[name], vdd) for name in ("t0", "t1", "t2", "t3")])


def decisions(records, vdd):
    """D, S and P (+-1) of each conversion from its recorded t0..t3 and pn levels."""
    dac, shift = decode_all(thermometer(records, vdd))
    return dac, shift, 2 * logic(records["pn"], vdd) - 1


def usable(records):
    """True when the stage stayed in its working state; a failed measurement (999) is refused."""
    if any(np.any(values == FAILED) for values in records.values()):
        raise MeasurementError("a measurement failed in the deck (value 999)")
    return working(records["output_cm"], records["summing_cm"])


def evaluate(records, vdd, pn_weight=PN_WEIGHT):
    """Figures of a record, all nan off the working state; the transfer is taken against the reference at the stage's pins."""
    if not usable(records):
        return {name: float("nan") for name in FIGURES}
    dac, shift, pn = decisions(records, vdd)
    vref = records["reference"]
    ideal = ideal_residue(records["vin"], dac, shift, pn, pn_weight / 2048, vref)
    residue_error, gain = residue_error_mv(records["residue"], ideal)
    code_error = code_error_lsb(records["vin"], records["residue"], dac, shift, pn, pn_weight, vref)
    return {"code_error_lsb": code_error, "residue_error_mv": residue_error, "stage_gain": gain}


def compute(folder, vdd):
    return evaluate(read_records(folder / "conversions.txt", COLUMNS), vdd)


def main():
    run_post("stage_ramp", compute)


if __name__ == "__main__":
    main()
