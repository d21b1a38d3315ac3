import numpy as np
import pytest

from measure.stage_sine import COLUMNS, EDGE_COLUMNS, compute, edge_delays, decision_error, evaluate, fit_gain_and_delay, sine_rate_and_amplitude, tracking_error
from measure.transfer import MeasurementError, decode, ideal_residue

VREF = 0.5
VDD = 1.2
THRESHOLDS = (-0.375, -0.125, 0.125, 0.375)
FREQUENCY = 7 / 15 * 10e6
AMPLITUDE = 0.472


def thermometer(vin):
    return [int(vin > threshold) for threshold in THRESHOLDS]


def sine_record(delay=0.7e-9, gain=0.998, conversions=15):
    """A record whose comparators and MDAC both see the input delay after the recorded instant."""
    phase = 2 * np.pi * 7 * np.arange(conversions) / 15 + 0.3
    vin = AMPLITUDE * np.sin(phase)
    slope = AMPLITUDE * 2 * np.pi * FREQUENCY * np.cos(phase)
    seen = vin + delay * slope
    bits = np.array([thermometer(value) for value in seen])
    codes = [decode(row) for row in bits]
    dac = np.array([code[0] for code in codes])
    shift = np.array([code[1] for code in codes])
    pn = np.where(np.arange(conversions) % 3 == 0, 1, -1)
    residue = gain * ideal_residue(seen, dac, shift, pn, 256 / 2048, VREF)
    record = {
        "conversion": np.arange(conversions, dtype=float),
        "vin": vin,
        "slope": slope,
        "residue": residue,
        "reference": np.full(conversions, VREF),
        "pn": np.where(pn > 0, VDD, 0.0),
        "output_cm": np.zeros(conversions),
        "summing_cm": np.zeros(conversions),
    }
    for index in range(4):
        record[f"t{index}"] = bits[:, index] * VDD
        record[f"plate{index}"] = seen.copy()
    return record


# DECISION ERROR
def test_decision_error_of_consistent_decisions_is_zero():
    vin = np.array([-0.45, -0.2, 0.0, 0.2, 0.45])
    assert decision_error(vin, [thermometer(value) for value in vin], VREF) == 0.0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_decision_error_is_the_largest_distance_past_a_threshold(order):
    # 20 mV above +Vref/4 decided below it, 5 mV below -3Vref/4 decided above it
    rows = [(0.145, [1, 1, 0, 0]), (-0.38, [1, 0, 0, 0])]
    vin = np.array([rows[index][0] for index in order])
    bits = [rows[index][1] for index in order]
    assert decision_error(vin, bits, VREF) == pytest.approx(0.020, abs=1e-12)


def test_decision_error_below_a_threshold_decided_above_it():
    assert decision_error(np.array([-0.395]), [[1, 0, 0, 0]], VREF) == pytest.approx(0.020, abs=1e-12)


def test_decision_error_scales_with_each_reference():
    # with vref 0.4 the +Vref/4 threshold is at 0.1 V
    assert decision_error(np.array([0.11]), [[1, 1, 0, 0]], np.array([0.4])) == pytest.approx(0.010, abs=1e-12)


def test_decision_error_refuses_a_short_thermometer():
    with pytest.raises(MeasurementError):
        decision_error(np.array([0.1, 0.2]), [[1, 1, 0, 0]], VREF)


# GAIN AND DELAY
@pytest.mark.parametrize("delay", [0.7e-9, -0.4e-9])
def test_fit_recovers_gain_and_signed_delay(delay):
    record = sine_record(delay=delay, gain=0.998)
    pn = np.where(record["pn"] > VDD / 2, 1, -1)
    codes = [decode(row) for row in np.column_stack([record[f"t{i}"] > VDD / 2 for i in range(4)]).astype(int)]
    dac = np.array([code[0] for code in codes])
    shift = np.array([code[1] for code in codes])
    gain, fitted = fit_gain_and_delay(record["residue"], record["vin"], record["slope"], dac, shift, pn, 256 / 2048, VREF)
    assert gain == pytest.approx(0.998, rel=1e-4)
    assert fitted == pytest.approx(delay, abs=2e-12)


def test_fit_refuses_inputs_without_slope():
    with pytest.raises(MeasurementError):
        fit_gain_and_delay(np.ones(5), np.linspace(-0.1, 0.1, 5), np.zeros(5), np.zeros(5), np.zeros(5), np.ones(5), 0.125, VREF)


# WHOLE RECORD
def test_evaluate_a_clean_record():
    figures = evaluate(sine_record(delay=0.7e-9, gain=0.998), VDD)
    assert figures["sampling_delay_ns"] == pytest.approx(0.7, abs=0.002)
    assert figures["stage_gain"] == pytest.approx(0.998, rel=1e-4)
    assert figures["residue_error_mv"] < 0.01
    assert figures["code_error_lsb"] <= 0.5 + 1e-9
    assert figures["decision_error_mv"] == 0.0
    assert figures["peak_residue_vref"] == pytest.approx(np.max(np.abs(sine_record()["residue"])) / VREF)


def test_evaluate_judges_the_comparators_against_the_held_sample():
    # the MDAC holds the input 0.7 ns after phi1e while the plates hold it at phi1e
    record = sine_record(delay=0.7e-9)
    for index in range(4):
        record[f"plate{index}"] = record["vin"].copy()
    figures = evaluate(record, VDD)
    assert figures["plate_lag_ns"] == pytest.approx(0.7, abs=0.002)
    assert figures["tracking_error_mv"] == pytest.approx(0.7e-9 * threshold_slope(0.125) * 1e3, rel=0.01)
    clean = evaluate(sine_record(delay=0.7e-9), VDD)
    assert clean["tracking_error_mv"] < 0.01
    assert clean["decision_error_mv"] == 0.0


def test_evaluate_reads_a_residue_error_in_mv():
    record = sine_record(delay=0.0, gain=1.0)
    record["residue"][5] += 0.004
    figures = evaluate(record, VDD)
    assert figures["residue_error_mv"] == pytest.approx(4.0, rel=0.1)


def test_evaluate_refuses_a_failed_measurement():
    record = sine_record()
    record["slope"][3] = 999
    with pytest.raises(MeasurementError):
        evaluate(record, VDD)


def test_evaluate_gives_nan_off_the_working_state():
    record = sine_record()
    record["output_cm"][2] = 0.5
    assert all(np.isnan(value) for value in evaluate(record, VDD).values())


# CLOCK EDGES
def edge_record(conversions=3):
    start = 50e-9 + 100e-9 * np.arange(conversions)
    return {
        "conversion": np.arange(conversions, dtype=float),
        "clock_fall": start,
        "phi1e_fall": start + 0.1e-9,
        "phi1_fall": start + 0.6e-9,
        "strobe_rise": start + 1.0e-9,
        "phi2_rise": start + np.array([3.4e-9, 3.6e-9, 3.5e-9])[:conversions],
        "clock_rise": start + 50e-9,
        "phi2e_fall": start + 50.2e-9,
        "phi2_fall": start + 50.9e-9,
    }


def test_edge_delays_take_the_latest_edge_from_its_own_clk_edge():
    delays = edge_delays(edge_record())
    assert delays["phi1e_fall_ns"] == pytest.approx(0.1)
    assert delays["phi1_fall_ns"] == pytest.approx(0.6)
    assert delays["strobe_rise_ns"] == pytest.approx(1.0)
    assert delays["phi2_rise_ns"] == pytest.approx(3.6)
    assert delays["phi2e_fall_ns"] == pytest.approx(0.2)
    assert delays["phi2_fall_ns"] == pytest.approx(0.9)


def test_edge_delays_refuse_a_missing_or_swapped_edge():
    record = edge_record()
    record["strobe_rise"][1] = 999
    with pytest.raises(MeasurementError):
        edge_delays(record)
    record = edge_record()
    record["phi1_fall"], record["clock_fall"] = record["clock_fall"].copy(), record["phi1_fall"].copy()
    with pytest.raises(MeasurementError):
        edge_delays(record)


def write_table(path, columns, record, rows):
    lines = [" ".join(columns)] + [" ".join(f"{record[name][row]:.12g}" for name in columns) for row in range(rows)]
    path.write_text("\n".join(lines) + "\n")


def test_compute_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasurementError):
        compute(tmp_path, VDD)
    record = sine_record()
    write_table(tmp_path / "conversions.txt", COLUMNS, record, 15)
    with pytest.raises(MeasurementError):
        compute(tmp_path, VDD)
    write_table(tmp_path / "edges.txt", EDGE_COLUMNS, edge_record(), 3)
    figures = compute(tmp_path, VDD)
    assert figures["stage_gain"] == pytest.approx(0.998, rel=1e-4)
    assert figures["strobe_rise_ns"] == pytest.approx(1.0)
    lines = [" ".join(COLUMNS)] + [" ".join(f"{record[name][row]:.9g}" for name in COLUMNS) for row in range(15)]
    (tmp_path / "conversions.txt").write_text("\n".join(lines[:5] + ["1 2 3"]) + "\n")
    with pytest.raises(MeasurementError):
        compute(tmp_path, VDD)


# TRACKING
def threshold_slope(level):
    return AMPLITUDE * 2 * np.pi * FREQUENCY * np.sqrt(1 - (level / AMPLITUDE) ** 2)


def test_sine_rate_and_amplitude():
    record = sine_record()
    omega, amplitude = sine_rate_and_amplitude(record["vin"], record["slope"])
    assert omega == pytest.approx(2 * np.pi * FREQUENCY, rel=1e-9)
    assert amplitude == pytest.approx(AMPLITUDE, rel=1e-9)


def test_sine_rate_refuses_samples_off_a_sine():
    with pytest.raises(MeasurementError):
        sine_rate_and_amplitude(np.array([0.1, 0.2, 0.3]), np.array([1.0, 2.0, 3.0]))


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_tracking_error_takes_lag_and_offset_of_the_worst_comparator(order):
    record = sine_record(delay=0.0)
    vin, slope = record["vin"], record["slope"]
    # one of the +-Vref/4 comparators 3 ns late with a 2 mV offset, the other 1 ns early
    cases = [(3e-9, 0.002), (-1e-9, 0.0)]
    plates = np.array([vin, vin, vin, vin])
    for comparator, index in zip((1, 2), order):
        lag, offset = cases[index]
        plates[comparator] = vin - lag * slope + offset
    error, lag = tracking_error(vin, slope, plates, VREF)
    assert error == pytest.approx(0.002 + 3e-9 * threshold_slope(0.125), rel=1e-6)
    assert lag == pytest.approx(3e-9, rel=1e-6)


def test_tracking_lag_sign_and_the_outer_thresholds():
    record = sine_record(delay=0.0)
    vin, slope = record["vin"], record["slope"]
    plates = np.array([vin + 0.5e-9 * slope, vin, vin, vin])
    error, lag = tracking_error(vin, slope, plates, VREF)
    assert lag == pytest.approx(-0.5e-9, rel=1e-6)
    assert error == pytest.approx(0.5e-9 * threshold_slope(-0.375), rel=1e-6)


def test_tracking_counts_a_pedestal_that_grows_with_the_input():
    record = sine_record(delay=0.0)
    vin, slope = record["vin"], record["slope"]
    # a plate that keeps 96.4% of the input and lags 0.2 ns: the +3Vref/4 threshold moves out by 13.5 mV
    plates = np.array([vin, vin, vin, 0.964 * vin - 0.2e-9 * slope])
    error, lag = tracking_error(vin, slope, plates, VREF)
    assert lag == pytest.approx(0.2e-9, rel=1e-6)
    assert error == pytest.approx(0.036 * 0.375 + 0.2e-9 * threshold_slope(0.375), rel=1e-6)


def test_tracking_refuses_missing_plates():
    record = sine_record()
    with pytest.raises(MeasurementError):
        tracking_error(record["vin"], record["slope"], np.zeros((3, 15)), VREF)
