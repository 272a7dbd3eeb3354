"""Open-loop phase noise of the oscillator by source, from a noise bench run folder."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

LABELS = {"fast": "near 800 MHz", "slow": "near 400 MHz"}
COLOURS = {"ring": "tab:blue", "header_bias": "tab:orange", "buffer": "tab:green", "total": "black"}


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"plot_noise: {path} is missing; run the noise bench first")
    lines = path.read_text().strip().split("\n")
    names = lines[0].split(",")
    if names[0] != "offset_hz" or "total_dbc" not in names or len(lines) < 3:
        raise SystemExit(f"plot_noise: {path} is not a phase-noise table")
    data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    return {name.removesuffix("_dbc"): data[:, index] for index, name in enumerate(names)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("output")
    parser.add_argument("--run", required=True, help="the run named in the title, for example the command and commit")
    args = parser.parse_args()

    figure, axes = plt.subplots(1, 2, figsize=(8.4, 3.6), sharey=True, dpi=90)
    for axis, label in zip(axes, LABELS):
        table = load(Path(args.folder) / f"phase_noise_{label}.csv")
        for name, values in table.items():
            if name == "offset_hz":
                continue
            axis.semilogx(table["offset_hz"], values, label=name.replace("_", " and "),
                          color=COLOURS.get(name), linewidth=1.6 if name == "total" else 1.0)
        axis.set_title(f"code {LABELS[label]}", fontsize=9)
        axis.set_xlabel("offset (Hz)")
        axis.set_xlim(1e4, 1e8)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_ylabel("L(f) (dBc/Hz), estimate")
    axes[0].legend(fontsize=8)
    figure.suptitle(f"open-loop DCO phase noise from kick sensitivities and .noise, {args.run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
