import math

import numpy as np
import pytest

from measure.peak_residue import CONVERSION_COLUMNS, evaluate
from measure.transfer import MeasurementError, read_records

VDD = 1.2


def records(errors, residues_normal, residue_wide, wide_comparator=None):
    thresholds = {"comparator": np.arange(4, dtype=float), "error_mv": np.array(errors, dtype=float)}
    if wide_comparator is None:
        wide_comparator = int(np.argmax(np.abs(errors)))
    rows = []
    for index, residue in enumerate(residues_normal):
        rows.append((index // 2, 0, 0.0, residue, 0.5, VDD if residue > 0 else 0.0, 0.003, -0.002))
    rows.append((wide_comparator, 1, 0.0, residue_wide, 0.5, VDD if residue_wide > 0 else 0.0, 0.003, -0.002))
    columns = np.array(rows, dtype=float)
    conversions = {name: columns[:, i] for i, name in enumerate(CONVERSION_COLUMNS)}
    return thresholds, conversions


def test_peak_of_a_known_45_mv_offset():
    # a +Vref/4 comparator 45 mV high lets the residue reach Vref/2 + 90 mV, plus Vref/8 of PN
    normal = [0.3, -0.3, 0.3, -0.3, 0.4025, -0.2225, 0.3, -0.3]
    figures = evaluate(*records([0.0, 0.0, 45.0, 0.0], normal, 0.434), VDD)
    assert figures["peak_residue_vref"] == pytest.approx(0.805)
    assert figures["peak_residue_wide_vref"] == pytest.approx(0.868)
    assert figures["threshold_p1_mv"] == 45.0
    assert figures["threshold_m1_mv"] == 0.0


def test_peak_picks_the_worst_in_either_order():
    first = [0.35, -0.3, 0.3, -0.3, 0.3, -0.3, 0.3, -0.38]
    second = list(reversed(first))
    assert evaluate(*records([0, 0, 0, 0], first, 0.3), VDD)["peak_residue_vref"] == pytest.approx(0.76)
    assert evaluate(*records([0, 0, 0, 0], second, 0.3), VDD)["peak_residue_vref"] == pytest.approx(0.76)


def test_wide_conversion_must_sit_at_the_worst_threshold():
    # the threshold 3 mV down outweighs the one 2 mV up, in either order of the record
    assert evaluate(*records([2.0, -3.0, 0.0, 0.0], [0.3] * 8, 0.33, 1), VDD)["peak_residue_wide_vref"] == pytest.approx(0.66)
    assert evaluate(*records([-3.0, 2.0, 0.0, 0.0], [0.3] * 8, 0.33, 0), VDD)["peak_residue_wide_vref"] == pytest.approx(0.66)
    assert math.isnan(evaluate(*records([2.0, -3.0, 0.0, 0.0], [0.3] * 8, 0.33, 0), VDD)["peak_residue_wide_vref"])


def test_search_at_a_bound_gives_nan():
    figures = evaluate(*records([0.0, 999.0, 0.0, 0.0], [0.3] * 8, 0.3), VDD)
    assert math.isnan(figures["threshold_m1_mv"])
    assert math.isnan(figures["peak_residue_vref"])
    assert math.isnan(figures["peak_residue_wide_vref"])


def test_off_the_working_state_every_figure_is_nan():
    thresholds, conversions = records([0.0, 0.0, 45.0, 0.0], [0.3] * 8, 0.3)
    conversions["output_cm"][5] = -0.3
    figures = evaluate(thresholds, conversions, VDD)
    assert len(figures) == 6
    assert all(math.isnan(value) for value in figures.values())


def test_failed_conversion_and_missing_record_fail():
    thresholds, conversions = records([0, 0, 0, 0], [0.3] * 8, 0.3)
    conversions["residue"][3] = 999.0
    with pytest.raises(MeasurementError):
        evaluate(thresholds, conversions, VDD)
    thresholds, conversions = records([0, 0, 0, 0], [0.3] * 8, 0.3)
    thresholds["comparator"][3] = 2.0
    with pytest.raises(MeasurementError):
        evaluate(thresholds, conversions, VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_records(tmp_path / "thresholds.txt", ("comparator", "error_mv"))
