"""Oscillator tuning plot"""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    bands = {}
    if not Path(path).is_file():
        raise SystemExit(f"{path}: no such file")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path}: no tuning points")
    for row in rows:
        try:
            band, vctrl, frequency = int(row["band"]), float(row["vctrl_v"]), float(row["frequency_ghz"])
        except (KeyError, TypeError, ValueError) as error:
            raise SystemExit(f"{path}: unreadable row {row}") from error
        bands.setdefault(band, []).append((vctrl, frequency))
    return bands


def main():
    parser = argparse.ArgumentParser(description="Plot the tuning curves that the vco bench wrote.")
    parser.add_argument("csv", help="tuning.csv from the vco bench")
    parser.add_argument("--out", default="doc/plots/tuning_tt.png")
    parser.add_argument("--title", default="Oscillator tuning, typical corner, extracted core")
    arguments = parser.parse_args()

    print(f"plot_tuning: reading {arguments.csv}", flush=True)
    bands = read(arguments.csv)

    # Draw one curve a band with the lock target and control range
    figure, axes = plt.subplots(figsize=(5.0, 3.6), dpi=100)
    for band in sorted(bands):
        points = sorted(bands[band])
        axes.plot([p[0] for p in points], [p[1] for p in points], marker="o", markersize=3, linewidth=1,
                  label=f"band {band}")
    axes.axhline(6.4, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(arguments.title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2, loc="upper left")
    figure.tight_layout()

    # Save and check the size
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    size = out.stat().st_size
    print(f"plot_tuning: wrote {out} ({size // 1024} kB, {len(bands)} bands)", flush=True)
    if size > 100 * 1024:
        raise SystemExit(f"{out} is {size // 1024} kB, over 100 kB")


if __name__ == "__main__":
    main()
