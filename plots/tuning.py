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

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for offset, run in enumerate(arguments.runs):
        table = np.loadtxt(os.path.join(run, "tuning.txt"), skiprows=1, ndmin=2)
        if table.shape != (32, 3) or not np.all(np.isfinite(table)):
            raise SystemExit(f"{run}: tuning.txt is short or garbled")
        band = table[:, 0] + 0.25 * offset
        corner = os.path.basename(os.path.normpath(run))
        axes.vlines(band, table[:, 1] / 1e9, table[:, 2] / 1e9, linewidth=2.5, label=corner,
                    color=f"C{offset}")
    axes.axhspan(7.8, 8.2, color="0.9", label="lock range")
    axes.set_xlabel("band code")
    axes.set_ylabel("VCO frequency, vctrl 0.3 to 0.9 V (GHz)")
    axes.legend(fontsize=8)
    axes.set_title(arguments.label, fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
