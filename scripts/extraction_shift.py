"""Shift of a bench's figures between the schematic and the extracted layout"""

import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = ([-+0-9.eE]+|nan|inf)$")


def figures(log):
    """Every figure that a bench printed, in order, with repeated names numbered from 0."""
    found = {}
    if not log.exists():
        raise SystemExit(f"{log}: no bench log")
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found.setdefault(match[1], []).append(float(match[2]))
    if not found:
        raise SystemExit(f"{log}: no figures")
    return found


def table(schematic, extracted):
    """Markdown rows of schematic value, extracted value and shift, for every figure in both."""
    missing = sorted(set(schematic) ^ set(extracted))
    if missing:
        raise SystemExit(f"figures in one log only: {', '.join(missing)}")
    lines = ["| figure | schematic | extracted | shift | shift (%) |", "|---|---:|---:|---:|---:|"]
    for name, before in schematic.items():
        after = extracted[name]
        if len(before) != len(after):
            raise SystemExit(f"{name}: {len(before)} values in the schematic run, {len(after)} extracted")
        for index, (old, new) in enumerate(zip(before, after)):
            label = name if len(before) == 1 else f"{name} [{index}]"
            relative = f"{100 * (new - old) / old:+.2f}" if old else ""
            lines.append(f"| {label} | {old:.6g} | {new:.6g} | {new - old:+.4g} | {relative} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic", type=Path, help="command.log of the bench on the schematic")
    parser.add_argument("extracted", type=Path, help="command.log of the same bench on the extracted layout")
    options = parser.parse_args()
    print(table(figures(options.schematic), figures(options.extracted)))


if __name__ == "__main__":
    sys.exit(main())
