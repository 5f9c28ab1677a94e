"""Phase noise plot"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent


def read(path):
    with open(path) as handle:
        header = handle.readline().strip().split(",")
        if len(header) < 2 or header[0] != "offset_hz" or not all(header[1:]):
            raise ValueError(f"{path}: header {header} is not offset_hz and one column a source")
        data = np.genfromtxt(handle, delimiter=",", ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, too few or garbled")
    if data[0, 0] <= 0 or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: offsets are not positive and rising")
    return header[1:], data


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spectra", help="CSV of offset_hz and L(f) in dBc/Hz of each source")
    parser.add_argument("output", nargs="?", default=str(ROOT / "doc" / "plots" / "noise_tt.png"))
    options = parser.parse_args()

    print(f"Reading {options.spectra}", flush=True)
    names, data = read(options.spectra)
    offsets, levels = data[:, 0], data[:, 1:]

    # Add the sources in power, and check the file's own total against them
    sources = [column for column, name in enumerate(names) if name != "total"]
    total = 10 * np.log10(np.sum(10 ** (levels[:, sources] / 10), axis=1))
    if "total" in names:
        written = levels[:, names.index("total")]
        if np.max(np.abs(written - total)) > 0.1:
            raise ValueError(f"{options.spectra}: its total column differs from the sum of its sources by up to "
                             f"{np.max(np.abs(written - total)):.2f} dB")

    figure, axis = plt.subplots(figsize=(7, 4.5))
    for column in sources:
        axis.semilogx(offsets, levels[:, column], linewidth=1, label=names[column])
    axis.semilogx(offsets, total, color="black", linewidth=1.6, label="total")
    axis.set_xlabel("offset frequency (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_ylim(max(total.min() - 30, total.max() - 100), total.max() + 10)
    axis.grid(which="both", alpha=0.3)
    axis.legend(loc="upper right", fontsize=8)

    figure.tight_layout()
    output = Path(options.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=100)
    print(f"Wrote {output} ({output.stat().st_size // 1024} kB)", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"plot_noise failed: {error}", file=sys.stderr)
        sys.exit(1)
