"""Reading the sign-off's table in the crossings script"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import crossings  # noqa: E402


def test_escaped_pipe_stays_in_its_cell():
    line = r"| schematic: \|df/dvdda\| at the lock point | at most 50 | 89.26 | MHz/V |"
    assert crossings.cells_of(line) == ["schematic: |df/dvdda| at the lock point", "at most 50", "89.26", "MHz/V"]


def test_table_with_escaped_pipe(tmp_path):
    table = tmp_path / "table.md"
    table.write_text("| Row | Worst | Status |\n|---|---|---|\n"
                     "| schematic: \\|df/dvdda\\| | 31.9 | met on the schematic |\n")
    found = crossings.signoff_table(table)
    assert found["schematic: |df/dvdda|"]["Worst"] == "31.9"


def test_row_read_under_its_description_or_its_former_one():
    row = {"name": "preset_settling", "about": "transistors: within 1 % of the high tap and then of the low tap"}
    now = {row["about"]: "met on the schematic"}
    former = {crossings.FORMER_ABOUT["preset_settling"]: "met on the schematic"}
    assert crossings.by_description(now, row) == "met on the schematic"
    assert crossings.by_description(former, row) == "met on the schematic"
    assert crossings.by_description({}, row) is None
    assert crossings.by_description(former, {"name": "spur", "about": "transistors: the reference spur"}) is None


def test_row_that_names_its_crossings_is_judged_only_there(tmp_path, monkeypatch):
    folder = tmp_path / crossings.RECORD / "pfdcp" / "ss_bcs"
    folder.mkdir(parents=True)
    (folder / "exit").write_text("0\n")
    (folder / "table.md").write_text("| Row | Worst | Unit | Status |\n|---|---|---|---|\n"
                                     "| transistors: nominal | 5.1 | ps | met on the schematic |\n")
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    rows = [{"name": "static_phase_error", "about": "transistors: nominal", "max": 30, "unit": "ps"},
            {"name": "static_phase_error_mismatch_cold", "about": "transistors: samples", "max": 30, "unit": "ps",
             "corners": ["ss_cold"]}]
    lines, passed = crossings.judged("pfdcp", "ss_bcs", rows)
    assert passed
    assert [line[2] for line in lines] == ["static_phase_error"]
    lines, passed = crossings.judged("pfdcp", "ss_cold", rows)
    assert not passed and lines[0][-1] == "not run"
