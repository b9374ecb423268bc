#!/usr/bin/env python3
"""Cross-conduction, diode and dead-time figures from the steady bench's wrdata file."""

import argparse
import bisect
import math
import sys

from wrdata import MeasurementError, read_columns

COLUMNS = ("time", "v(vx)", "v(pdr)", "v(ndr)", "v(pwm)", "i_hs", "i_ls", "v(vb)", "v(xdut.pfb)", "v(xdut.nfb)")
XC_CURRENT = 5e-3
DIODE_MARGIN = 0.3
MIN_CYCLES = 2
PERIOD_TOLERANCE = 0.05


def crossings(times, values, level, rising, start, end=math.inf):
    """Times in [start, end) at which values pass level in the given direction, interpolated."""
    for k in range(max(bisect.bisect_left(times, start) - 1, 0), len(times) - 1):
        if times[k] >= end:
            break
        before, after = values[k], values[k + 1]
        if (before < level <= after) if rising else (before > level >= after):
            moment = times[k] + (times[k + 1] - times[k]) * (level - before) / (after - before)
            if start <= moment < end:
                yield moment


def time_where(times, conditions, start, end):
    """Time within [start, end) during which every (values, level, above) condition holds.

    The waveform is linear between samples, so each condition holds on one piece of every
    sample interval and the pieces are intersected exactly.
    """
    total = 0.0
    for k in range(max(bisect.bisect_left(times, start) - 1, 0), len(times) - 1):
        left, right = times[k], times[k + 1]
        if left >= end:
            break
        low, high = max(left, start), min(right, end)
        if right <= left or high <= low:
            continue
        for values, level, above in conditions:
            margin_left = values[k] - level if above else level - values[k]
            margin_right = values[k + 1] - level if above else level - values[k + 1]
            if margin_left <= 0 and margin_right <= 0:
                high = low
                break
            if margin_left < 0 or margin_right < 0:
                cross = left + (right - left) * margin_left / (margin_left - margin_right)
                if margin_left > 0:
                    high = min(high, cross)
                else:
                    low = max(low, cross)
        if high > low:
            total += high - low
    return total


def forward(magnitudes, high, low):
    """Channel current signed by the voltage across the device: positive from high to low.

    PSP's ids is a magnitude in either direction. It falls to zero where the voltage
    across the channel does, so the signed current stays continuous.
    """
    return [current if above >= below else -current for current, above, below in zip(magnitudes, high, low)]


def pwm_edges(columns, period, start):
    times, pwm = columns["time"], columns["v(pwm)"]
    after = [value for time, value in zip(times, pwm) if time >= start]
    if len(after) < 2:
        raise MeasurementError(f"no samples after the start at {start * 1e9:g} ns")
    level = (max(after) + min(after)) / 2
    if max(after) - level < 0.1:
        raise MeasurementError("v(pwm) does not switch after the start")

    rises = list(crossings(times, pwm, level, True, start))
    falls = list(crossings(times, pwm, level, False, start))
    cycles = list(zip(rises, rises[1:]))
    if len(cycles) < MIN_CYCLES:
        raise MeasurementError(f"{len(cycles)} whole PWM periods after the start, {MIN_CYCLES} needed")

    cycle_falls = []
    for rise, next_rise in cycles:
        if abs(next_rise - rise - period) > PERIOD_TOLERANCE * period:
            raise MeasurementError(
                f"the PWM period at {rise * 1e9:.3f} ns is {(next_rise - rise) * 1e9:.3f} ns, "
                f"not {period * 1e9:g} ns")
        inside = [fall for fall in falls if rise < fall < next_rise]
        if len(inside) != 1:
            raise MeasurementError(f"{len(inside)} falling PWM edges in the period at {rise * 1e9:.3f} ns")
        cycle_falls.append(inside[0])
    return cycles, cycle_falls


def required_crossing(columns, name, level, rising, start, end):
    moment = next(crossings(columns["time"], columns[name], level, rising, start, end), None)
    if moment is None:
        direction = "rises" if rising else "falls"
        raise MeasurementError(
            f"{name} never {direction} through {level:.3f} V between "
            f"{start * 1e9:.3f} ns and {end * 1e9:.3f} ns")
    return moment


def measure(columns, vb, period, start):
    vddn = vb / 2 - 0.1
    vssp = vb / 2 + 0.1
    pdr_level = (vb + vssp) / 2
    ndr_level = vddn / 2
    times = columns["time"]

    cycles, falls = pwm_edges(columns, period, start)

    # cross-conduction per edge, counting only M1's current from VB and M4's to ground
    edges = sorted([rise for rise, _ in cycles] + falls + [cycles[-1][1]])
    i_hs = forward(columns["i_hs"], columns["v(vb)"], columns["v(xdut.pfb)"])
    i_ls = forward(columns["i_ls"], columns["v(xdut.nfb)"], [0.0] * len(times))
    both_on = [(i_hs, XC_CURRENT, True), (i_ls, XC_CURRENT, True)]
    xc = [time_where(times, both_on, left, right) for left, right in zip(edges, edges[1:])]

    # diode conduction per cycle
    below = [(columns["v(vx)"], -DIODE_MARGIN, False)]
    above = [(columns["v(vx)"], vb + DIODE_MARGIN, True)]
    diode = [time_where(times, below, rise, next_rise) + time_where(times, above, rise, next_rise)
             for rise, next_rise in cycles]

    # dead times
    dthl, dtlh = [], []
    for (rise, next_rise), fall in zip(cycles, falls):
        ndr_down = required_crossing(columns, "v(ndr)", ndr_level, False, rise, fall)
        pdr_down = required_crossing(columns, "v(pdr)", pdr_level, False, rise, fall)
        dtlh.append(pdr_down - ndr_down)
        pdr_up = required_crossing(columns, "v(pdr)", pdr_level, True, fall, next_rise)
        ndr_up = required_crossing(columns, "v(ndr)", ndr_level, True, fall, next_rise)
        dthl.append(ndr_up - pdr_up)

    return {
        "xc_max_ps": max(xc),
        "diode_max_ps": max(diode),
        "dthl_ps": sum(dthl) / len(dthl),
        "dthl_max_ps": max(dthl),
        "dthl_min_ps": min(dthl),
        "dtlh_ps": sum(dtlh) / len(dtlh),
        "dtlh_max_ps": max(dtlh),
        "dtlh_min_ps": min(dtlh),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("datafile")
    parser.add_argument("--vb", type=float, required=True, help="VB in V")
    parser.add_argument("--period", type=float, required=True, help="PWM period in s")
    parser.add_argument("--start", type=float, required=True, help="start of the window in s")
    args = parser.parse_args(argv)

    try:
        if not (args.vb > 0 and args.period > 0 and math.isfinite(args.start)):
            raise MeasurementError("--vb and --period must be positive and --start finite")
        figures = measure(read_columns(args.datafile, COLUMNS), args.vb, args.period, args.start)
    except MeasurementError as error:
        print(f"edges.py: {error}", file=sys.stderr)
        return 1

    for name, seconds in figures.items():
        print(f"{name} = {round(seconds * 1e12, 2) + 0.0:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
