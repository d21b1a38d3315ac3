"""g_cal against the model's true gain, from the summary files of model records."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.transfer import MeasurementError, read_values

SUMMARY_NAMES = ("gcal", "true_gain", "conversions")


def read_summary(path):
    """The gcal, true_gain and conversions lines of one summary, each present exactly once."""
    summary = read_values(path, SUMMARY_NAMES)
    if summary["true_gain"] <= 0 or summary["gcal"] <= 0 or summary["conversions"] < 1:
        raise MeasurementError(f"{path} holds a gain or count out of range")
    return summary


def gcal_error_pct(summary):
    """g_cal corrects the gain, so g_cal times the true gain is 1 when it is exact."""
    return (summary["gcal"] * summary["true_gain"] - 1.0) * 100.0


def seed_figures(errors):
    """Mean, sigma and the error of largest magnitude, with its sign, over several seeds."""
    if len(errors) < 2:
        raise MeasurementError("the spread needs at least two seeds")
    mean = sum(errors) / len(errors)
    sigma = math.sqrt(sum((error - mean) ** 2 for error in errors) / (len(errors) - 1))
    worst = max(errors, key=abs)
    return {"gcal_error_pct_mean": mean, "gcal_error_pct_sigma": sigma, "gcal_error_pct_worst": worst}


def main(paths):
    if not paths:
        sys.exit("gcal: give one or more summary files")
    try:
        errors = [gcal_error_pct(read_summary(path)) for path in paths]
        figures = {"gcal_error_pct": errors[0]} if len(errors) == 1 else seed_figures(errors)
    except MeasurementError as error:
        sys.exit(f"gcal: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv[1:])
