#!/usr/bin/env python3
"""Datasheet curves at tt from the runs that make datasheet-plots leaves in build/datasheet."""

import argparse
import bisect
import io
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sweep_table import number  # noqa: E402
from wrdata import MeasurementError, read_columns  # noqa: E402

DRIVERS = ("hs_driver", "ls_driver", "hs_startup")
LOADS_MA = (10, 20, 30, 40, 50, 60)
PERIOD = 10e-9
PWM_START = 2e-9
EDGE_COLUMNS = ("time", "v(vx)", "v(pdr)", "v(ndr)")
LONG_COLUMNS = ("time", "v(vout)", "i(l1)", "v(vx)")
GATES = (("v(vx)", "VX", "C0"), ("v(pdr)", "PDR", "C1"), ("v(ndr)", "NDR", "C2"))
BAND = 0.05
FINAL_WINDOW = 100e-9
EN_RISE = 10e-9
STARTUP_DETAIL = 150e-9
RIPPLE_CYCLES = 100
SIZE = (6.4, 3.2)
DPI = 100


class DatasheetError(Exception):
    pass


# figures from logs

def printed(text, name, source):
    """The last value printed as 'name = number' (ngspice, post scripts, the model's command)."""
    matches = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not matches:
        raise DatasheetError(f"{source}: no {name}")
    return number(matches[-1], f"{source}: {name}", DatasheetError)


def netlist_source(text, source):
    """Whether the drivers ran from their extracted layouts, from the cells.spice of a run folder,
    where signoff marks each extracted cell in the comment above its subcircuit."""
    extracted = []
    for name in DRIVERS:
        if not re.search(rf"^\.subckt\s+{name}\s", text, re.MULTILINE | re.IGNORECASE):
            raise DatasheetError(f"{source}: no subcircuit {name}")
        if re.search(rf"^\*\s*{name}, extracted\b", text, re.MULTILINE):
            extracted.append(name)
    if len(extracted) == len(DRIVERS):
        return "extracted drivers"
    if not extracted:
        return "schematic drivers"
    return "extracted " + ", ".join(extracted)


def run_source(run):
    return netlist_source(read_text(run / "cells.spice"), run / "cells.spice")


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None


def run_folder(root, name, bench):
    """The one run folder of a bench in a signoff sim output folder."""
    folders = sorted(path for path in (Path(root) / name / "spec" / bench).glob("tt*") if path.is_dir())
    if len(folders) != 1:
        raise DatasheetError(f"{Path(root) / name}: {len(folders)} {bench} run folders at tt, expected one")
    return folders[0]


# waveforms

def window(columns, names, start, end):
    """Samples of the named columns with start <= time <= end; fails when the record misses the window."""
    times = columns["time"]
    if not times or times[0] > start + 1e-12 or times[-1] < end - 1e-12:
        span = f"{times[0] * 1e9:.1f} to {times[-1] * 1e9:.1f} ns" if times else "nothing"
        raise DatasheetError(f"the record covers {span}, not {start * 1e9:.1f} to {end * 1e9:.1f} ns")
    first, last = bisect.bisect_left(times, start), bisect.bisect_right(times, end)
    return {name: columns[name][first:last] for name in names}


def average(times, values, start, end):
    """Time average over [start, end] of a piecewise linear record."""
    area = 0.0
    for k in range(len(times) - 1):
        left, right = max(times[k], start), min(times[k + 1], end)
        if right <= left:
            continue
        slope = (values[k + 1] - values[k]) / (times[k + 1] - times[k])
        area += (right - left) * (values[k] + slope * ((left + right) / 2 - times[k]))
    if not times or times[0] > start or times[-1] < end or end <= start:
        raise DatasheetError(f"no record over {start * 1e9:.1f} to {end * 1e9:.1f} ns")
    return area / (end - start)


def settling(times, values, start, band=BAND, final_window=FINAL_WINDOW):
    """Final value (average over the last final_window) and the time from start to the last exit
    from the band around it."""
    final = average(times, values, times[-1] - final_window, times[-1])
    if final <= 0:
        raise DatasheetError(f"the final value {final:.4g} is not positive")
    limit = band * final
    outside = [k for k in range(len(times)) if times[k] >= start and abs(values[k] - final) > limit]
    if not outside:
        raise DatasheetError("the record never leaves the band, so it shows no start-up")
    k = outside[-1]
    if k == len(times) - 1:
        raise DatasheetError("the record ends outside the band")
    level = final + math.copysign(limit, values[k] - final)
    exit_time = times[k] + (times[k + 1] - times[k]) * (level - values[k]) / (values[k + 1] - values[k])
    return final, exit_time - start


def check_from_rest(times, values, start, final, band=BAND):
    """A start-up record must begin at rest: VOUT within the band around zero when EN rises."""
    k = bisect.bisect_left(times, start)
    if k == len(times):
        raise DatasheetError(f"the record ends before {start * 1e9:.1f} ns")
    if abs(values[k]) > band * final:
        raise DatasheetError(f"VOUT is {values[k]:.3f} V at {times[k] * 1e9:.1f} ns, so the record does not "
                             f"start from rest")


def cycle_stats(times, values, start=PWM_START, period=PERIOD):
    """Time, average, minimum and maximum of every whole PWM cycle in the record, the time at the
    cycle's middle."""
    rows = []
    left = start
    while left + period <= times[-1] + 1e-15:
        first = max(bisect.bisect_left(times, left) - 1, 0)
        last = min(bisect.bisect_right(times, left + period) + 1, len(times))
        inside = [values[k] for k in range(first, last) if left <= times[k] <= left + period]
        if len(inside) < 2:
            raise DatasheetError(f"too few samples in the cycle at {left * 1e9:.1f} ns")
        rows.append((left + period / 2, average(times[first:last], values[first:last], left, left + period),
                     min(inside), max(inside)))
        left += period
    if not rows:
        raise DatasheetError("the record holds no whole PWM cycle")
    return rows


def last_cycle(end, start=PWM_START, period=PERIOD):
    """Start of the last whole PWM cycle that ends by end."""
    cycles = math.floor((end - start) / period + 1e-6)
    if cycles < 1:
        raise DatasheetError(f"no whole PWM cycle before {end * 1e9:.1f} ns")
    return start + (cycles - 1) * period


def peak_to_peak(values):
    if len(values) < 2:
        raise DatasheetError("too few samples for a peak-to-peak value")
    return max(values) - min(values)


# plots

def new_figure(columns=1, **options):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(1, columns, figsize=SIZE, dpi=DPI, **options)
    return plt, figure, axes


def finish(plt, figure, caption, bottom=0.0):
    """The figure as PNG bytes, so that nothing is written unless every figure could be drawn."""
    figure.suptitle(caption, fontsize=8, color="0.3")
    figure.tight_layout(rect=(0, bottom, 1, 0.97))
    image = io.BytesIO()
    figure.savefig(image, format="png", dpi=DPI)
    plt.close(figure)
    return image.getvalue()


def style(axis, xlabel, ylabel, legend=True):
    axis.set_xlabel(xlabel, fontsize=8)
    axis.set_ylabel(ylabel, fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, alpha=0.3)
    if legend:
        axis.legend(fontsize=7, loc="best")


def plot_switching(root):
    run = run_folder(root, "steady_60", "steady")
    source = run_source(run)
    columns = read_columns(run / "edges.dat", EDGE_COLUMNS)
    end = columns["time"][-1]
    shown = window(columns, EDGE_COLUMNS, end - 2 * PERIOD, end)

    plt, figure, axis = new_figure()
    for name, label, color in GATES:
        axis.plot([t * 1e9 for t in shown["time"]], shown[name], color=color, label=label, linewidth=1)
    style(axis, "time (ns)", "voltage (V)", legend=False)
    low, high = axis.get_ylim()
    axis.set_ylim(low, high + 0.15 * (high - low))
    axis.legend(fontsize=7, loc="upper center", ncol=3)
    return finish(plt, figure, f"transistors, tt, 60 mA, {source}: the last two PWM cycles of the steady run")


def read_loads(root):
    rows = []
    for load in LOADS_MA:
        name = f"steady_{load}"
        run = run_folder(root, name, "steady")
        row = {"load_ma": load,
               "source": run_source(run),
               "efficiency_pct": printed(read_text(run / "run.log"), "efficiency_pct", run / "run.log")}
        post = read_text(run / "post.log")
        for figure in ("dthl_ps", "dtlh_ps"):
            row[figure] = printed(post, figure, run / "post.log")
        rows.append(row)
    return rows


def plot_load(rows):
    sources = {row["source"] for row in rows}
    if len(sources) != 1:
        raise DatasheetError(f"the load runs differ in their netlists: {', '.join(sorted(sources))}")
    loads = [row["load_ma"] for row in rows]

    plt, figure, (left, right) = new_figure(2)
    left.plot(loads, [row["efficiency_pct"] for row in rows], "o-", color="C0", label="efficiency")
    style(left, "load (mA)", "efficiency (%)")
    right.plot(loads, [row["dthl_ps"] for row in rows], "o-", color="C1", label="DTHL")
    right.plot(loads, [row["dtlh_ps"] for row in rows], "s-", color="C2", label="DTLH")
    style(right, "load (mA)", "dead time (ps)")
    return finish(plt, figure, f"transistors, tt, {sources.pop()}, steady runs at each load")


def plot_startup(root):
    run = run_folder(root, "startup", "startup")
    source = run_source(run)
    transistors = read_columns(run / "startup.dat", ("time", "v(vout)"))
    model = read_columns(run_folder(root, "model", "model") / "startup.dat", ("time", "v(vout)"))
    final, settle = settling(transistors["time"], transistors["v(vout)"], EN_RISE)
    model_final, model_settle = settling(model["time"], model["v(vout)"], EN_RISE)
    for record, name, level in ((transistors, "transistors", final), (model, "model", model_final)):
        try:
            check_from_rest(record["time"], record["v(vout)"], EN_RISE, level)
        except DatasheetError as error:
            raise DatasheetError(f"{name} start-up: {error}") from None

    plt, figure, axes = new_figure(2, sharey=True, width_ratios=(1, 2))
    for axis, span in zip(axes, (STARTUP_DETAIL, None)):
        axis.axhspan(final * (1 - BAND), final * (1 + BAND), color="0.88", label=f"{final:.3f} V $\\pm$ 5 %")
        for record, label, line, color in ((model, f"model, settles in {model_settle * 1e9:.0f} ns", "--", "C1"),
                                           (transistors, f"transistors, settles in {settle * 1e9:.0f} ns", "-", "C0")):
            shown = [(t - EN_RISE, v) for t, v in zip(record["time"], record["v(vout)"])
                     if t >= EN_RISE and (span is None or t <= EN_RISE + span)]
            if span is None:
                axis.plot([t * 1e6 for t, _ in shown], [v for _, v in shown], line, color=color, linewidth=0.8,
                          label=label)
            else:
                axis.plot([t * 1e9 for t, _ in shown], [v for _, v in shown], line, color=color, linewidth=1,
                          label=label)
    style(axes[0], "time from EN rising (ns)", "VOUT (V)", legend=False)
    style(axes[1], "time from EN rising (us)", "", legend=False)
    axes[1].legend(fontsize=7, loc="lower right")
    image = finish(plt, figure, f"start-up at tt, 60 mA: transistors ({source}) solid, model dashed")
    return image, {"settle_ns": settle * 1e9, "vout_final_v": final,
            "model_settle_ns": model_settle * 1e9, "model_vout_final_v": model_final}


MODEL_FIGURES = {60: ("model_dthl_ps", "model_dtlh_ps", "transistor_dthl_60ma_ps", "transistor_dtlh_60ma_ps"),
                 20: ("model_dthl_20ma_ps", "model_dtlh_20ma_ps", "transistor_dthl_20ma_ps", "transistor_dtlh_20ma_ps")}


def read_model_figures(root):
    """What the model's command printed, and whether its decks ran the extracted drivers."""
    run = run_folder(root, "model", "model")
    log = run / "command.log"
    text = read_text(log)
    names = [name for group in MODEL_FIGURES.values() for name in group]
    names += ["dt_error_pct", "ripple_pct", "model_vout_v"]
    figures = {name: printed(text, name, log) for name in names}
    figures["source"] = run_source(run)
    return figures


def plot_model(root, figures):
    run = run_folder(root, "model", "model")

    plt, figure, axes = new_figure(2, sharey=True)
    for axis, load in zip(axes, (60, 20)):
        model = read_columns(run / f"model_{load}ma.dat", EDGE_COLUMNS)
        start = last_cycle(model["time"][-1])
        model = window(model, EDGE_COLUMNS, start, start + PERIOD)
        transistors = window(read_columns(run / f"steady_{load}ma" / "edges.dat", EDGE_COLUMNS), EDGE_COLUMNS,
                             start, start + PERIOD)
        for name, label, color in GATES:
            axis.plot([(t - start) * 1e9 for t in transistors["time"]], transistors[name], color=color,
                      linewidth=1, label=label)
            axis.plot([(t - start) * 1e9 for t in model["time"]], model[name], "--", color=color, linewidth=1)
        model_hl, model_lh, transistor_hl, transistor_lh = (figures[name] for name in MODEL_FIGURES[load])
        axis.set_title(f"{load} mA: DTHL {model_hl:.0f} / {transistor_hl:.0f} ps, "
                       f"DTLH {model_lh:.0f} / {transistor_lh:.0f} ps", fontsize=7)
        style(axis, "time in the PWM cycle (ns)", "voltage (V)" if load == 60 else "", legend=False)
    axes[0].plot([], [], "k-", linewidth=1, label="transistors")
    axes[0].plot([], [], "k--", linewidth=1, label="model")
    figure.legend(*axes[0].get_legend_handles_labels(), fontsize=7, loc="lower center", ncol=5)
    return finish(plt, figure, f"model (dashed) against transistors (solid, {figures['source']}) at tt, "
                               f"dead times model / transistors, error {figures['dt_error_pct']:.1f} %", bottom=0.07)


def plot_long(root, figures):
    run = run_folder(root, "model", "model")
    step = read_columns(run / "load_step.dat", LONG_COLUMNS)
    ripple = read_columns(run / "ripple.dat", LONG_COLUMNS)
    end = ripple["time"][-1]
    last = window(ripple, LONG_COLUMNS, end - RIPPLE_CYCLES * PERIOD, end)
    ripple_pp = peak_to_peak(last["v(vout)"])
    shown = window(ripple, LONG_COLUMNS, end - 5 * PERIOD, end)
    vout = cycle_stats(step["time"], step["v(vout)"])
    current = cycle_stats(step["time"], step["i(l1)"])

    plt, figure, (left, right) = new_figure(2)
    middle = [row[0] * 1e6 for row in vout]
    left.fill_between(middle, [row[2] for row in vout], [row[3] for row in vout], color="C0", alpha=0.2,
                      linewidth=0, label="VOUT, cycle minimum to maximum")
    left.plot(middle, [row[1] for row in vout], color="C0", linewidth=1, label="VOUT, cycle average")
    style(left, "time (us)", "VOUT (V)", legend=False)
    coil = left.twinx()
    coil.plot(middle, [row[1] * 1e3 for row in current], color="C3", linewidth=1, label="coil current, cycle average")
    coil.set_ylabel("coil current (mA)", fontsize=8)
    coil.tick_params(labelsize=7)
    handles = left.get_legend_handles_labels()
    extra = coil.get_legend_handles_labels()
    figure.legend(handles[0] + extra[0], handles[1] + extra[1], fontsize=7, loc="lower center", ncol=3)
    left.set_title("load step from 20 to 60 mA at 1 us, duty held", fontsize=7)

    right.plot([(t - end) * 1e9 for t in shown["time"]], [v * 1e3 for v in shown["v(vout)"]], color="C0",
               linewidth=1)
    style(right, "time before the end of the record (ns)", "VOUT (mV)", legend=False)
    right.set_title(f"ripple at 60 mA, the last 5 of {round(end / PERIOD)} cycles\n{ripple_pp * 1e3:.1f} mV "
                    f"peak to peak, {figures['ripple_pct']:.2f} %", fontsize=7)
    image = finish(plt, figure, f"model, tt, parameters from block decks with {figures['source']}", bottom=0.07)
    return image, ripple_pp


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="folder holding the named signoff sim output folders")
    parser.add_argument("doc", help="folder for the PNGs")
    args = parser.parse_args(argv)
    root, doc = Path(args.runs), Path(args.doc)

    try:
        loads = read_loads(root)
        model = read_model_figures(root)
        images = {"datasheet_switching.png": plot_switching(root), "datasheet_load.png": plot_load(loads)}
        images["datasheet_startup.png"], startup = plot_startup(root)
        images["datasheet_model.png"] = plot_model(root, model)
        images["datasheet_long.png"], ripple_pp = plot_long(root, model)
        for name, image in images.items():
            (doc / name).write_bytes(image)
            print(f"wrote {doc / name}, {len(image) // 1024} kB")
    except (DatasheetError, MeasurementError, OSError) as error:
        print(f"plot_datasheet.py: {error}", file=sys.stderr)
        return 1

    print("| Load (mA) | Efficiency (%) | DTHL (ps) | DTLH (ps) |")
    print("|---|---|---|---|")
    for row in loads:
        print(f"| {row['load_ma']} | {row['efficiency_pct']:.2f} | {row['dthl_ps']:.2f} | {row['dtlh_ps']:.2f} |")
    print(f"start-up: settles in {startup['settle_ns']:.1f} ns to {startup['vout_final_v']:.4f} V (transistors), "
          f"{startup['model_settle_ns']:.1f} ns to {startup['model_vout_final_v']:.4f} V (model)")
    print(f"model: dt_error_pct = {model['dt_error_pct']:.2f}, ripple_pct = {model['ripple_pct']:.3f}, "
          f"VOUT ripple {ripple_pp * 1e3:.2f} mV peak to peak over the last {RIPPLE_CYCLES} cycles")
    return 0


if __name__ == "__main__":
    sys.exit(main())
