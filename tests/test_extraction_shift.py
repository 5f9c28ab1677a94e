"""Extraction shift table"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("extraction_shift", ROOT / "scripts" / "extraction_shift.py")
shift = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(shift)


def write(path, text):
    path.write_text(text)
    return path


def test_shift_of_each_value_in_order(tmp_path):
    schematic = shift.figures(write(tmp_path / "a.log", "vco: start\nf_high_ghz = 7.0\nf_mid_ghz = 6.0\nf_mid_ghz = 6.5\n"))
    extracted = shift.figures(write(tmp_path / "b.log", "f_high_ghz = 6.93\nf_mid_ghz = 5.94\nf_mid_ghz = 6.5\n"))
    lines = shift.table(schematic, extracted).splitlines()
    assert lines[2] == "| f_high_ghz | 7 | 6.93 | -0.07 | -1.00 |"
    assert lines[3].startswith("| f_mid_ghz [0] | 6 | 5.94 | -0.06 | -1.00 |")
    assert lines[4].endswith("| +0 | +0.00 |")


def test_rise_keeps_its_sign(tmp_path):
    schematic = shift.figures(write(tmp_path / "a.log", "reach_mhz = 120\n"))
    extracted = shift.figures(write(tmp_path / "b.log", "reach_mhz = 150\n"))
    assert shift.table(schematic, extracted).splitlines()[2] == "| reach_mhz | 120 | 150 | +30 | +25.00 |"


def test_missing_or_unequal_logs_fail(tmp_path):
    with pytest.raises(SystemExit):
        shift.figures(tmp_path / "none.log")
    with pytest.raises(SystemExit):
        shift.figures(write(tmp_path / "empty.log", "vco: nothing printed\n"))
    one = shift.figures(write(tmp_path / "a.log", "f_low_ghz = 5.8\n"))
    two = shift.figures(write(tmp_path / "b.log", "f_high_ghz = 7.0\n"))
    with pytest.raises(SystemExit):
        shift.table(one, two)
    three = shift.figures(write(tmp_path / "c.log", "f_low_ghz = 5.8\nf_low_ghz = 5.9\n"))
    with pytest.raises(SystemExit):
        shift.table(one, three)
