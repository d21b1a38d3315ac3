import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.spectrum import SpectrumError, coherent_bin, read_codes, tone_figures

LENGTH = 4096
BIN = 409


def tone(amplitude=1.0, tone_bin=BIN, length=LENGTH, phase=0.3):
    n = np.arange(length)
    return amplitude * np.sin(2 * np.pi * tone_bin * n / length + phase)


# KNOWN ANSWERS
def test_white_noise_floor():
    rng = np.random.default_rng(7)
    noise = rng.normal(0, 1e-3, LENGTH)
    figures = tone_figures(tone() + noise, BIN)
    expected = 10 * math.log10(0.5 / np.var(noise))
    assert figures["sndr_db"] == pytest.approx(expected, abs=0.05)
    assert figures["sndr_db"] == pytest.approx(56.99, abs=0.3)


def test_ideal_twelve_bit_quantiser():
    codes = np.round(2047.5 * tone(0.999) - 0.5)
    figures = tone_figures(codes, BIN)
    assert figures["sndr_db"] == pytest.approx(6.02 * 12 + 1.76, abs=0.4)


def test_known_harmonic():
    codes = tone() + 1e-3 * np.sin(2 * np.pi * 2 * BIN * np.arange(LENGTH) / LENGTH)
    figures = tone_figures(codes, BIN)
    assert figures["sfdr_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(60.0, abs=0.01)


@pytest.mark.parametrize("second, third", [(10 ** (-70 / 20), 10 ** (-80 / 20)), (10 ** (-80 / 20), 10 ** (-70 / 20))])
def test_worst_spur_in_either_order(second, third):
    n = np.arange(LENGTH)
    codes = tone() + second * np.sin(2 * np.pi * 2 * BIN * n / LENGTH) + third * np.sin(2 * np.pi * 3 * BIN * n / LENGTH)
    figures = tone_figures(codes, BIN)
    assert figures["sfdr_db"] == pytest.approx(70.0, abs=0.01)
    assert figures["sndr_db"] == pytest.approx(-10 * math.log10(10 ** -7 + 10 ** -8), abs=0.01)


def test_halved_noise_reads_three_db_better():
    rng = np.random.default_rng(11)
    noise = rng.normal(0, 1e-3, LENGTH)
    loud = tone_figures(tone() + noise, BIN)["sndr_db"]
    quiet = tone_figures(tone() + noise / math.sqrt(2), BIN)["sndr_db"]
    assert quiet - loud == pytest.approx(3.01, abs=0.01)


def test_coherent_bin():
    assert coherent_bin(16384, 0.1) == 1637
    assert coherent_bin(1000, 0.1) == 99


# REFUSED INPUT
def test_wrong_bin_is_refused():
    with pytest.raises(SpectrumError):
        tone_figures(tone(), BIN + 1)


def test_bin_sharing_a_factor_is_refused():
    with pytest.raises(SpectrumError):
        tone_figures(tone(tone_bin=512), 512)


def test_bin_beyond_nyquist_is_refused():
    with pytest.raises(SpectrumError):
        tone_figures(tone(), LENGTH - BIN)


def test_silent_record_is_refused():
    with pytest.raises(SpectrumError):
        tone_figures(np.zeros(LENGTH), BIN)


def test_short_and_non_finite_records_are_refused():
    with pytest.raises(SpectrumError):
        tone_figures(tone(length=32, tone_bin=3), 3)
    codes = tone()
    codes[5] = np.nan
    with pytest.raises(SpectrumError):
        tone_figures(codes, BIN)


def test_missing_and_garbled_files_are_refused(tmp_path):
    with pytest.raises(SpectrumError):
        read_codes(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(["12"] * 100 + ["x3"]) + "\n")
    with pytest.raises(SpectrumError):
        read_codes(garbled)
    blank = tmp_path / "blank.txt"
    blank.write_text("\n".join(["12"] * 50 + ["", "4"] * 30) + "\n")
    with pytest.raises(SpectrumError):
        read_codes(blank)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(SpectrumError):
        read_codes(empty)


def test_file_round_trip(tmp_path):
    record = tmp_path / "record.txt"
    codes = np.round(2047 * tone(0.94))
    record.write_text("\n".join(str(int(code)) for code in codes) + "\n")
    assert tone_figures(read_codes(record), BIN) == tone_figures(codes, BIN)
