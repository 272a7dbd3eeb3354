"""Plot the band table that the dco bench wrote: python3 bench/plot_tuning.py TABLE.csv doc/tuning.png"""

import csv
import sys
from collections import defaultdict

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    bands = defaultdict(dict)
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or set(rows[0]) != {"hdr", "c", "fine", "f_hz"}:
        raise SystemExit(f"{path} is not a band table of hdr, c, fine and f_hz")
    for row in rows:
        bands[int(row["hdr"])][int(row["c"]), int(row["fine"])] = float(row["f_hz"])
    return bands


def main(table, picture, title):
    bands = read(table)
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for hdr, points in sorted(bands.items()):
        coarse = sorted({c for c, _ in points})
        low = [points[c, 127] / 1e6 for c in coarse]
        high = [points[c, 0] / 1e6 for c in coarse]
        line, = axes.plot(coarse, high, marker=".", label=f"hdr {hdr}")
        axes.fill_between(coarse, low, high, color=line.get_color(), alpha=0.3)
    for limit in (400, 800):
        axes.axhline(limit, color="grey", linewidth=0.8, linestyle="--")
    axes.set_xlabel("coarse code")
    axes.set_ylabel("frequency (MHz), fine 0 to 127")
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7, ncol=4)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_tuning.py TABLE.csv PICTURE.png TITLE")
    main(*sys.argv[1:])
