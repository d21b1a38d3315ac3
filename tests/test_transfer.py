import math

import numpy as np
import pytest

from measure.stage_ramp import evaluate, logic
from measure.transfer import (
    MeasurementError,
    backend_code,
    code_error_lsb,
    decode,
    fitted_gain,
    ideal_residue,
    peak_from_thresholds,
    peak_residue_vref,
    read_records,
    rebuilt_code,
    residue_error_mv,
    working,
)

VREF = 0.5
THRESHOLDS = (-0.375, -0.125, 0.125, 0.375)


def thermometer(vin):
    return [int(vin > threshold) for threshold in THRESHOLDS]


def staircase():
    vin = np.array([-0.49, -0.4375, -0.385, -0.365, -0.25, -0.135, -0.115, 0.0,
                    0.115, 0.135, 0.25, 0.365, 0.385, 0.4375, 0.49])
    codes = [decode(thermometer(value)) for value in vin]
    dac = np.array([code[0] for code in codes])
    shift = np.array([code[1] for code in codes])
    pn = np.where(np.arange(vin.size) % 2 == 0, 1, -1)
    return vin, dac, shift, pn


# DECODING
def test_decode_regions():
    assert decode([0, 0, 0, 0]) == (-1, -1)
    assert decode([1, 0, 0, 0]) == (-1, 0)
    assert decode([1, 1, 0, 0]) == (0, 0)
    assert decode([1, 1, 1, 0]) == (1, 0)
    assert decode([1, 1, 1, 1]) == (1, 1)


def test_decode_refuses_garbled_bits():
    with pytest.raises(MeasurementError):
        decode([1, 2, 0, 0])


def test_ideal_residue_region_ends():
    # 3Vref/4 in region 5 with P = +1: 2 (0.375) - 2 (0.5) + 0.0625
    assert ideal_residue(0.375, 1, 1, 1, 1 / 8) == pytest.approx(-0.1875)
    # just below Vref/4 in region 3 with P = -1: 2 (0.12) - 0.0625
    assert ideal_residue(0.12, 0, 0, -1, 1 / 8) == pytest.approx(0.1775)
    # the shift moves the residue by a full Vref, the PN by an eighth
    assert ideal_residue(-0.4, -1, -1, 0, 1 / 8) - ideal_residue(-0.4, -1, 0, 0, 1 / 8) == pytest.approx(0.5)


# RESIDUE ERROR
def test_fitted_gain_known_answer():
    ideal = np.array([0.2, -0.1, 0.05])
    assert fitted_gain(0.97 * ideal, ideal) == pytest.approx(0.97, rel=1e-12)
    assert fitted_gain(-0.97 * ideal, ideal) == pytest.approx(-0.97, rel=1e-12)


def test_residue_error_of_a_step():
    vin, dac, shift, pn = staircase()
    ideal = ideal_residue(vin, dac, shift, pn, 1 / 8)
    measured = 0.98 * ideal
    measured[4] += 0.98 * 0.0004
    error, gain = residue_error_mv(measured, ideal)
    assert 0.3 < error < 0.41
    assert gain == pytest.approx(0.98, abs=2e-4)


def test_residue_error_picks_the_worst_in_either_order():
    ideal = np.array([0.2, -0.2, 0.1, -0.1, 0.01, -0.01])
    first = ideal + np.array([0, 0, 0, 0, 0.001, -0.0003])
    second = ideal + np.array([0, 0, 0, 0, -0.0003, 0.001])
    for measured in (first, second):
        assert 0.95 < residue_error_mv(measured, ideal)[0] < 1.05


def test_residue_error_refuses_short_or_empty_input():
    with pytest.raises(MeasurementError):
        residue_error_mv([0.1], [0.1])
    with pytest.raises(MeasurementError):
        residue_error_mv([0.0, 0.0], [0.0, 0.0])
    with pytest.raises(MeasurementError):
        residue_error_mv([0.1, 0.2], [0.1, 0.2, 0.3])


# CODE ERROR
def test_backend_lsb_and_saturation():
    assert backend_code(VREF / 2048 * 3.2) == 3
    assert backend_code(-VREF / 2048 * 3.7) == -4
    assert backend_code(2 * VREF) == 2047
    assert backend_code(-2 * VREF) == -2048


def test_rebuilt_code_removes_shift_and_pn():
    # Vi = 0.42 V in region 5 with P = +1: R = 2048 (0.84 - 1 + 0.0625) / 0.5
    residue = 0.84 - 1.0 + 0.0625
    dout = rebuilt_code(backend_code(residue), 1, 1, 1, 256)
    assert dout == pytest.approx(2048 * 0.42 / VREF, abs=0.5)


def test_code_error_ideal_stage_is_quantisation_only():
    vin, dac, shift, pn = staircase()
    measured = 0.95 * ideal_residue(vin, dac, shift, pn, 1 / 8)
    assert code_error_lsb(vin, measured, dac, shift, pn, 256) <= 0.5 / 0.95 / 2 + 1e-9


def test_code_error_catches_a_doubled_shift():
    vin, dac, shift, pn = staircase()
    measured = ideal_residue(vin, dac, 2 * shift, pn, 1 / 8)
    assert code_error_lsb(vin, measured, dac, shift, pn, 256) > 100


def test_code_error_catches_a_swapped_pn_sign():
    vin, dac, shift, pn = staircase()
    measured = ideal_residue(vin, dac, shift, -pn, 1 / 8)
    assert code_error_lsb(vin, measured, dac, shift, pn, 256) > 100


def test_code_error_picks_the_worst_in_either_order():
    vin, dac, shift, pn = staircase()
    ideal = ideal_residue(vin, dac, shift, pn, 1 / 8)
    lsb = VREF / 2048
    first = ideal.copy()
    first[2] += 3 * lsb
    first[9] -= 1 * lsb
    second = ideal.copy()
    second[2] -= 1 * lsb
    second[9] += 3 * lsb
    worst_first = code_error_lsb(vin, first, dac, shift, pn, 256)
    worst_second = code_error_lsb(vin, second, dac, shift, pn, 256)
    assert 0.9 < worst_first < 1.8
    assert 0.9 < worst_second < 1.8


# PEAK RESIDUE
def test_known_offset_reads_the_specified_peak():
    assert peak_from_thresholds([0.0, 0.045, 0.0, 0.0], 1 / 8) == pytest.approx(0.805, abs=1e-9)
    assert peak_from_thresholds([0.0, -0.045, 0.0, 0.0], 1 / 8) == pytest.approx(0.805, abs=1e-9)
    assert peak_from_thresholds([0.0, 0.0, 0.0, 0.0], 3 / 16) == pytest.approx(0.6875, abs=1e-9)


def test_peak_from_thresholds_picks_the_worst_in_either_order():
    assert peak_from_thresholds([0.01, -0.03], 1 / 8) == peak_from_thresholds([-0.03, 0.01], 1 / 8)
    assert peak_from_thresholds([0.01, -0.03], 1 / 8) == pytest.approx(0.745)


def test_peak_residue_of_measured_points():
    assert peak_residue_vref([0.1, -0.4025, 0.2]) == pytest.approx(0.805)
    assert peak_residue_vref([0.4025, -0.1]) == peak_residue_vref([-0.1, 0.4025])


def test_peak_refuses_missing_thresholds():
    with pytest.raises(MeasurementError):
        peak_from_thresholds([0.01, float("nan")], 1 / 8)
    with pytest.raises(MeasurementError):
        peak_residue_vref([])


# RECORDS
def write(tmp_path, text):
    path = tmp_path / "conversions.txt"
    path.write_text(text)
    return path


def test_read_records_refuses_garbled_files(tmp_path):
    columns = ("conversion", "vin")
    with pytest.raises(MeasurementError):
        read_records(tmp_path / "missing.txt", columns)
    with pytest.raises(MeasurementError):
        read_records(write(tmp_path, ""), columns)
    with pytest.raises(MeasurementError):
        read_records(write(tmp_path, "conversion vin\n"), columns)
    with pytest.raises(MeasurementError):
        read_records(write(tmp_path, "conversion vin\n2 0.1 0.3\n"), columns)
    with pytest.raises(MeasurementError):
        read_records(write(tmp_path, "conversion vin\n2 abc\n"), columns)
    with pytest.raises(MeasurementError):
        read_records(write(tmp_path, "index vin\n2 0.1\n"), columns)
    assert read_records(write(tmp_path, "conversion vin\n2 0.1\n3 -0.2\n"), columns)["vin"][1] == -0.2


def test_stage_ramp_figures_from_a_known_record():
    vin, dac, shift, pn = staircase()
    vdd = 1.2
    ideal = ideal_residue(vin, dac, shift, pn, 1 / 8)
    bits = np.array([thermometer(value) for value in vin]) * vdd
    records = {
        "conversion": np.arange(vin.size, dtype=float),
        "vin": vin,
        "residue": 0.99 * ideal,
        "reference": np.full(vin.size, 0.5),
        "t0": bits[:, 0], "t1": bits[:, 1], "t2": bits[:, 2], "t3": bits[:, 3],
        "pn": np.where(pn > 0, vdd, 0.0),
        "output_cm": np.full(vin.size, 0.004), "summing_cm": np.full(vin.size, -0.002),
    }
    figures = evaluate(records, vdd)
    assert figures["residue_error_mv"] < 1e-9
    assert figures["stage_gain"] == pytest.approx(0.99)
    assert figures["code_error_lsb"] <= 0.51


def test_stage_ramp_takes_the_reference_at_the_pins():
    # a stage that is exact against a reference 0.6 mV low reads no error once that reference is used
    vin, dac, shift, pn = staircase()
    vdd = 1.2
    vref = 0.4994
    bits = np.array([thermometer(value) for value in vin]) * vdd
    records = {
        "conversion": np.arange(vin.size, dtype=float),
        "vin": vin,
        "residue": ideal_residue(vin, dac, shift, pn, 1 / 8, vref),
        "reference": np.full(vin.size, vref),
        "t0": bits[:, 0], "t1": bits[:, 1], "t2": bits[:, 2], "t3": bits[:, 3],
        "pn": np.where(pn > 0, vdd, 0.0),
        "output_cm": np.zeros(vin.size), "summing_cm": np.zeros(vin.size),
    }
    assert evaluate(records, vdd)["residue_error_mv"] < 1e-9
    records["reference"] = np.full(vin.size, 0.5)
    assert evaluate(records, vdd)["residue_error_mv"] > 0.5


def test_stage_ramp_refuses_a_failed_measurement_and_a_mid_rail_bit():
    vdd = 1.2
    records = {name: np.array([0.0, vdd]) for name in ("conversion", "vin", "residue", "reference", "t0", "t1", "t2", "t3", "pn")}
    records["output_cm"] = records["summing_cm"] = np.zeros(2)
    records["residue"] = np.array([0.1, 999.0])
    with pytest.raises(MeasurementError):
        evaluate(records, vdd)
    with pytest.raises(MeasurementError):
        logic([0.0, 0.6, 1.2], vdd)


def test_stage_ramp_prints_nan_off_the_working_state():
    # an output common mode 0.57 V under vcm, as a wrong operating point left it, voids every figure
    vin, dac, shift, pn = staircase()
    vdd = 1.2
    bits = np.array([thermometer(value) for value in vin]) * vdd
    records = {
        "conversion": np.arange(vin.size, dtype=float),
        "vin": vin,
        "residue": ideal_residue(vin, dac, shift, pn, 1 / 8),
        "reference": np.full(vin.size, 0.5),
        "t0": bits[:, 0], "t1": bits[:, 1], "t2": bits[:, 2], "t3": bits[:, 3],
        "pn": np.where(pn > 0, vdd, 0.0),
        "output_cm": np.zeros(vin.size), "summing_cm": np.zeros(vin.size),
    }
    assert evaluate(records, vdd)["residue_error_mv"] < 1e-9
    for column, offset in (("output_cm", -0.571), ("summing_cm", 0.16), ("output_cm", 0.151)):
        shifted = dict(records)
        shifted[column] = records[column].copy()
        shifted[column][3] = offset
        assert all(math.isnan(value) for value in evaluate(shifted, vdd).values())


def test_working_state_limit_and_garbled_input():
    assert working([0.149, -0.149], [-0.061])
    assert not working([0.0], [-0.151])
    assert not working([0.151], [0.0])
    with pytest.raises(MeasurementError):
        working([], [])
    with pytest.raises(MeasurementError):
        working([0.0, float("nan")], [0.0])


def test_post_script_fails_on_a_missing_record_or_supply(tmp_path, monkeypatch, capsys):
    from measure.stage_ramp import compute
    from measure.transfer import run_post

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(SystemExit) as stop:
        run_post("stage_ramp", compute)
    assert "stage_ramp" in str(stop.value.code)
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(SystemExit):
        run_post("stage_ramp", lambda folder, vdd: {"x": 1.0})
    assert capsys.readouterr().out == ""
