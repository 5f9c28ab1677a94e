"""Block benches at the crossings"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = Path("scripts/crossings.toml")
RECORD = Path("build/crossings")
COLUMNS = ("Block", "Crossing", "Row", "Figure", "Limit", "Status")


def read_config(path):
    with open(ROOT / path, "rb") as handle:
        config = tomllib.load(handle)
    corners = [corner["name"] for corner in config["corner"]]
    benches = [bench["name"] for bench in config["bench"]]
    rows = {}
    for row in config.get("spec", []):
        bench = row["figure"].split(".")[0]
        rows.setdefault(bench, []).append(row)
    return config.get("name", Path(path).stem), corners, benches, rows


def run(config, name, bench, corner, sampled, jobs=1):
    """One bench at one crossing, its mismatch samples jobs at a time, each with one ngspice run at a
    time. signoff's --corner takes the place of every row's corners, so the samples are left out
    unless sampled, where a row with samples names this crossing. Its records are copied out,
    because the next run empties signoff's folder."""
    folder = ROOT / RECORD / bench / corner
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    print(f"crossings: {bench} at {corner}", flush=True)
    environment = dict(os.environ, FINTANK_JOBS="1")
    command = ["signoff", "sim", "-j", str(jobs), str(config), bench, "--corner", corner]
    done = subprocess.run(command if sampled else command + ["--samples", "0"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    (folder / "signoff.log").write_text(done.stdout + done.stderr)
    spec = ROOT / "build" / "signoff" / f"{name}.sim.{bench}" / "spec"
    for source in (spec / "table.md", spec / "values.csv", spec / bench / corner / "command.log"):
        if source.is_file():
            shutil.copy(source, folder / source.name)
    (folder / "exit").write_text(f"{done.returncode}\n")
    last = (done.stdout + done.stderr).strip().splitlines()[-1:] or ["no output"]
    print(f"crossings: {bench} at {corner} exited {done.returncode}: {last[0]}", flush=True)


def cells_of(line):
    """The cells of one table line, where a pipe escaped as \\| belongs to its cell."""
    return [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip().strip("|"))]


def signoff_table(path):
    """Rows of a table.md that signoff wrote, by their 'about' words."""
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    header = cells_of(lines[0])
    found = {}
    for line in lines[2:]:
        cells = cells_of(line)
        if len(cells) != len(header):
            raise SystemExit(f"{path}: unreadable line '{line}'")
        entry = dict(zip(header, cells))
        found[entry["Row"]] = entry
    return found


# The description that a row had in the configurations of earlier runs, by row name. A run's table is keyed by
# description, so a table written before the wording changed is read under its former one.
FORMER_ABOUT = {
    "preset_settling": "transistors: the filter's preset gates bring vctrl and the R-C1 node to the middle tap of "
                       "the real ladder",
}


def by_description(found, row):
    """What a run's table holds for a row, under its description or the one that earlier runs gave it, or None."""
    for about in (row.get("about", row["name"]), FORMER_ABOUT.get(row["name"])):
        if about in found:
            return found[about]
    return None


def applies(row, corner):
    """Whether a row stands at a crossing: at those that its corners name, or at every one."""
    return corner in row.get("corners", [corner])


def judged(bench, corner, rows):
    """Table lines for one bench at one crossing. A run that was not made or left no value is never met."""
    folder = ROOT / RECORD / bench / corner
    if not (folder / "exit").is_file():
        return [(bench, corner, "every row", "", "", "not run")], False
    if not (folder / "table.md").is_file():
        reason = (folder / "signoff.log").read_text().strip().splitlines()[-1:] or ["no output"]
        return [(bench, corner, "every row", "", "", f"failed: {reason[0]}")], False
    table = signoff_table(folder / "table.md")
    lines, passed = [], (folder / "exit").read_text().strip() == "0"
    for row in rows:
        if not applies(row, corner):
            continue
        entry = by_description(table, row)
        if entry is None:
            lines.append((bench, corner, row["name"], "", limit(row), "no value"))
            passed = False
            continue
        figure = f"{entry['Worst']} {entry['Unit']}".strip()
        lines.append((bench, corner, row["name"], figure, limit(row), entry["Status"]))
        passed &= entry["Status"].startswith("met")
    return lines, passed


def limit(row):
    unit = f" {row['unit']}" if "unit" in row else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    return f"at least {row['min']}{unit}" if "min" in row else f"at most {row['max']}{unit}"


def rst_table(lines):
    widths = [max(len(str(line[k])) for line in [COLUMNS, *lines]) for k in range(len(COLUMNS))]
    rule = "  ".join("=" * width for width in widths)
    body = [rule, "  ".join(f"{text:<{width}}" for text, width in zip(COLUMNS, widths)).rstrip(), rule]
    body += ["  ".join(f"{text or 'none':<{width}}" for text, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join(body + [rule, ""])


def main():
    parser = argparse.ArgumentParser(description="Run the block benches at the crossings and write their table.")
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--benches", nargs="*", help="benches to run (default: every bench of the configuration)")
    parser.add_argument("--corners", nargs="*", help="crossings to run them at (default: every crossing)")
    parser.add_argument("--jobs", type=int, default=1, help="mismatch samples run side by side (default 1)")
    parser.add_argument("--table-only", action="store_true", help="write the table from the runs already recorded")
    arguments = parser.parse_args()

    name, corners, benches, rows = read_config(arguments.config)
    chosen = arguments.benches if arguments.benches is not None else benches
    unknown = sorted(set(chosen) - set(benches))
    if unknown:
        raise SystemExit(f"crossings: no bench {', '.join(unknown)} in {arguments.config}")
    crossings = arguments.corners if arguments.corners is not None else corners
    unknown = sorted(set(crossings) - set(corners))
    if unknown:
        raise SystemExit(f"crossings: no crossing {', '.join(unknown)} in {arguments.config}")

    # Run one bench at one crossing at a time
    if not arguments.table_only:
        for bench in chosen:
            for corner in crossings:
                sampled = any("samples" in row and applies(row, corner) for row in rows.get(bench, []))
                run(arguments.config, name, bench, corner, sampled, arguments.jobs)

    # Write the table of every bench, run or not
    lines, passed = [], True
    for bench in benches:
        for corner in corners:
            found, ok = judged(bench, corner, rows.get(bench, []))
            lines += found
            passed &= ok
    text = rst_table(lines)
    (ROOT / RECORD / "table.rst").write_text(text)
    print(text, end="")
    print(f"crossings: table in {RECORD / 'table.rst'}; {'every row met' if passed else 'some rows not met or not run'}",
          flush=True)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
