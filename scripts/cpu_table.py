"""CPU table of a sign-off run"""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("tt", "slow", "fast")
CPU_LINE = re.compile(r"^CPU: ([0-9.]+) min in (\d+) \w+ runs; ([0-9.]+) min in the bench's own Python and "
                      r"([0-9.]+) min in all its children$", re.M)
SAMPLE = re.compile(r"^(?P<corner>.+?)_sample_\d+$")


class TableError(ValueError):
    pass


def bench_cpu(log):
    """CPU minutes of one bench run, its own Python and every child, from the line that it prints last."""
    found = CPU_LINE.findall(log)
    if len(found) != 1:
        raise TableError(f"{len(found)} CPU lines, one wanted")
    _, _, own, children = found[0]
    return float(own) + float(children)


def run_key(root, path):
    """(group, bench, corner, sample) of a bench's command.log under a sign-off folder. The group is
    the configuration, and the fault for a run made on a faulted copy."""
    parts = path.relative_to(root).parts
    if "spec" not in parts or len(parts) < parts.index("spec") + 4:
        raise TableError(f"{path}: not a bench run folder")
    index = len(parts) - 1 - parts[::-1].index("spec")
    bench, corner = parts[index + 1], parts[index + 2]
    group = root.name
    if "faults" in parts:
        group = f"{root.name} {parts[parts.index('faults') + 1]}"
    sample = SAMPLE.match(corner)
    return group, bench, sample["corner"] if sample else corner, bool(sample)


def collect(roots):
    """{(group, bench): {corner: [minutes, samples]}} over every bench run under the roots."""
    table = {}
    for root in roots:
        logs = sorted(root.rglob("command.log"))
        if not logs:
            raise TableError(f"{root}: no bench logs")
        for path in logs:
            group, bench, corner, sample = run_key(root, path)
            try:
                minutes = bench_cpu(path.read_text(errors="replace"))
            except TableError as error:
                raise TableError(f"{path}: {error}") from error
            cell = table.setdefault((group, bench), {}).setdefault(corner, [0.0, 0])
            cell[0] += minutes
            cell[1] += sample
    return table


def markdown(table):
    corners = list(CORNERS) + sorted({corner for row in table.values() for corner in row} - set(CORNERS))
    lines = ["| configuration | bench | " + " | ".join(corners) + " | total |",
             "|---|---|" + "---|" * (len(corners) + 1)]
    total = 0.0
    for (group, bench), row in sorted(table.items()):
        cells = []
        for corner in corners:
            if corner not in row:
                cells.append("")
                continue
            minutes, samples = row[corner]
            cells.append(f"{minutes:.1f}" + (f" ({samples} samples)" if samples else ""))
        subtotal = sum(minutes for minutes, _ in row.values())
        total += subtotal
        lines.append(f"| {group} | `{bench}` | " + " | ".join(cells) + f" | {subtotal:.1f} |")
    lines.append(f"| all | | " + " | " * len(corners) + f"{total:.1f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("roots", nargs="+", type=Path, help="sign-off output folders, such as build/signoff/fintank")
    options = parser.parse_args()
    try:
        print(markdown(collect(options.roots)))
    except TableError as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
