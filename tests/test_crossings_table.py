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
