import importlib.util
from pathlib import Path

import numpy as np
import pytest

from measure.transfer import MeasurementError

SCRIPT = Path(__file__).resolve().parent.parent / "design" / "plate_study" / "strobe_timing.py"
spec = importlib.util.spec_from_file_location("strobe_timing", SCRIPT)
strobe_timing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(strobe_timing)

VDD = 1.2
THRESHOLD = np.array([[0.0, 0.4], [1.2, 0.5]])


def edge(time, at, rising, width=0.1e-9):
    """A clock edge from 0 to VDD (or back) centred at 'at'."""
    ramp = np.clip((time - at) / width + 0.5, 0, 1)
    return VDD * (ramp if rising else 1 - ramp)


def waves(gate_off_ns, strobe_ns, ready_ns=3.0, phi2_ns=5.0, conversions=4):
    """Waves with every conversion alike: phi1e falls at the clock edge, the gates ramp down from vin + 0.9 V."""
    time = np.arange(0, 100e-9 * conversions + 60e-9, 0.01e-9)
    columns = {name: np.zeros_like(time) for name in strobe_timing.COLUMNS}
    columns["vinp"] += 0.7
    columns["vinn"] += 0.5
    columns["phi1e"] += VDD
    for k in range(conversions):
        at = strobe_timing.FIRST_EDGE + k * 100e-9
        columns["phi1e"] = np.minimum(columns["phi1e"], VDD - edge(time, at, True) + edge(time, at + 40e-9, True))
        columns["strobe"] += edge(time, at + strobe_ns * 1e-9, True) - edge(time, at + 30e-9, True)
        columns["phi2"] += edge(time, at + phi2_ns * 1e-9, True) - edge(time, at + 30e-9, True)
        for j in range(4):
            columns[f"ready{j}"] += edge(time, at + ready_ns * 1e-9, True) - edge(time, at + 40e-9, True)
    for side, level in (("p", 0.7), ("n", 0.5)):
        vt = np.interp(level, THRESHOLD[:, 0], THRESHOLD[:, 1])
        gate = np.full_like(time, level + 0.9)
        for k in range(conversions):
            at = strobe_timing.FIRST_EDGE + k * 100e-9
            # falls linearly through vin + vt at gate_off_ns after phi1e
            fall = level + vt - (time - at - gate_off_ns * 1e-9) * 1e9
            gate = np.where((time > at) & (time < at + 40e-9), np.clip(fall, 0, level + 0.9), gate)
        columns[f"gate_{side}"] = gate
    return time, columns


def test_margins_read_by_interpolation():
    time, columns = waves(gate_off_ns=1.8, strobe_ns=2.4)
    rows = strobe_timing.timing(time, columns, THRESHOLD, VDD)
    assert len(rows) == 4 - strobe_timing.WARM_UP
    for row in rows:
        assert row["strobe_after_gate_p_ns"] == pytest.approx(0.6, abs=0.01)
        assert row["strobe_after_gate_n_ns"] == pytest.approx(0.6, abs=0.01)
        assert row["phi2_after_decision_ns"] == pytest.approx(2.0, abs=0.01)


def test_strobe_before_gate_off_reads_negative():
    time, columns = waves(gate_off_ns=1.8, strobe_ns=1.5)
    rows = strobe_timing.timing(time, columns, THRESHOLD, VDD)
    assert min(row["strobe_after_gate_p_ns"] for row in rows) == pytest.approx(-0.3, abs=0.01)


def test_missing_strobe_fails():
    time, columns = waves(gate_off_ns=1.8, strobe_ns=2.4)
    columns["strobe"][:] = 0
    with pytest.raises(MeasurementError):
        strobe_timing.timing(time, columns, THRESHOLD, VDD)
