#!/usr/bin/env python3
"""Table and plot of steady runs swept over duty at one supply (make zvs)."""

import argparse
import csv
import io
import re
import sys
from pathlib import Path

FIGURES = ("vout_v", "diode_max_ps", "dtlh_ps")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)")
HEADER = re.compile(r"^\*\s*run at\s+\w+,\s*([0-9.]+)\s*V")


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_where(text):
    """Corner and parameters from the first row of a values.csv."""
    rows = list(csv.DictReader(io.StringIO(text)))
    if not rows or not rows[0].get("where"):
        raise ValueError("no row with a corner")
    corner, *settings = rows[0]["where"].split()
    params = dict(setting.split("=", 1) for setting in settings)
    return corner, params


def read_run(folder):
    """Corner, supply, duty and figures of one signoff sim output folder."""
    folder = Path(folder)
    corner, params = read_where((folder / "spec" / "values.csv").read_text())
    if "duty_set" not in params:
        raise ValueError(f"{folder}: the run sets no duty_set")

    runs = sorted((folder / "spec" / "steady").glob("*/run.sp"))
    if len(runs) != 1:
        raise ValueError(f"{folder}: {len(runs)} steady runs, expected one")
    run = runs[0].parent
    header = HEADER.match(runs[0].read_text().splitlines()[0])
    if not header:
        raise ValueError(f"{run}: no supply in the first line of run.sp")

    figures = read_figures((run / "run.log").read_text())
    figures.update(read_figures((run / "post.log").read_text()))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"{run}: no {', '.join(missing)}")

    row = {"corner": corner, "vdd": float(header.group(1)), "duty": float(params["duty_set"])}
    row.update({name: figures[name] for name in FIGURES})
    return row


def table(rows):
    lines = ["| Corner | VB (V) | Duty | VOUT (V) | Diode (ps) | DTLH (ps) |",
             "|---|---|---|---|---|---|"]
    for row in sorted(rows, key=lambda r: (r["corner"], r["duty"])):
        lines.append(f"| {row['corner']} | {row['vdd']:.2f} | {row['duty']:.3f} | {row['vout_v']:.4f} "
                     f"| {row['diode_max_ps']:.0f} | {row['dtlh_ps']:.0f} |")
    return "\n".join(lines)


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 4.5), dpi=80)
    for corner in sorted({row["corner"] for row in rows}):
        points = sorted((r for r in rows if r["corner"] == corner), key=lambda r: r["duty"])
        duty = [r["duty"] for r in points]
        top.plot(duty, [r["vout_v"] for r in points], "o-", label=corner)
        bottom.plot(duty, [r["diode_max_ps"] for r in points], "o-", label=corner)
    supplies = sorted({row["vdd"] for row in rows})
    top.set_title(f"VB = {', '.join(f'{vdd:g}' for vdd in supplies)} V", fontsize=9)
    top.axhspan(1.14, 1.26, color="0.9")
    top.set_ylabel("VOUT (V)")
    bottom.set_ylabel("diode time (ps)")
    bottom.set_xlabel("duty")
    top.legend(fontsize=8)
    top.grid(True)
    bottom.grid(True)
    figure.tight_layout()
    figure.savefig(path)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="+", help="output folders of signoff sim steady")
    parser.add_argument("--png")
    args = parser.parse_args(argv)

    rows = [read_run(folder) for folder in args.runs]
    print(table(rows))
    if args.png:
        plot(rows, args.png)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"zvs_sweep: {error}")
