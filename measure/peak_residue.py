"""Thresholds and peak residue of the peak_residue bench, from the records it wrote."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.stage_ramp import FAILED, logic
from measure.transfer import MeasurementError, peak_residue_vref, read_records, run_post, working

THRESHOLD_NAMES = ("m3", "m1", "p1", "p3")
CONVERSION_COLUMNS = ("comparator", "width", "vin", "residue", "reference", "pn", "output_cm", "summing_cm")


def evaluate(thresholds, conversions, vdd):
    """Threshold errors in mV (nan where the search ended at a bound) and the peak for each PN width.

    The normal width needs conversions beside all four thresholds, the wide one a conversion beside the
    threshold that moved furthest.

    Every figure is nan when a conversion left the working common mode.
    """
    figures = {}
    found = {}
    if sorted(thresholds["comparator"].astype(int)) != [0, 1, 2, 3]:
        raise MeasurementError("the threshold record must hold each comparator once")
    for comparator, error in zip(thresholds["comparator"].astype(int), thresholds["error_mv"]):
        found[comparator] = error != FAILED
        figures[f"threshold_{THRESHOLD_NAMES[comparator]}_mv"] = error if found[comparator] else float("nan")

    if any(np.any(conversions[name] == FAILED) for name in CONVERSION_COLUMNS):
        raise MeasurementError("a conversion measurement failed in the deck (value 999)")
    logic(conversions["pn"], vdd)
    if not working(conversions["output_cm"], conversions["summing_cm"]):
        return {name: float("nan") for name in figures} | {"peak_residue_vref": float("nan"), "peak_residue_wide_vref": float("nan")}
    errors = dict(zip(thresholds["comparator"].astype(int), thresholds["error_mv"]))
    worst = max(sorted(errors), key=lambda comparator: abs(errors[comparator]))
    for width, name, expected in ((0, "peak_residue_vref", {0, 1, 2, 3}), (1, "peak_residue_wide_vref", {worst})):
        chosen = conversions["width"] == width
        comparators = set(conversions["comparator"][chosen].astype(int))
        if not all(found.values()) or comparators != expected:
            figures[name] = float("nan")
            continue
        figures[name] = peak_residue_vref(conversions["residue"][chosen], conversions["reference"][chosen])
    return figures


def compute(folder, vdd):
    thresholds = read_records(folder / "thresholds.txt", ("comparator", "error_mv"))
    conversions = read_records(folder / "conversions.txt", CONVERSION_COLUMNS)
    return evaluate(thresholds, conversions, vdd)


def main():
    run_post("peak_residue", compute)


if __name__ == "__main__":
    main()
