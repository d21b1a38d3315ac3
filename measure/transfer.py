"""Residue error, code error and peak residue of the shifted 1.5-bit stage."""

import math
import os
import sys
from pathlib import Path

import numpy as np

VREF = 0.5
BACKEND_HALF_RANGE = 2048
PN_WEIGHTS = {"off": 0, "normal": 256, "wide": 384}


class MeasurementError(ValueError):
    pass


# DECISIONS
def decode(thermometer):
    """Sub-DAC code D and shift code S from t0..t3 (t0 is the -3Vref/4 comparator)."""
    t0, t1, t2, t3 = (int(bit) for bit in thermometer)
    if any(bit not in (0, 1) for bit in (t0, t1, t2, t3)):
        raise MeasurementError(f"thermometer bits must be 0 or 1: {thermometer}")
    dac = 1 if t2 else (-1 if not t1 else 0)
    shift = 1 if t3 else (-1 if not t0 else 0)
    return dac, shift


def decode_all(thermometers):
    """Arrays of D and S, one entry for each row of t0..t3."""
    codes = [decode(bits) for bits in thermometers]
    return np.array([code[0] for code in codes]), np.array([code[1] for code in codes])


def ideal_residue(vin, dac, shift, pn, pn_fraction, vref=VREF):
    """Vres = 2 Vi - (D + S) Vref + P Vref pn_fraction, all differential."""
    return 2 * np.asarray(vin) - (np.asarray(dac) + np.asarray(shift)) * vref + np.asarray(pn) * pn_fraction * vref


# RESIDUE ERROR
def fitted_gain(measured, ideal):
    """Least-squares gain through the origin of measured against ideal residue."""
    measured = np.asarray(measured, dtype=float)
    ideal = np.asarray(ideal, dtype=float)
    if measured.shape != ideal.shape or measured.size < 2:
        raise MeasurementError("the fit needs at least two paired residues")
    power = float(np.dot(ideal, ideal))
    if power == 0:
        raise MeasurementError("the ideal residues are all zero, so no gain can be fitted")
    return float(np.dot(measured, ideal)) / power


def residue_error_mv(measured, ideal):
    """Worst |measured / gain - ideal| in mV, with the gain fitted over all points."""
    gain = fitted_gain(measured, ideal)
    error = np.asarray(measured, dtype=float) / gain - np.asarray(ideal, dtype=float)
    return float(np.max(np.abs(error)) * 1e3), gain


# CODE ERROR
def backend_code(residue, vref=VREF):
    """Ideal 12-bit backend over +-Vref: LSB of Vref/2048, saturating."""
    code = np.round(np.asarray(residue, dtype=float) * BACKEND_HALF_RANGE / vref)
    return np.clip(code, -BACKEND_HALF_RANGE, BACKEND_HALF_RANGE - 1)


def rebuilt_code(backend, dac, shift, pn, pn_weight, stage_gain=1.0):
    """Dout = (R / gain - w P + 2048 (D + S)) / 2, with D_comp = 1024 S."""
    backend = np.asarray(backend, dtype=float)
    steps = np.asarray(dac) + np.asarray(shift)
    return (backend / stage_gain - pn_weight * np.asarray(pn) + BACKEND_HALF_RANGE * steps) / 2


def code_error_lsb(vin, measured, dac, shift, pn, pn_weight, vref=VREF):
    """Worst |Dout - 2048 Vi / Vref| in 12-bit LSB, through the ideal backend and a fitted gain."""
    pn_fraction = pn_weight / BACKEND_HALF_RANGE
    ideal = ideal_residue(vin, dac, shift, pn, pn_fraction, vref)
    gain = fitted_gain(measured, ideal)
    dout = rebuilt_code(backend_code(measured, vref), dac, shift, pn, pn_weight, gain)
    target = np.asarray(vin, dtype=float) * BACKEND_HALF_RANGE / vref
    return float(np.max(np.abs(dout - target)))


# PEAK RESIDUE
def peak_residue_vref(residues, vref=VREF):
    """Largest residue magnitude in units of Vref (one Vref, or one for each residue)."""
    residues = np.asarray(residues, dtype=float)
    if residues.size == 0 or not np.all(np.isfinite(residues)):
        raise MeasurementError("peak needs finite residues")
    return float(np.max(np.abs(residues) / np.asarray(vref, dtype=float)))


def peak_from_thresholds(threshold_errors, pn_fraction, vref=VREF):
    """Ideal peak residue, in Vref, for comparators whose thresholds are off by the given errors (V).

    Just inside a threshold moved by d the residue reaches Vref/2 + 2|d| before the PN term, so the
    adverse PN sign gives Vref/2 + 2|d| + pn_fraction Vref.
    """
    errors = np.asarray(threshold_errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise MeasurementError("every threshold must have been found")
    return 0.5 + 2 * float(np.max(np.abs(errors))) / vref + pn_fraction


# OPERATING STATE
COMMON_MODE_LIMIT = 0.15


def working(output_cm, summing_cm, limit=COMMON_MODE_LIMIT):
    """True when every output common mode lies within limit of vcm and every summing node within limit of vcm/2.

    Both columns hold deviations in V. A stage whose OTA or CMFB started in a wrong state (outputs
    0.57 V off) still converts, and its figures must not be read as the circuit's. A mismatch sample
    moves the CMFB's level by up to about 60 mV, which is still the working state.
    """
    deviations = np.concatenate([np.ravel(output_cm), np.ravel(summing_cm)]).astype(float)
    if deviations.size == 0 or not np.all(np.isfinite(deviations)):
        raise MeasurementError("the common-mode record is empty or not finite")
    return bool(np.all(np.abs(deviations) <= limit))


# RECORDS
def read_records(path, columns):
    """Rows of floats from a whitespace table with exactly the named columns and a header line."""
    try:
        lines = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MeasurementError(f"{path} is empty")
    if lines[0] != list(columns):
        raise MeasurementError(f"{path} has columns {lines[0]}, expected {list(columns)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns):
            raise MeasurementError(f"{path}:{number} has {len(fields)} fields, expected {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{path}:{number} is not numeric: {fields}") from error
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number} holds a value that is not finite: {fields}")
        rows.append(values)
    if not rows:
        raise MeasurementError(f"{path} has a header and no rows")
    return {name: np.array([row[index] for row in rows]) for index, name in enumerate(columns)}


def read_values(path, names):
    """A file of `name value` lines: every value finite, no name twice, and every one of names present."""
    try:
        lines = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    values = {}
    for number, fields in enumerate(lines, start=1):
        if len(fields) != 2:
            raise MeasurementError(f"{path} line {number} is not a name and a value")
        name, text = fields
        if name in values:
            raise MeasurementError(f"{path} repeats {name}")
        try:
            values[name] = float(text)
        except ValueError as error:
            raise MeasurementError(f"{path} line {number} has no number: {text}") from error
        if not math.isfinite(values[name]):
            raise MeasurementError(f"{path} line {number} is not finite: {text}")
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    return values


# POST SCRIPTS
def run_post(bench, compute):
    """Print the figures of compute(folder, vdd) for a bench run, or exit non-zero with the reason."""
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = compute(folder, float(os.environ["SIGNOFF_VDD"]))
    except (MeasurementError, KeyError, ValueError) as error:
        sys.exit(f"{bench}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
