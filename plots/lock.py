import argparse
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main():
    parser = argparse.ArgumentParser(description="Plot the lock transient of a loop bench run.")
    parser.add_argument("run", help="run folder of the loop bench")
    parser.add_argument("output", help="PNG to write")
    parser.add_argument("--label", default="", help="what made the run, for the title")
    arguments = parser.parse_args()

    errors = np.loadtxt(os.path.join(arguments.run, "phase_error.txt"), ndmin=2)
    if errors.shape[0] < 16 or errors.shape[1] != 3 or not np.all(np.isfinite(errors)):
        raise SystemExit(f"{arguments.run}: phase_error.txt is short or garbled")
    time = errors[:, 0] * 1e9

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    top.plot(time, errors[:, 2] * 1e3, linewidth=0.8)
    top.set_ylabel("vctrl at each\nreference edge (mV)")
    bottom.axhspan(-20, 20, color="0.9", label="lock, within 20 ps")
    bottom.plot(time, errors[:, 1] * 1e12, marker=".", markersize=3, linewidth=0.6)
    bottom.set_ylabel("feedback minus\nreference (ps)")
    bottom.set_xlabel("time after the phase step (ns)")
    bottom.legend(loc="upper right", fontsize=8)
    top.set_title(arguments.label or "lock transient", fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
