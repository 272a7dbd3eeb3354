"""Lock transient plot from a loop bench run folder: DIV-to-REF error and fine code against reference cycle."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def load(folder):
    path = Path(folder) / "loop_errors.csv"
    if not path.is_file():
        raise SystemExit(f"plot_lock: {path} is missing; run the loop bench first")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    if data.shape[1] != 3 or data.shape[0] < 2:
        raise SystemExit(f"plot_lock: {path} is not a loop record")
    return data


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("output")
    parser.add_argument("--title", default="larvet lock transient, mode 8 (800 MHz), tt, transistors")
    args = parser.parse_args()
    data = load(args.folder)
    cycles = np.arange(len(data))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True, dpi=100)
    upper.plot(cycles, data[:, 1] * 1e12, ".-", markersize=3, linewidth=0.8)
    upper.axhspan(-200, 200, color="0.9", zorder=0)
    upper.set_ylabel("DIV − REF (ps)")
    upper.set_title(args.title, fontsize=9)
    upper.grid(True, linewidth=0.3)
    lower.step(cycles, data[:, 2], where="post", linewidth=0.8)
    lower.set_ylabel("fine code")
    lower.set_xlabel("reference cycle after release")
    lower.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}")


if __name__ == "__main__":
    sys.exit(main())
