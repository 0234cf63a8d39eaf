"""Plots of bench runs for the datasheet."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from rimpix.post import read_columns  # noqa: E402
from rimpix.measure import MeasureError  # noqa: E402


def frame(folder, target):
    header, table = read_columns(Path(folder) / "frame.dat", 4)
    time_ns = table[:, 0] * 1e9
    figure, axes = plt.subplots(2, 1, figsize=(7.0, 4.8), sharex=True)
    axes[0].plot(time_ns, table[:, 3], color="tab:blue", linewidth=0.8)
    axes[0].set_ylabel("CSA output (V)")
    axes[1].plot(time_ns, table[:, 1], color="tab:gray", linewidth=0.6, label="FCF output")
    axes[1].plot(time_ns, table[:, 2], color="tab:red", linewidth=1.0, label="SAR-DAC")
    axes[1].set_ylabel("output (V)")
    axes[1].set_xlabel("time (ns)")
    axes[1].legend(loc="upper left", fontsize=8)
    for start in range(10, int(time_ns[-1]), 200):
        for axis in axes:
            axis.axvline(start, color="0.85", linewidth=0.5, zorder=0)
    labels = ["warm-up", "0", "1000", "1", "0", "inject 16"]
    for index, label in enumerate(labels):
        axes[0].text(10 + 200 * index + 100, axes[0].get_ylim()[1], label, ha="center", va="bottom", fontsize=8)
    figure.suptitle("rimpix frame sequence, schematic, typical corner", fontsize=10)
    figure.tight_layout()
    figure.savefig(target, dpi=110)


PLOTS = {"frame": frame}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("folder")
    parser.add_argument("target")
    args = parser.parse_args(argv)
    try:
        PLOTS[args.plot](args.folder, args.target)
    except MeasureError as error:
        print(f"{args.plot}: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
