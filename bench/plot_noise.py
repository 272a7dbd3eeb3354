"""Open-loop phase noise of the oscillator by source, and the loop model's jitter by source, from a noise bench run folder."""

import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

LABELS = {"fast": "near 800 MHz", "slow": "near 400 MHz"}
COLOURS = {"ring": "tab:blue", "header_bias": "tab:orange", "buffer": "tab:green", "total": "black"}
SOURCES = ("total", "device", "ring", "header_bias", "quantisation", "tdc", "sigma_delta")
NAMES = {"total": "all sources", "device": "device noise", "ring": "ring", "header_bias": "header and bias",
         "quantisation": "TDC and ΣΔ", "tdc": "TDC", "sigma_delta": "ΣΔ"}
LIMIT_PS = 15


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


def load_jitter(path):
    """{source: ps} of the loop model's jitter table, every source present and positive."""
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"plot_noise: {path} is missing; run the noise bench first")
    lines = path.read_text().strip().split("\n")
    if lines[0] != "source,jitter_ps":
        raise SystemExit(f"plot_noise: {path} is not a jitter table")
    table = {}
    for line in lines[1:]:
        try:
            name, value = line.split(",")
            table[name] = float(value)
        except ValueError:
            raise SystemExit(f"plot_noise: {path} holds a garbled row {line!r}") from None
    missing = [name for name in SOURCES if not table.get(name, 0) > 0]
    if missing:
        raise SystemExit(f"plot_noise: {path} has no positive figure for {', '.join(missing)}")
    return table


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("output")
    parser.add_argument("--run", required=True, help="the run named in the title, for example the command and commit")
    args = parser.parse_args()

    figure, axes = plt.subplots(1, 3, figsize=(12.5, 3.9), dpi=90, gridspec_kw={"width_ratios": [1, 1, 0.8]})
    for axis, label in zip(axes, LABELS):
        table = load(Path(args.folder) / f"phase_noise_{label}.csv")
        for name, values in table.items():
            if name == "offset_hz":
                continue
            axis.semilogx(table["offset_hz"], values, label=name.replace("_", " and "),
                          color=COLOURS.get(name), linewidth=1.6 if name == "total" else 1.0)
        axis.set_title(f"open loop, code {LABELS[label]}", fontsize=9)
        axis.set_xlabel("offset (Hz)")
        axis.set_xlim(1e4, 1e8)
        axis.grid(True, which="both", linewidth=0.3)
    axes[1].sharey(axes[0])
    axes[0].set_ylabel("L(f) (dBc/Hz), estimate")
    axes[0].legend(fontsize=8)

    jitter = load_jitter(Path(args.folder) / "loop_jitter.csv")
    rows = np.arange(len(SOURCES))[::-1]
    axes[2].barh(rows, [jitter[name] for name in SOURCES], color=["black"] + ["tab:gray"] * (len(SOURCES) - 1))
    for row, name in zip(rows, SOURCES):
        axes[2].text(jitter[name], row, f" {jitter[name]:.2f}", va="center", fontsize=8)
    axes[2].set_yticks(rows, [NAMES[name] for name in SOURCES], fontsize=8)
    axes[2].axvline(LIMIT_PS, color="tab:red", linewidth=0.8)
    axes[2].text(LIMIT_PS, rows[-1] - 0.8, " 15 ps", color="tab:red", fontsize=8, va="bottom")
    axes[2].set_xlim(0, max(18, 1.15 * max(jitter.values())))
    axes[2].set_ylim(rows[-1] - 1, rows[0] + 0.6)
    axes[2].set_xlabel("jitter, 10 kHz to 25 MHz (ps rms)")
    axes[2].set_title("loop model at 400 MHz, each source alone", fontsize=9)

    figure.suptitle(f"estimates from kick sensitivities and .noise, reference noiseless; {args.run}", fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
