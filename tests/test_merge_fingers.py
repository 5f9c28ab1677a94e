"""Finger merging of extracted netlists"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("merge_fingers", ROOT / "scripts" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)
MODELS = {"sg13_lv_nmos"}


def fields(line):
    parts = line.split()
    return parts[:6], dict(part.split("=") for part in parts[6:])


def test_flipped_finger_joins_with_its_areas_swapped():
    lines = [".subckt cell a b g vss",
             "X0 a g b vss sg13_lv_nmos ad=1p pd=2u as=3p ps=4u w=2u l=0.5u pre_layout=0",
             "X1 b g a vss sg13_lv_nmos ad=5p pd=6u as=7p ps=8u w=2u l=0.5u pre_layout=0",
             "C0 a vss 1.5f",
             ".ends cell"]
    merged = merge_fingers.merge(lines, MODELS)
    assert merged[0] == lines[0] and merged[2:] == lines[3:]
    nodes, parameters = fields(merged[1])
    assert nodes[1:] == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert parameters["ng"] == "2" and parameters["l"] == "0.5u" and parameters["pre_layout"] == "0"
    assert float(parameters["w"]) == pytest.approx(4e-6, rel=1e-9)
    assert float(parameters["ad"]) == pytest.approx(8e-12, rel=1e-9)
    assert float(parameters["as"]) == pytest.approx(8e-12, rel=1e-9)
    assert float(parameters["pd"]) == pytest.approx(10e-6, rel=1e-9)
    assert float(parameters["ps"]) == pytest.approx(10e-6, rel=1e-9)


def test_devices_that_differ_stay_apart():
    base = "ad=1p pd=2u as=1p ps=2u l=0.13u"
    lines = [f"X0 a g b vss sg13_lv_nmos {base} w=2u",
             f"X1 a h b vss sg13_lv_nmos {base} w=2u",
             f"X2 a g b vss sg13_lv_nmos {base} w=1u",
             f"X3 a g b vss sg13_lv_nmos {base} w=2u rfmode=1",
             f"X4 a g c vss sg13_lv_nmos {base} w=2u",
             "X5 a b vss rppd l=1.7u w=0.5u b=0"]
    merged = merge_fingers.merge(lines, MODELS)
    assert len(merged) == 6
    assert all(fields(line)[1].get("ng") == "1" for line in merged[:5])
    assert merged[5] == lines[5]


def test_garbled_device_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 a g b vss sg13_lv_nmos ad=1p pd=2u as=1p w=2u l=0.13u"], MODELS)
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 a g b vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2x w=2u l=0.13u"], MODELS)
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 a g b vss sg13_lv_nmos ad=1p pd=2u as=1p ps=2u w=2u l=0.13u ng=2"], MODELS)


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["merge_fingers", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])
    with pytest.raises(SystemExit):
        merge_fingers.main()
