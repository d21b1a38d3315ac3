import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def reader(tmp_path_factory):
    work = tmp_path_factory.mktemp("reader")
    build = subprocess.run(
        ["verilator", "--binary", "-O0", "--top-module", "parameter_reader", "-Mdir", str(work / "obj"), "-o", "reader",
         str(ROOT / "model/model_parameters.sv"), str(ROOT / "tests/cases/parameter_reader.sv")],
        capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    return work


def read(reader, text, name="cs"):
    path = reader / "parameters.txt"
    path.write_text(text)
    return subprocess.run([str(reader / "obj/reader"), f"+parameters={path}", f"+name={name}", "+verilator+quiet"],
                          capture_output=True, text=True)


@pytest.mark.parametrize("text, value", [
    ("0.5", 0.5), ("-1.25e-12", -1.25e-12), ("+3", 3.0), (".5", 0.5), ("5.", 5.0), ("1E+3", 1000.0), ("2e-3", 0.002),
])
def test_reader_takes_numbers(reader, text, value):
    result = read(reader, f"# header\n\ncf 1\ncs {text}\n")
    assert result.returncode == 0, result.stdout + result.stderr
    assert float(result.stdout.splitlines()[0].split("=")[1]) == pytest.approx(value, rel=1e-15)


@pytest.mark.parametrize("text", ["0.5-12", "1.2.3", "1e", "-", ".", "1e5.0", "e5", "1..2", "0x10", "0.5 2"])
def test_reader_refuses_malformed_numbers(reader, text):
    result = read(reader, f"cf 1\ncs {text}\n")
    assert result.returncode != 0
    assert "is not a name and a value" in result.stdout + result.stderr


def test_reader_refuses_a_missing_value_a_repeat_and_a_missing_name(reader):
    assert read(reader, "cf 1\ncs\n").returncode != 0
    repeated = read(reader, "cs 1\ncs 2\n")
    assert repeated.returncode != 0 and "repeats cs" in repeated.stdout + repeated.stderr
    missing = read(reader, "cf 1\n")
    assert missing.returncode != 0 and "parameter cs is missing" in missing.stdout + missing.stderr
