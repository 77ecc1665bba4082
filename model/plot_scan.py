"""Plots the firmware's scans: a bathtub CSV (errors by margin offset) or a shmoo CSV (offset x
threshold) to a PNG. The CSVs are the model program's (offset_codes, threshold_code, errors, bits).

    python3 model/plot_scan.py build/model/run/bathtub.csv doc/bathtub_tt.png "bathtub, tt, model"
"""
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    rows = []
    with open(path) as f:
        r = csv.DictReader(f)
        if r.fieldnames != ["offset_codes", "threshold_code", "errors", "bits"]:
            raise ValueError(f"{path} is not a scan of the firmware (header {r.fieldnames})")
        for row in r:
            rows.append((int(row["offset_codes"]), int(row["threshold_code"]), int(row["errors"]), int(row["bits"])))
    if not rows:
        raise ValueError(f"{path} holds no points")
    return rows


def plot(rows, png, title):
    thresholds = sorted({t for _, t, _, _ in rows})
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    if len(thresholds) == 1:
        off = [o for o, _, _, _ in rows]
        ratio = [max(e, 0.5) / b for _, _, e, b in rows]
        ax.semilogy(off, ratio, "o-", ms=3)
        ax.set_ylabel("errors / bits (0 drawn at 0.5 error)")
    else:
        offsets = sorted({o for o, _, _, _ in rows})
        grid = [[float("nan")] * len(offsets) for _ in thresholds]
        for o, t, e, b in rows:
            grid[thresholds.index(t)][offsets.index(o)] = e / b
        im = ax.imshow(grid, origin="lower", aspect="auto", cmap="viridis",
                       extent=[offsets[0], offsets[-1], thresholds[0], thresholds[-1]])
        fig.colorbar(im, ax=ax, label="errors / bits")
        ax.set_ylabel("threshold code")
    ax.set_xlabel("margin offset, codes (1.95 ps)")
    ax.set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_scan.py SCAN.csv OUT.png TITLE")
    plot(read(sys.argv[1]), sys.argv[2], sys.argv[3])
