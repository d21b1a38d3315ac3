import pytest

from measure.gcal import gcal_error_pct, read_summary, seed_figures
from measure.transfer import MeasurementError


def write(folder, text, name="summary.txt"):
    path = folder / name
    path.write_text(text)
    return path


def test_error_of_a_known_gain(tmp_path):
    # a stage 1% low is corrected by 1/0.99; 1.0102 reads 0.0098% high
    summary = read_summary(write(tmp_path, "gcal 1.0102\ntrue_gain 0.99\nconversions 8388608\n"))
    assert gcal_error_pct(summary) == pytest.approx(0.0098, abs=1e-9)
    assert summary["conversions"] == 8388608


def test_error_sign_follows_the_gain(tmp_path):
    low = read_summary(write(tmp_path, "gcal 1.0\ntrue_gain 0.99\nconversions 10\n"))
    assert gcal_error_pct(low) == pytest.approx(-1.0)


def test_worst_seed_in_either_order():
    errors = [0.01, -0.05, 0.03]
    for order in (errors, list(reversed(errors))):
        figures = seed_figures(order)
        assert figures["gcal_error_pct_worst"] == -0.05
        assert figures["gcal_error_pct_mean"] == pytest.approx(-0.01 / 3)
    assert seed_figures([0.1, -0.1])["gcal_error_pct_sigma"] == pytest.approx(0.1414213562)


@pytest.mark.parametrize("text", [
    "gcal 1.01\ntrue_gain 0.99\n",
    "gcal 1.01\ntrue_gain 0.99\nconversions 10\ngcal 1.0\n",
    "gcal 1.01 extra\ntrue_gain 0.99\nconversions 10\n",
    "gcal abc\ntrue_gain 0.99\nconversions 10\n",
    "gcal nan\ntrue_gain 0.99\nconversions 10\n",
    "gcal 0\ntrue_gain 0.99\nconversions 10\n",
    "",
])
def test_garbled_summary_fails(tmp_path, text):
    with pytest.raises(MeasurementError):
        read_summary(write(tmp_path, text))


def test_missing_summary_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_summary(tmp_path / "absent.txt")


def test_one_seed_has_no_spread():
    with pytest.raises(MeasurementError):
        seed_figures([0.01])
