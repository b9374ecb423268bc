#!/usr/bin/env python3
"""Plot VX, PDR and NDR over the last two PWM cycles of a steady run (the edges.dat that the bench writes)."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

PERIOD = 10e-9


def main(data_path, png_path):
    with open(data_path) as handle:
        names = handle.readline().split()
        rows = [[float(word) for word in line.split()] for line in handle if line.strip()]
    if not rows:
        sys.exit(f"plot_steady.py: {data_path} holds no samples")
    columns = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    end = columns["time"][-1]
    shown = [index for index, time in enumerate(columns["time"]) if time >= end - 2 * PERIOD]

    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    for name, label in (("v(vx)", "VX"), ("v(pdr)", "PDR"), ("v(ndr)", "NDR")):
        axis.plot([columns["time"][i] * 1e9 for i in shown], [columns[name][i] for i in shown], label=label)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.grid(True, alpha=0.3)
    axis.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    figure.savefig(png_path, dpi=100)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_steady.py EDGES_DAT PNG")
    main(sys.argv[1], sys.argv[2])
