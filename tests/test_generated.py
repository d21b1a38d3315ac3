import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_stage_ramp_stimulus_matches_its_generator(tmp_path):
    fresh = tmp_path / "stimulus.spice"
    subprocess.run([sys.executable, str(ROOT / "benches" / "stimulus.py"), "--out", str(fresh)], check=True)
    assert fresh.read_text() == (ROOT / "benches" / "stage_ramp_stimulus.spice").read_text()


def test_stage_sine_stimulus_matches_its_generator(tmp_path):
    fresh = tmp_path / "stimulus.spice"
    subprocess.run([sys.executable, str(ROOT / "benches" / "sine_stimulus.py"), "--out", str(fresh)], check=True)
    assert fresh.read_text() == (ROOT / "benches" / "stage_sine_stimulus.spice").read_text()
