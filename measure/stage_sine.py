"""Peak residue, decision error, residue error and code error of the stage_sine bench."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.stage_ramp import FAILED, PN_WEIGHT, decisions, thermometer, usable
from measure.transfer import (
    BACKEND_HALF_RANGE,
    MeasurementError,
    code_error_lsb,
    ideal_residue,
    peak_residue_vref,
    read_records,
    run_post,
)

COLUMNS = ("conversion", "vin", "slope", "plate0", "plate1", "plate2", "plate3", "residue", "reference", "t0", "t1", "t2", "t3", "pn", "output_cm", "summing_cm")
EDGE_COLUMNS = ("conversion", "clock_fall", "phi1e_fall", "phi1_fall", "strobe_rise", "phi2_rise", "clock_rise", "phi2e_fall",
                "phi2_fall")
EDGES = {
    "phi1e_fall": "clock_fall", "phi1_fall": "clock_fall", "strobe_rise": "clock_fall", "phi2_rise": "clock_fall",
    "phi2e_fall": "clock_rise", "phi2_fall": "clock_rise",
}
THRESHOLDS = (-0.75, -0.25, 0.25, 0.75)
FIGURES = ("peak_residue_vref", "decision_error_mv", "tracking_error_mv", "plate_lag_ns", "residue_error_mv", "code_error_lsb",
           "sampling_delay_ns", "stage_gain")


def decision_error(vin, rows, vref):
    """Largest distance (V) by which the input lay beyond a threshold that its comparator decided against.

    rows holds the t0..t3 bits of each conversion; the thresholds are in units of each conversion's vref.
    """
    vin = np.asarray(vin, dtype=float)
    bits = np.asarray(rows, dtype=int)
    thresholds = np.outer(np.asarray(vref, dtype=float) * np.ones(vin.size), THRESHOLDS)
    if bits.shape != thresholds.shape:
        raise MeasurementError(f"need t0..t3 for each of {vin.size} conversions, got shape {bits.shape}")
    beyond = vin[:, None] - thresholds
    against = np.where(bits == 1, -beyond, beyond)
    return float(max(0.0, np.max(against)))


def sine_rate_and_amplitude(vin, slope):
    """Angular frequency and amplitude of a sine from samples of it and of its slope.

    For a sine, slope^2 = w^2 A^2 - w^2 vin^2, a straight line in vin^2.
    """
    vin = np.asarray(vin, dtype=float)
    slope = np.asarray(slope, dtype=float)
    if vin.size < 3 or np.ptp(vin ** 2) == 0:
        raise MeasurementError("the sine needs three or more samples at different levels")
    rate, intercept = np.polyfit(vin ** 2, slope ** 2, 1)
    if rate >= 0 or intercept <= 0:
        raise MeasurementError("the input samples and slopes do not lie on a sine")
    omega = float(np.sqrt(-rate))
    return omega, float(np.sqrt(intercept)) / omega


def tracking_error(vin, slope, plates, vref):
    """Decision error that each comparator's tracking would cause at its own threshold, and its lag.

    vin is the sample that the MDAC holds and plates holds, for each comparator, the plate difference
    it decided on. Each is fitted as vin - lag slope + offset + gain_error vin over the conversions,
    since a switch pedestal that grows with the input shifts each threshold by its own level times
    gain_error. The error at a comparator's threshold is its offset plus gain_error times the
    threshold, plus its lag times the sine's slope there. Returns the largest error (V) and the lag
    (s, positive where the comparator sees an older input than the MDAC holds) of largest magnitude.
    """
    vin = np.asarray(vin, dtype=float)
    slope = np.asarray(slope, dtype=float)
    plates = np.asarray(plates, dtype=float)
    if plates.shape != (4, vin.size):
        raise MeasurementError(f"need four plate records of {vin.size} conversions, got shape {plates.shape}")
    omega, amplitude = sine_rate_and_amplitude(vin, slope)
    basis = np.column_stack([np.ones(vin.size), vin, -slope])
    if np.linalg.matrix_rank(basis) < 3:
        raise MeasurementError("the samples cannot separate offset, gain error and lag")
    errors, lags = [], []
    for plate, threshold in zip(plates, THRESHOLDS):
        (offset, gain_error, lag), *_ = np.linalg.lstsq(basis, plate - vin, rcond=None)
        level = threshold * float(np.mean(vref))
        threshold_slope = omega * np.sqrt(max(amplitude ** 2 - level ** 2, 0.0))
        errors.append(abs(offset + gain_error * level) + abs(lag) * threshold_slope)
        lags.append(lag)
    return float(max(errors)), float(lags[int(np.argmax(np.abs(lags)))])


def fit_gain_and_delay(residue, vin, slope, dac, shift, pn, pn_fraction, vref):
    """Gain and sampling delay (s) that best map the ideal residue of vin + delay slope onto the measured one.

    The residue is linear in the gain and in gain times delay, so one least-squares solve gives both.
    """
    residue = np.asarray(residue, dtype=float)
    ideal = ideal_residue(vin, dac, shift, pn, pn_fraction, vref)
    basis = np.column_stack([ideal, 2 * np.asarray(slope, dtype=float)])
    if residue.size < 3 or basis.shape[0] != residue.size:
        raise MeasurementError("the fit needs at least three paired residues")
    if np.linalg.matrix_rank(basis) < 2:
        raise MeasurementError("the input slopes and ideal residues cannot separate gain and delay")
    (gain, gain_delay), *_ = np.linalg.lstsq(basis, residue, rcond=None)
    if gain <= 0:
        raise MeasurementError(f"the fitted gain is not positive: {gain}")
    return float(gain), float(gain_delay / gain)


def evaluate(records, vdd, pn_weight=PN_WEIGHT):
    """Figures of a record, all nan off the working state.

    The sample that the MDAC holds is the input at the fitted sampling delay from phi1e. Decisions,
    tracking and code error are judged against it.
    """
    if not usable(records):
        return {name: float("nan") for name in FIGURES}
    dac, shift, pn = decisions(records, vdd)
    vref = records["reference"]
    pn_fraction = pn_weight / BACKEND_HALF_RANGE
    gain, delay = fit_gain_and_delay(records["residue"], records["vin"], records["slope"], dac, shift, pn, pn_fraction, vref)
    held = records["vin"] + delay * records["slope"]
    ideal = ideal_residue(held, dac, shift, pn, pn_fraction, vref)
    residue_error = np.max(np.abs(records["residue"] / gain - ideal))
    plates = np.array([records[f"plate{index}"] for index in range(4)])
    tracking, lag = tracking_error(held, records["slope"], plates, vref)
    return {
        "peak_residue_vref": peak_residue_vref(records["residue"], vref),
        "decision_error_mv": decision_error(held, thermometer(records, vdd), vref) * 1e3,
        "tracking_error_mv": tracking * 1e3,
        "plate_lag_ns": lag * 1e9,
        "residue_error_mv": float(residue_error) * 1e3,
        "code_error_lsb": code_error_lsb(held, records["residue"], dac, shift, pn, pn_weight, vref),
        "sampling_delay_ns": delay * 1e9,
        "stage_gain": gain,
    }


def edge_delays(edges):
    """Latest delay (ns) of each clock edge after the clk edge that starts it, over the conversions."""
    if any(np.any(values == FAILED) for values in edges.values()):
        raise MeasurementError("an edge was not found in the deck (value 999)")
    delays = {}
    for edge, reference in EDGES.items():
        delay = edges[edge] - edges[reference]
        if np.any(delay <= 0) or np.any(delay >= 50e-9):
            raise MeasurementError(f"{edge} does not follow its clk edge within half a period: {delay}")
        delays[f"{edge}_ns"] = float(np.max(delay)) * 1e9
    return delays


def compute(folder, vdd):
    figures = evaluate(read_records(folder / "conversions.txt", COLUMNS), vdd)
    figures.update(edge_delays(read_records(folder / "edges.txt", EDGE_COLUMNS)))
    return figures


def main():
    run_post("stage_sine", compute)


if __name__ == "__main__":
    main()
