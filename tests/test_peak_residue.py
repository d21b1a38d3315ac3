import math

import numpy as np
import pytest

from measure.peak_residue import CONVERSION_COLUMNS, evaluate
from measure.transfer import MeasurementError, read_records

VDD = 1.2


def records(errors, residues_normal, residues_wide):
    thresholds = {"comparator": np.arange(4, dtype=float), "error_mv": np.array(errors, dtype=float)}
    rows = []
    for width, residues in ((0, residues_normal), (1, residues_wide)):
        for index, residue in enumerate(residues):
            rows.append((index // 2, width, 0.0, residue, 0.5, VDD if residue > 0 else 0.0, 0.003, -0.002))
    columns = np.array(rows, dtype=float)
    conversions = {name: columns[:, i] for i, name in enumerate(CONVERSION_COLUMNS)}
    return thresholds, conversions


def test_peak_of_a_known_45_mv_offset():
    # a +Vref/4 comparator 45 mV high lets the residue reach Vref/2 + 90 mV, plus Vref/8 of PN
    normal = [0.3, -0.3, 0.3, -0.3, 0.4025, -0.2225, 0.3, -0.3]
    wide = [0.33, -0.33, 0.33, -0.33, 0.434, -0.25, 0.33, -0.33]
    figures = evaluate(*records([0.0, 0.0, 45.0, 0.0], normal, wide), VDD)
    assert figures["peak_residue_vref"] == pytest.approx(0.805)
    assert figures["peak_residue_wide_vref"] == pytest.approx(0.868)
    assert figures["threshold_p1_mv"] == 45.0
    assert figures["threshold_m1_mv"] == 0.0


def test_peak_picks_the_worst_in_either_order():
    first = [0.35, -0.3, 0.3, -0.3, 0.3, -0.3, 0.3, -0.38]
    second = list(reversed(first))
    wide = [0.3] * 8
    assert evaluate(*records([0, 0, 0, 0], first, wide), VDD)["peak_residue_vref"] == pytest.approx(0.76)
    assert evaluate(*records([0, 0, 0, 0], second, wide), VDD)["peak_residue_vref"] == pytest.approx(0.76)


def test_search_at_a_bound_gives_nan():
    figures = evaluate(*records([0.0, 999.0, 0.0, 0.0], [0.3] * 8, [0.3] * 8), VDD)
    assert math.isnan(figures["threshold_m1_mv"])
    assert math.isnan(figures["peak_residue_vref"])
    assert math.isnan(figures["peak_residue_wide_vref"])


def test_off_the_working_state_every_figure_is_nan():
    thresholds, conversions = records([0.0, 0.0, 45.0, 0.0], [0.3] * 8, [0.3] * 8)
    conversions["output_cm"][5] = -0.3
    figures = evaluate(thresholds, conversions, VDD)
    assert len(figures) == 6
    assert all(math.isnan(value) for value in figures.values())


def test_failed_conversion_and_missing_record_fail():
    thresholds, conversions = records([0, 0, 0, 0], [0.3] * 8, [0.3] * 8)
    conversions["residue"][3] = 999.0
    with pytest.raises(MeasurementError):
        evaluate(thresholds, conversions, VDD)
    thresholds, conversions = records([0, 0, 0, 0], [0.3] * 8, [0.3] * 8)
    thresholds["comparator"][3] = 2.0
    with pytest.raises(MeasurementError):
        evaluate(thresholds, conversions, VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_records(tmp_path / "thresholds.txt", ("comparator", "error_mv"))
