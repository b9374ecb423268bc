#!/usr/bin/env python3
"""Oxide and drain-source voltages of the devices on the switch node, held for 50 ps or more, from a stress run's wrdata file."""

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

# events of a run in the order they happen; each opens its window, which closes at the next event
# or at the end of the run (steady_end opens none)
EVENTS = ("enable", "steady_start", "steady_end", "disable", "reenable")
WINDOWS = {"enable": "startup", "steady_start": "steady", "disable": "enfall", "reenable": "restart"}


def read_table(path, extra=()):
    columns = read_columns(path, COLUMNS + tuple(extra))
    return {name: numpy.array(values) for name, values in columns.items()}


def read_times(path):
    """Event times that the deck wrote, one 'name seconds' a line."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    times = {}
    for number, words in enumerate(lines, start=1):
        if len(words) != 2 or words[0] not in EVENTS:
            raise MeasurementError(f"{path} line {number}: expected an event ({', '.join(EVENTS)}) and a time, got {' '.join(words)}")
        name, value = words
        if name in times:
            raise MeasurementError(f"{path} line {number}: {name} given twice")
        try:
            times[name] = float(value)
        except ValueError:
            raise MeasurementError(f"{path} line {number}: {value} is not a time") from None
        if not math.isfinite(times[name]):
            raise MeasurementError(f"{path} line {number}: {value} is not a time")
    if not times:
        raise MeasurementError(f"{path} holds no event")
    return times


def windows(times, end):
    """Window name to (start, stop) from the event times."""
    if ("steady_start" in times) != ("steady_end" in times):
        raise MeasurementError("steady_start and steady_end must come together")
    if "reenable" in times and "disable" not in times:
        raise MeasurementError("reenable without disable")
    present = [name for name in EVENTS if name in times]
    for earlier, later in zip(present, present[1:]):
        if times[later] <= times[earlier]:
            raise MeasurementError(f"{later} at {times[later]:.4g} s does not come after {earlier} at {times[earlier]:.4g} s")
    spans = {}
    for position, name in enumerate(present):
        if name in WINDOWS:
            stop = times[present[position + 1]] if position + 1 < len(present) else end
            spans[WINDOWS[name]] = (times[name], stop)
    return spans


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


def excursions(columns, start):
    """Lowest VOUT, and how far VX goes above VB and below ground, from start to the end of the run."""
    after = columns["time"] >= start
    if not after.any():
        raise MeasurementError(f"the run ends before {start:.4g} s")
    vx = columns["v(vx)"][after]
    return {
        "vout_min_v": float(columns["v(vout)"][after].min()),
        "vx_max_over_vb_v": float((vx - columns["v(vb)"][after]).max()),
        "vx_min_v": float(vx.min()),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("data")
    parser.add_argument("--times", required=True, help="event times written by the deck, one 'name seconds' a line")
    parser.add_argument("--excursions", action="store_true", help="also VOUT's minimum and VX's excursions after EN falls")
    args = parser.parse_args(argv)
    try:
        times = read_times(args.times)
        columns = read_table(args.data, ["v(vout)"] if args.excursions else [])
        figures = {}
        for phase, (start, stop) in windows(times, float(columns["time"][-1])).items():
            figures[f"ox_{phase}_v"], figures[f"vds_{phase}_v"] = stress(columns, start, stop)
        if args.excursions:
            if "disable" not in times:
                raise MeasurementError("--excursions needs the time EN falls")
            figures.update(excursions(columns, times["disable"]))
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
