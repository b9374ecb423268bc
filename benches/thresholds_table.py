#!/usr/bin/env python3
"""Markdown table of the detector thresholds (make thresholds): the shortest event flagged, in ps."""

import argparse
import sys
from pathlib import Path

from sweep_table import FIGURE_LINE, TableError, number, report

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_hot", "ss_2v6_cold", "ff_2v2_hot", "ff_wcs", "ss_bcs")
WAYS = {1: ("det_dio", "VX to -0.6 V"), 2: ("det_xc", "NDR rising under a low PDR"),
        3: ("det_xc", "PDR falling under a high NDR")}
FIGURES = ("shortest_flagged_ps", "longest_ignored_ps")


def read_case(folder):
    """One run of make thresholds: its folder is named CORNER-WAY."""
    corner, _, way = folder.name.rpartition("-")
    if corner not in CORNERS or way not in {str(key) for key in WAYS}:
        raise TableError(f"{folder}: not a case name (CORNER-WAY, with a corner of the sweep and way 1, 2 or 3)")

    runs = sorted(path for path in (folder / "spec" / "thresholds").glob("*") if path.is_dir())
    if len(runs) != 1:
        raise TableError(f"{folder}: {len(runs)} runs of the thresholds bench, expected one")
    log_path = runs[0] / "run.log"
    try:
        log = log_path.read_text().splitlines()
    except OSError as error:
        raise TableError(f"{log_path}: cannot read it: {error.strerror}") from None

    errors = [line.strip() for line in log if line.strip().lower().startswith("error")]
    if errors:
        raise TableError(f"{log_path}: {errors[0]}")

    figures = {}
    for line in log:
        match = FIGURE_LINE.match(line.strip())
        if match and match[1] in FIGURES:
            if match[1] in figures:
                raise TableError(f"{log_path}: {match[1]} is printed twice")
            figures[match[1]] = number(match[2], log_path)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise TableError(f"{log_path} has no {', '.join(missing)}")
    return (corner, int(way)), figures


def read_cases(folder):
    folders = [path for path in sorted(Path(folder).iterdir()) if path.is_dir()] if Path(folder).is_dir() else []
    if not folders:
        raise TableError(f"{folder} holds no run")
    cases = dict(read_case(path) for path in folders)
    missing = [f"{corner}-{way}" for way in WAYS for corner in CORNERS if (corner, way) not in cases]
    if missing:
        raise TableError(f"{folder} has no run for {', '.join(missing)}")
    return cases


def table(cases):
    lines = ["| Detector | Event | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for way, (detector, event) in WAYS.items():
        cells = [f"{cases[corner, way]['shortest_flagged_ps']:.0f}" for corner in CORNERS]
        lines.append(f"| {detector} | {event} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="make thresholds' folder, one subfolder a run")
    args = parser.parse_args(argv)
    return report("thresholds_table.py", lambda: print(table(read_cases(args.folder))))


if __name__ == "__main__":
    sys.exit(main())
