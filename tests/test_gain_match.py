import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.gain_match import gain_match_pct, stage_gain
from measure.transfer import MeasurementError

VREF = 0.5
VIN = np.array([0.05, -0.05, 0.2, -0.2])
THERMOMETER = np.array([[1, 1, 0, 0], [1, 1, 0, 0], [1, 1, 1, 0], [1, 0, 0, 0]])
PN = np.array([1, -1, -1, 1])
# 2 Vi - (D + S) Vref + P Vref / 8 with D + S = 0, 0, +1, -1
IDEAL = np.array([0.1625, -0.1625, -0.1625, 0.1625])


def run(gain, offset=0.0):
    return {"vin": VIN.copy(), "thermometer": THERMOMETER.copy(), "pn": PN.copy(), "residue": gain * IDEAL + offset}


# KNOWN ANSWERS
def test_ideal_residues_have_unit_gain():
    assert stage_gain(VIN, THERMOMETER, PN, IDEAL, VREF) == pytest.approx(1.0, abs=1e-12)


def test_gain_error_of_a_tenth_of_a_percent():
    match, measured, modelled = gain_match_pct(run(0.998), run(0.998 * 1.001), VREF, VREF)
    assert measured == pytest.approx(0.998, abs=1e-9)
    assert match == pytest.approx(0.1, abs=1e-6)


@pytest.mark.parametrize("transistor_gain, model_gain, expected", [(1.0, 1.002, 0.2), (1.002, 1.0, 0.19960)])
def test_either_order(transistor_gain, model_gain, expected):
    match, _, _ = gain_match_pct(run(transistor_gain), run(model_gain), VREF, VREF)
    assert match == pytest.approx(expected, abs=1e-4)


def test_each_run_against_its_own_reference():
    # A transistor run that sees 0.49 V at its pins has D and S steps of 0.49 V.
    dac_shift = np.array([0, 0, 1, -1])
    transistor = run(1.0)
    transistor["residue"] = 2 * VIN - dac_shift * 0.49 + PN * 0.49 / 8
    match, measured, _ = gain_match_pct(transistor, run(1.0), 0.49, VREF)
    assert measured == pytest.approx(1.0, abs=1e-12)
    assert match == pytest.approx(0.0, abs=1e-9)


# REFUSED INPUT
def test_different_decisions_are_refused():
    model = run(1.0)
    model["thermometer"][2] = [1, 1, 0, 0]
    with pytest.raises(MeasurementError):
        gain_match_pct(run(1.0), model, VREF, VREF)


def test_different_inputs_or_pn_are_refused():
    model = run(1.0)
    model["vin"][0] += 1e-3
    with pytest.raises(MeasurementError):
        gain_match_pct(run(1.0), model, VREF, VREF)
    model = run(1.0)
    model["pn"][0] = -1
    with pytest.raises(MeasurementError):
        gain_match_pct(run(1.0), model, VREF, VREF)


def test_missing_column_and_short_runs_are_refused():
    model = run(1.0)
    del model["residue"]
    with pytest.raises(MeasurementError):
        gain_match_pct(run(1.0), model, VREF, VREF)
    short = {name: value[:1] for name, value in run(1.0).items()}
    with pytest.raises(MeasurementError):
        gain_match_pct(short, short, VREF, VREF)
