"""Stage gain of the model against the transistors on the same conversions."""

import numpy as np

from measure.transfer import MeasurementError, decode_all, fitted_gain, ideal_residue

PN_FRACTION = 256 / 2048


def stage_gain(vin, thermometers, pn, residue, vref):
    """Least-squares gain of the residues against the ideal shifted transfer, with each conversion's own decisions."""
    dac, shift = decode_all(thermometers)
    ideal = ideal_residue(vin, dac, shift, pn, PN_FRACTION, vref)
    return fitted_gain(residue, ideal)


def gain_match_pct(transistor, model, transistor_vref, model_vref):
    """100 |G_model / G_transistor - 1| over conversions whose inputs, PN and decisions agree.

    Each run maps vin, thermometer (rows of t0..t3), pn (+-1) and residue to arrays, and each gain is
    taken against its own reference: the transistors' as measured at the stage's pins.
    """
    for name in ("vin", "thermometer", "pn", "residue"):
        if name not in transistor or name not in model:
            raise MeasurementError(f"the {name} column is missing")
    if len(transistor["vin"]) != len(model["vin"]) or len(transistor["vin"]) < 2:
        raise MeasurementError("the two runs must hold the same conversions, at least two")
    if not np.allclose(transistor["vin"], model["vin"], atol=1e-6, rtol=0):
        raise MeasurementError("the model was not run on the transistor run's inputs")
    if not np.array_equal(np.asarray(transistor["pn"]), np.asarray(model["pn"])):
        raise MeasurementError("the model was not run with the transistor run's PN")
    if not np.array_equal(np.asarray(transistor["thermometer"]), np.asarray(model["thermometer"])):
        raise MeasurementError("the model and the transistors decided differently, so the gains are not comparable")
    measured = stage_gain(transistor["vin"], transistor["thermometer"], transistor["pn"], transistor["residue"], transistor_vref)
    modelled = stage_gain(model["vin"], model["thermometer"], model["pn"], model["residue"], model_vref)
    return 100 * abs(modelled / measured - 1), measured, modelled

