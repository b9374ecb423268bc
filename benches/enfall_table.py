#!/usr/bin/env python3
"""Markdown table of the EN-fall sweep (make enfall), or each corner's worst case with --worst."""

import argparse
import re
import sys
from pathlib import Path

from sweep_table import FIGURE_LINE, TableError, number, report

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_hot")
PHASES = {1: "0.3 ns after PWM rises", 2: "0.5 ns before PWM falls", 3: "0.3 ns after PWM falls",
          4: "0.5 ns before PWM rises"}
FIGURES = ("ox_enfall_v", "vds_enfall_v", "vout_min_v", "vx_max_over_vb_v", "vx_min_v")
RESTART = ("ox_restart_v", "vds_restart_v")
OXIDE_LIMIT = 1.65
DRAIN_SOURCE_LIMIT = 2.0

CPU_LINE = re.compile(r"^Total analysis time \(seconds\) = (\S+)")


def read_case(folder):
    """One run of make enfall: its folder is named CORNER-LOAD-PHASE-DELAY."""
    parts = folder.name.split("-")
    if len(parts) != 4:
        raise TableError(f"{folder}: not a case name (CORNER-LOAD-PHASE-DELAY)")
    corner, load, phase, delay = parts
    case = {"corner": corner, "load": number(load, folder), "phase": int(number(phase, folder)),
            "delay": number(delay, folder)}
    if case["phase"] not in PHASES:
        raise TableError(f"{folder}: phase {phase} is none of {', '.join(map(str, PHASES))}")

    runs = sorted(path for path in (folder / "spec" / "enfall").glob("*") if path.is_dir())
    if len(runs) != 1:
        raise TableError(f"{folder}: {len(runs)} runs of the enfall bench, expected one")
    run = runs[0]
    try:
        post = (run / "post.log").read_text().splitlines()
        log = (run / "run.log").read_text().splitlines()
    except OSError as error:
        raise TableError(f"{run}: cannot read {Path(error.filename).name}: {error.strerror}") from None

    figures = {}
    for line in post:
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match[1]] = number(match[2], run / "post.log")
    wanted = FIGURES + (RESTART if case["delay"] > 0 else ())
    missing = [name for name in wanted if name not in figures]
    if missing:
        raise TableError(f"{run}/post.log has no {', '.join(missing)}")
    case.update({name: figures[name] for name in wanted})

    cpu = [CPU_LINE.match(line.strip()) for line in log]
    cpu = [match[1] for match in cpu if match]
    if len(cpu) != 1:
        raise TableError(f"{run}/run.log: no single line of ngspice's analysis time")
    case["cpu_s"] = number(cpu[0], run / "run.log")
    return case


def read_cases(folder):
    folders = [path for path in sorted(Path(folder).iterdir()) if path.is_dir()] if Path(folder).is_dir() else []
    if not folders:
        raise TableError(f"{folder} holds no run")
    cases = [read_case(path) for path in folders]
    order = {name: position for position, name in enumerate(CORNERS)}
    cases.sort(key=lambda case: (order.get(case["corner"], len(order)), case["corner"], case["delay"], case["load"], case["phase"]))
    return cases


def excess(case):
    return max(case["ox_enfall_v"] - OXIDE_LIMIT, case["vds_enfall_v"] - DRAIN_SOURCE_LIMIT)


def worst(cases):
    """Each corner's EN-fall case (EN left low) with the least margin to either limit."""
    chosen = {}
    for case in cases:
        if case["delay"] == 0:
            best = chosen.get(case["corner"])
            if best is None or excess(case) > excess(best):
                chosen[case["corner"]] = case
    if not chosen:
        raise TableError("no run with EN left low")
    return list(chosen.values())


def table(cases):
    lines = ["| Corner | Load (mA) | EN falls | Re-enable (ns) | Oxide (V) | Drain-source (V) | Oxide, restart (V) "
             "| Drain-source, restart (V) | Least VOUT (V) | VX over VB (V) | Least VX (V) | CPU (s) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for case in cases:
        restart = [f"{case[name]:.3f}" if name in case else "" for name in RESTART]
        delay = f"{case['delay']:g}" if case["delay"] > 0 else "stays low"
        cells = [case["corner"], f"{1000 * case['load']:g}", PHASES[case["phase"]], delay,
                 f"{case['ox_enfall_v']:.3f}", f"{case['vds_enfall_v']:.3f}", *restart,
                 f"{case['vout_min_v']:.3f}", f"{case['vx_max_over_vb_v']:.3f}", f"{case['vx_min_v']:.3f}",
                 f"{case['cpu_s']:.1f}"]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="make enfall's folder, one subfolder a run")
    parser.add_argument("--worst", action="store_true", help="print 'corner load phase' of each corner's worst case")
    args = parser.parse_args(argv)

    def body():
        cases = read_cases(args.folder)
        if args.worst:
            for case in worst(cases):
                print(case["corner"], f"{case['load']:g}", case["phase"])
        else:
            print(table(cases))

    return report("enfall_table.py", body)


if __name__ == "__main__":
    sys.exit(main())
