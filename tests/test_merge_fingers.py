import subprocess
import sys

import pytest

from layout.merge_fingers import NetlistError, merge

NETLIST = """.subckt core a b g vss
X1 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=0.13u pre_layout=0
X2 b g a vss sg13_lv_nmos ad=3p pd=6u as=1p ps=4u w=2u l=0.13u pre_layout=0
X3 a b g vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u pre_layout=0
X4 a g b vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
C1 a vss 1f
.ends core
"""


def devices(lines):
    return [line.split() for line in lines if line.startswith("XM")]


def test_parallel_fingers_become_one_device():
    lines, fingers = merge(NETLIST.splitlines())
    merged = devices(lines)
    assert fingers == 4
    assert len(merged) == 3
    first = dict(field.split("=") for field in merged[0][6:])
    assert merged[0][1:6] == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert float(first["w"]) == pytest.approx(4e-6)
    assert first["ng"] == "2"
    # the second finger has drain and source exchanged, so its source area counts on a's side
    assert float(first["ad"]) == pytest.approx(2e-12)
    assert float(first["as"]) == pytest.approx(5e-12)
    assert any(line.startswith("C1 ") for line in lines)


def test_other_gate_or_length_stays_apart():
    merged = devices(merge(NETLIST.splitlines())[0])
    assert sorted(float(dict(field.split("=") for field in device[6:])["l"]) for device in merged) == pytest.approx([0.13e-6, 0.13e-6, 0.5e-6])


def test_garbled_netlists_fail():
    with pytest.raises(NetlistError):
        merge(NETLIST.replace(".ends core\n", "").splitlines())
    with pytest.raises(NetlistError):
        merge(NETLIST.replace("w=1u", "w=abc").splitlines())
    with pytest.raises(NetlistError):
        merge(NETLIST.replace("l=0.5u", "").splitlines())
    with pytest.raises(NetlistError):
        merge(["* empty", ".subckt core a", ".ends core"])


def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, "layout/merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "merge_fingers" in run.stderr
