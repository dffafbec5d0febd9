import argparse
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main():
    parser = argparse.ArgumentParser(description="Plot the band ranges that the vco bench measured.")
    parser.add_argument("runs", nargs="+", help="vco bench run folders, one a corner")
    parser.add_argument("--output", required=True)
    parser.add_argument("--label", default="")
    arguments = parser.parse_args()

    if len(arguments.runs) > 4:
        raise SystemExit("at most four runs fit beside each band")
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for index, run in enumerate(arguments.runs):
        table = np.loadtxt(os.path.join(run, "tuning.txt"), skiprows=1, ndmin=2)
        if table.shape != (32, 3) or not np.all(np.isfinite(table)):
            raise SystemExit(f"{run}: tuning.txt is short or garbled")
        if not np.array_equal(table[:, 0], np.arange(32)):
            raise SystemExit(f"{run}: tuning.txt does not list bands 0 to 31 in order")
        band = table[:, 0] + 0.2 * (index - (len(arguments.runs) - 1) / 2)
        corner = os.path.basename(os.path.normpath(run))
        axes.vlines(band, table[:, 1] / 1e9, table[:, 2] / 1e9, linewidth=1.5, label=corner,
                    color=f"C{index}")
    axes.axhspan(7.8, 8.2, color="0.9", label="lock range")
    axes.set_xlabel("band code")
    axes.set_ylabel("VCO frequency, vctrl 0.3 to 0.9 V (GHz)")
    axes.legend(fontsize=7)
    axes.set_title(arguments.label, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
