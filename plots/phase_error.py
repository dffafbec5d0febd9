import argparse
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

REFERENCE_PERIOD = 4e-9


def load(path, columns):
    table = np.loadtxt(path, ndmin=2)
    if table.shape[0] < 2 or table.shape[1] != columns or not np.all(np.isfinite(table)):
        raise SystemExit(f"{path}: short or garbled")
    return table


def main():
    parser = argparse.ArgumentParser(description="Plot the phase error of the loop bench's two runs.")
    parser.add_argument("run", help="run folder of the loop bench")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--label", default="", help="what made the run, for the title")
    arguments = parser.parse_args()

    settling = load(os.path.join(arguments.run, "phase_error.txt"), 3)
    transistors = load(os.path.join(arguments.run, "transistor_errors.txt"), 4)

    figure, axes = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    axes.axhspan(-20, 20, color="0.9", label="lock, within 20 ps")
    axes.plot(np.round(settling[:, 0] / REFERENCE_PERIOD), settling[:, 1] * 1e12, marker=".", markersize=2,
              linewidth=0.6, label="settling run, phase-domain oscillator")
    axes.plot(np.round(transistors[:, 1] / REFERENCE_PERIOD), transistors[:, 2] * 1e12, marker="o",
              markersize=3, linewidth=0, label="whole PLL on transistors")
    axes.set_xlabel("reference cycles after the phase step")
    axes.set_ylabel("feedback minus reference (ps)")
    axes.legend(loc="center right", fontsize=7)
    axes.set_title(arguments.label or "phase error", fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
