"""Lock transient plot"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
WINDOW_PS = 50


def read(path):
    with open(path) as handle:
        header = handle.readline().strip().split(",")
        if header != ["cycle", "ref_edge_ns", "offset_ps", "vctrl_mean_mv"]:
            raise ValueError(f"{path}: unexpected header {header}")
        data = np.genfromtxt(handle, delimiter=",", ndmin=2)
    if data.shape[0] < 2 or data.shape[1] != 4 or not np.all(np.isfinite(data[:, :3])):
        raise ValueError(f"{path}: {data.shape[0]} rows, too few or garbled")
    return data


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", help="lock.csv written by the loop bench")
    parser.add_argument("output", nargs="?", default=str(ROOT / "doc" / "plots" / "lock_tt.png"))
    options = parser.parse_args()

    print(f"Reading {options.record}", flush=True)
    data = read(options.record)
    time_ns = data[:, 1] - data[0, 1]

    figure, (phase, control) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5))
    phase.axhspan(-WINDOW_PS, WINDOW_PS, color="0.9", label=f"lock window, ±{WINDOW_PS} ps")
    phase.plot(time_ns, data[:, 2], ".-", markersize=3, linewidth=1, label="fb after ref")
    phase.set_ylabel("phase offset (ps)")
    phase.legend(loc="upper right", fontsize=8)
    phase.grid(alpha=0.3)

    # The last row has no full cycle after it
    kept = np.isfinite(data[:, 3])
    control.plot(time_ns[kept], data[kept, 3], ".-", markersize=3, linewidth=1, color="tab:red")
    control.set_ylabel("vctrl cycle mean (mV)")
    control.set_xlabel("time from the first compared edge (ns)")
    control.grid(alpha=0.3)

    figure.tight_layout()
    output = Path(options.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)
    print(f"Wrote {output} ({output.stat().st_size // 1024} kB)", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"plot_lock failed: {error}", file=sys.stderr)
        sys.exit(1)
