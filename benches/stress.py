#!/usr/bin/env python3
"""Oxide and drain-source voltages of the devices on the switch node, held for 50 ps or more, from the stress bench's wrdata file."""

import argparse
import math
import sys

import numpy

from wrdata import MeasurementError, read_columns

COLUMNS = ("time", "v(vb)", "v(vssp)", "v(vddn)", "v(pdr)", "v(xdut.pfb)", "v(vx)", "v(xdut.nfb)", "v(ndr)",
           "v(vddd)", "v(xdio.sense_source)")
HOLD = 50e-12
STEP = 1e-12

# gate, source, drain of each switch device
DEVICES = {
    "m1": ("v(pdr)", "v(vb)", "v(xdut.pfb)"),
    "m2": ("v(vddn)", "v(xdut.pfb)", "v(vx)"),
    "m3": ("v(vssp)", "v(xdut.nfb)", "v(vx)"),
    "m4": ("v(ndr)", None, "v(xdut.nfb)"),
    "det_dio m3": ("v(vddd)", "v(xdio.sense_source)", "v(vx)"),
}


def read_table(path):
    columns = read_columns(path, COLUMNS)
    return {name: numpy.array(values) for name, values in columns.items()}


def held(times, values, start, end):
    """The highest level that values stay at or above for HOLD seconds without a break, within [start, end]."""
    if start < times[0] or end > times[-1] or end - start < HOLD:
        raise MeasurementError(f"the window {start:.4g} to {end:.4g} s is not inside the run")
    grid = numpy.arange(start, end + STEP / 2, STEP)
    sampled = numpy.interp(grid, times, values)
    width = int(round(HOLD / STEP)) + 1
    return float(numpy.lib.stride_tricks.sliding_window_view(sampled, width).min(axis=1).max())


def stress(columns, start, end):
    """Worst oxide and drain-source voltage over the devices in a window."""
    times = columns["time"]
    zero = numpy.zeros_like(times)
    oxide, drain_source = 0.0, 0.0
    for gate, source, drain in DEVICES.values():
        gate, drain = columns[gate], columns[drain]
        source = zero if source is None else columns[source]
        for across in (gate - source, gate - drain):
            oxide = max(oxide, held(times, across, start, end), held(times, -across, start, end))
        drain_source = max(drain_source, held(times, drain - source, start, end), held(times, source - drain, start, end))
    return oxide, drain_source


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data")
    parser.add_argument("--enable", type=float, required=True, help="time EN rises (s)")
    parser.add_argument("--steady", type=float, nargs=2, required=True, metavar=("START", "END"), help="window of steady switching (s)")
    parser.add_argument("--disable", type=float, required=True, help="time EN falls (s)")
    args = parser.parse_args(argv)
    try:
        columns = read_table(args.data)
        end = float(columns["time"][-1])
        windows = {"startup": (args.enable, args.steady[0]), "steady": tuple(args.steady), "enfall": (args.disable, end)}
        figures = {}
        for phase, (start, stop) in windows.items():
            figures[f"ox_{phase}_v"], figures[f"vds_{phase}_v"] = stress(columns, start, stop)
    except MeasurementError as error:
        print(f"stress.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"stress.py: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
