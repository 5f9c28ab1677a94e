"""Results table"""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
SPEC = importlib.util.spec_from_file_location("results", ROOT / "scripts" / "results.py")
results = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results)
import crossings  # noqa: E402


def test_values_keep_each_place(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nspur,tt,-71.0,dBc,schematic\nspur,tt,-80.5,dBc,schematic\n"
                    "spur,slow,-77.5,dBc,schematic\nerror,tt sample 2,15.0,ps,schematic\n"
                    "divides,slow temp=-40,1.0,,schematic\n")
    found = results.values(path)
    assert found == {"spur": {"tt": [-71.0, -80.5], "slow": [-77.5]}, "error": {"tt": [15.0]},
                     "divides": {"slow temp=-40": [1.0]}}


def test_worst_by_the_limit_in_both_orders():
    for numbers in ([1.0, 3.0], [3.0, 1.0]):
        assert results.worst({"max": 30}, numbers) == "3"
        assert results.worst({"min": 0}, numbers) == "1"
        assert results.worst({"min": 0, "max": 6}, numbers) == "1 to 3"
    assert results.worst({"max": 30}, []) == ""


def test_values_refuse_other_columns(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,corner,value\nspur,tt,-71.0\n")
    with pytest.raises(SystemExit):
        results.values(path)


def test_statuses_by_description(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Status |\n|---|---|---|\n| reach below | at least 140 | missed |\n"
                    "| swing | at least 0.4 | met |\n")
    assert results.statuses(path) == {"reach below": "missed", "swing": "met"}


def test_statuses_refuse_a_broken_line(tmp_path):
    path = tmp_path / "table.md"
    path.write_text("| Row | Limit | Status |\n|---|---|---|\n| reach below | missed |\n")
    with pytest.raises(SystemExit):
        results.statuses(path)


def test_limits_in_words():
    assert results.limit({"min": 3, "max": 6, "unit": "MHz"}) == "3 to 6 MHz"
    assert results.limit({"max": 30, "unit": "ps"}) == "at most 30 ps"
    assert results.limit({"min": 1}) == "at least 1"
    assert results.limit({}) == "no limit"


def test_table_escapes_pipes_and_reads_a_former_description(tmp_path, monkeypatch):
    run = tmp_path / "spec"
    run.mkdir()
    (run / "values.csv").write_text("row,where,value,unit,netlist\nsupply_pushing,tt,9.6,MHz/V,schematic\n"
                                    "preset_settling,tt,73.0,ns,schematic\n")
    pushing = next(row for row in results.rows(results.CONFIG) if row["name"] == "supply_pushing")["about"]
    former = crossings.FORMER_ABOUT["preset_settling"]
    (run / "table.md").write_text("| Row | Status |\n|---|---|\n"
                                  f"| {pushing.replace('|', chr(92) + '|')} | met on the schematic |\n"
                                  f"| {former} | met on the schematic |\n")
    output = tmp_path / "results.md"
    monkeypatch.setattr(sys, "argv", ["results.py", "--run", str(run), "--name", "a test run", "--output", str(output)])
    assert results.main() == 0
    lines = {line.split(" | ")[0]: line for line in output.read_text().splitlines() if line.startswith("| ")}
    assert "schematic: \\|df/dvdda\\| at" in lines["| supply_pushing"]
    assert lines["| supply_pushing"].endswith("| 9.6 |  |  |  | met on the schematic |")
    assert lines["| preset_settling"].endswith("| 73 |  |  |  | met on the schematic |")
