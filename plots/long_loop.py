import argparse
import glob
import os
import textwrap

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

from benches import long_loop


def runs(folders):
    """Each corner folder's step tables, as (corner, run, table); a folder without one fails."""
    found = []
    for folder in folders:
        paths = sorted(glob.glob(os.path.join(folder, "step*.txt")))
        if not paths:
            raise SystemExit(f"{folder}: no step table, so that corner's run did not finish")
        for path in paths:
            try:
                table = long_loop.read_table(path)
            except (ValueError, OSError) as failure:
                raise SystemExit(str(failure)) from None
            run = os.path.splitext(os.path.basename(path))[0]
            found.append((os.path.basename(os.path.normpath(folder)), run, table))
    return found


def main():
    parser = argparse.ArgumentParser(description="Plot the phase error of the long runs against the model.")
    parser.add_argument("folders", nargs="+", help="run folders of the long_loop bench, one a corner")
    parser.add_argument("--output", required=True, help="PNG to write")
    parser.add_argument("--label", default="", help="what made the runs, for the title")
    arguments = parser.parse_args()

    found = runs(arguments.folders)
    figure, axes = plt.subplots(len(found), 1, sharex=True, figsize=(6.4, 1.5 + 1.4 * len(found)), dpi=100,
                                squeeze=False)
    for axis, (corner, run, table) in zip(axes[:, 0], found):
        time = table["time_after_step_s"] * 1e9
        axis.axhspan(-20, 20, color="0.9")
        axis.axhline(0, color="0.6", linewidth=0.5)
        axis.plot(time, table["transistor_error_s"] * 1e12, marker=".", markersize=3, linewidth=0.6,
                  label="whole PLL on transistors")
        axis.plot(time, table["model_error_s"] * 1e12, linewidth=1.0, label="loop model")

        # lock instants, where the response locked within the run
        for column, line in (("transistor_error_s", "C0"), ("model_error_s", "C1")):
            instant = long_loop.settled_instant(table["time_after_step_s"], table[column], long_loop.LOCK_WINDOW)
            if instant is not None:
                axis.axvline(instant * 1e9, color=line, linestyle="--", linewidth=0.8)
        axis.text(0.99, 0.5, f"{corner}, {run[4:]} ps step", transform=axis.transAxes, ha="right", fontsize=8)
        axis.set_ylabel("phase error (ps)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0, 0].legend(loc="upper right", fontsize=7)
    axes[-1, 0].set_xlabel("time after the phase step (ns); grey: within 20 ps, dashed: lock instants", fontsize=8)
    axes[0, 0].set_title(textwrap.fill(arguments.label or "long runs", 90), fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
