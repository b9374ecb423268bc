#!/usr/bin/env python3
"""Model parameters from block decks, dead times from transistors, and the model's figures."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from wrdata import MeasurementError, read_columns  # noqa: E402

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class RunError(Exception):
    pass


def write_spiceinit(folder):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {kit / 'osdi' / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def prepare(deck, folder, header, netlist, params=None):
    """The deck with signoff's corner header and cells ahead of its body, includes made absolute."""
    lines = deck.read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if match and not os.path.isabs(match.group(1)):
            line = f".include {(deck.parent / match.group(1)).resolve()}"
        for name, value in (params or {}).items():
            if re.match(rf"\s*\.param\s+{name}\s*=", line):
                line = f".param {name}={value}"
        body.append(line.replace("$ROOT", str(ROOT)))
    text = [lines[0], f".include {header}", f".include {netlist}"] + body
    target = folder / deck.name
    target.write_text("\n".join(text) + "\n")
    return target


def ngspice(deck, folder):
    """Runs one deck in batch, one thread; returns its log, or fails on any error."""
    log = folder / (deck.stem + ".log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise RunError(f"{deck.name} failed, see {log}")
    return text


def printed(text, name):
    """A value that a deck printed as 'name = value'."""
    matches = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.MULTILINE)
    if not matches:
        raise RunError(f"no value of {name} in the log")
    value = float(matches[-1])
    if not math.isfinite(value):
        raise RunError(f"{name} is not finite")
    return value


def columns(path, names):
    data = read_columns(path, names)
    return [data[name] for name in names]


def crossing(times, values, level, rising, start=0.0):
    """First time after start at which values pass level in the given direction."""
    for k in range(1, len(times)):
        if times[k] <= start:
            continue
        before, after = values[k - 1], values[k]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            return times[k - 1] + (times[k] - times[k - 1]) * (level - before) / (after - before)
    direction = "rise" if rising else "fall"
    raise RunError(f"no {direction} through {level:.3f} V after {start * 1e9:.3f} ns")


def value_at(times, values, moment):
    for k in range(1, len(times)):
        if times[k] >= moment:
            return values[k - 1] + (values[k] - values[k - 1]) * (moment - times[k - 1]) / (times[k] - times[k - 1])
    raise RunError(f"no sample at {moment * 1e9:.3f} ns")


def edge(times, values, origin, target, after):
    """A gate's edge as a straight ramp: it leaves origin (30 mV gone) and passes the midpoint
    of origin..target as the deck does. Returns its slew and the time at which it starts."""
    rising = target > origin
    step = 0.03 if rising else -0.03
    middle = (origin + target) / 2
    leaves = crossing(times, values, origin + step, rising, after)
    passes = crossing(times, values, middle, rising, leaves)
    slew = (abs(middle - origin) - 0.03) / (passes - leaves)
    return slew, leaves - 0.03 / slew


def node_tables(folder, vb):
    """Charge against VX for a fall and a rise at 100 mA, and the cascode nodes against VX."""
    times, vx, pfb, nfb = columns(folder / "node.dat", ["time", "v(vx)", "v(pfb)", "v(nfb)"])
    drive = [(0.0, 0.0), (0.2e-9, 0.0), (0.21e-9, 0.1), (2.5e-9, 0.1), (2.51e-9, -0.1), (5e-9, -0.1)]

    def current(moment):
        for (t0, i0), (t1, i1) in zip(drive, drive[1:]):
            if t0 <= moment <= t1:
                return i0 + (i1 - i0) * (moment - t0) / (t1 - t0)
        return drive[-1][1]

    charge = [0.0]
    for k in range(1, len(times)):
        charge.append(charge[-1] + 0.5 * (current(times[k]) + current(times[k - 1])) * (times[k] - times[k - 1]))

    # only where the diodes carry under 1 mA, so that the charge is the node's own
    tables = {"q_fall": [], "q_rise": [], "pfb": [], "nfb": []}
    for level in [x / 50 for x in range(-12, int((vb + 0.25) * 50) + 1)]:
        rise = crossing(times, vx, level, True, 2.5e-9)
        if level < vb - 0.01:
            fall = crossing(times, vx, level, False, 0.2e-9)
            tables["q_fall"].append((level, -value_at(times, charge, fall)))
            tables["q_rise"].append((level, -value_at(times, charge, rise)))
        tables["pfb"].append((level, value_at(times, pfb, rise)))
        tables["nfb"].append((level, value_at(times, nfb, rise)))
    return tables


def sweep_table(path, column):
    """A DC sweep from wrdata: (swept value, magnitude of column), ascending."""
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
        position = [name.lower() for name in lines[0]].index(column)
        points = sorted((float(words[0]), abs(float(words[position]))) for words in lines[1:])
    except (OSError, IndexError, ValueError) as error:
        raise RunError(f"cannot read {column} from {path}: {error}") from None
    if len(points) < 2 or not all(math.isfinite(x) and math.isfinite(y) for x, y in points):
        raise RunError(f"{path} holds no usable sweep")
    return points


def switch_tables(folder):
    tables = {name: sweep_table(folder / f"{name}.dat", column)
              for name, column in [("g_hs", "g_hs"), ("g_ls", "g_ls"), ("diode_low", "i_low"), ("diode_high", "i_high")]}
    start = tables["diode_high"][0][0]
    tables["diode_high"] = [(x - start, y) for x, y in tables["diode_high"]]
    return tables


def timing(folder, vb, trip_ls, trip_hs):
    """Driver delays and slews from the stage with VX forced, and M6 alone."""
    names = ["time", "v(pwm)", "v(pdr)", "v(ndr)", "v(vx)", "v(xdut.arm)", "v(xdut.cmd_ls)", "v(pdr6)", "v(vx6)",
             "v(pfb6)"]
    t, pwm, pdr, ndr, vx, arm, cmd_ls, pdr6, vx6, pfb6 = columns(folder / "timing.dat", names)
    vssp, vddn = vb / 2 + 0.1, vb / 2 - 0.1
    pdr_mid, ndr_mid = (vb + vssp) / 2, vddn / 2
    p = {}

    # rising PWM edge: the low side released, the high side armed, MF fires (VX held at 0)
    pwm_rise = crossing(t, pwm, 0.6, True)
    p["d_hs_arm"] = crossing(t, arm, pdr_mid, True, pwm_rise) - pwm_rise
    p["s_ndr_fall"], start = edge(t, ndr, vddn, 0.0, pwm_rise)
    p["d_ls_release"] = start - pwm_rise
    ndr_down = crossing(t, ndr, ndr_mid, False, start)
    armed_level = value_at(t, pdr, ndr_down)
    p["s_pdr_fall"], start = edge(t, pdr, armed_level, vssp + vb - armed_level, ndr_down)
    p["d_mf"] = start - ndr_down
    p["s_ms"] = (vb - armed_level) / (ndr_down - pwm_rise - p["d_hs_arm"])

    # falling PWM edge: the high side released, the low side armed, then VX brought down
    pwm_fall = crossing(t, pwm, 0.6, False, pwm_rise)
    p["d_ls_arm"] = crossing(t, cmd_ls, ndr_mid, True, pwm_fall) - pwm_fall
    p["s_pdr_rise"], start = edge(t, pdr, vssp, vb, pwm_fall)
    p["d_hs_release"] = start - pwm_fall
    vx_trip = crossing(t, vx, trip_ls, False, start)
    p["s_ndr_rise"], start = edge(t, ndr, 0.0, vddn, vx_trip)
    p["d_ls_latch"] = start - vx_trip
    p["v_trip_ls"] = trip_ls

    # M6 alone: PFB's rise pushes the free gate up first, then M6 pulls it down
    vx6_trip = crossing(t, vx6, trip_hs, True)
    ramp_start = crossing(t, vx6, 0.05, True)
    peak_at = max((k for k in range(len(t)) if ramp_start <= t[k] <= vx6_trip + 0.5e-9), key=lambda k: pdr6[k])
    pushed = pdr6[peak_at] - value_at(t, pdr6, ramp_start)
    p["k_miller"] = pushed / (pfb6[peak_at] - value_at(t, pfb6, ramp_start))
    _, start = edge(t, pdr6, pdr6[peak_at], vssp + vb - pdr6[peak_at], t[peak_at])
    p["d_m6"] = start - vx6_trip
    p["v_trip_hs"] = trip_hs
    return p


def write_params(path, vb, values, tables):
    lines = [f"vb {vb:.6g}"] + [f"{name} {value:.6e}" for name, value in values.items()]
    for name, points in tables.items():
        lines += [f"{name} {x:.6e} {y:.6e}" for x, y in points]
    path.write_text("\n".join(lines) + "\n")


def duty_for(iload, vb):
    return (1.28 + iload * 3.3) / vb


def start_state(iload, vb, period=10e-9):
    """The analytic operating point that the steady deck starts from."""
    return iload - 1.2 * (1 - duty_for(iload, vb)) * period / 80e-9, 1.2


def model_run(folder, name, vb, iload, cycles, **options):
    """One run of the compiled model; returns its log."""
    il0, vout0 = start_state(iload, vb)
    settings = {"params": "params.txt", "duty": f"{duty_for(iload, vb):.6f}", "iload": iload, "cycles": cycles,
                "vb": vb, "il0": f"{il0:.6e}", "vout0": vout0}

    # $value$plusargs takes the first match, so an option replaces its default rather than following it
    settings.update(options)
    arguments = [f"+{key}={value}" for key, value in settings.items()]
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["vvp", "-n", "model.vvp"] + arguments, cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0 or "model_run done" not in text:
        raise RunError(f"model run {name} failed, see {log}")
    return text


def dead_times(path, vb, start):
    import edges
    try:
        figures = edges.measure(read_columns(path, edges.COLUMNS), vb, 10e-9, start)
    except MeasurementError as error:
        raise RunError(f"{path}: {error}") from None
    return figures["dthl_ps"] * 1e12, figures["dtlh_ps"] * 1e12


def ripple(path, start):
    times, vout = columns(path, ["time", "v(vout)"])
    window = [value for time, value in zip(times, vout) if time >= start]
    if len(window) < 100:
        raise RunError(f"{path} holds too little after {start * 1e9:g} ns")
    average = sum(window) / len(window)
    return 100 * (max(window) - min(window)) / 2 / average, average


def characterise(folder, header, netlist, vb):
    """Every deck that the model's parameters come from, at this corner."""
    write_spiceinit(folder)
    logs = {}
    for deck in ["model_node", "model_switch", "model_timing", "ls_latch", "hs_latch"]:
        logs[deck] = ngspice(prepare(ROOT / "benches" / f"{deck}.sp", folder, header, netlist), folder)
    trip_ls = printed(logs["ls_latch"], "ls_trip_v")
    trip_hs = vb - printed(logs["hs_latch"], "hs_trip_headroom_v")
    tables = node_tables(folder, vb)
    tables.update(switch_tables(folder))
    values = timing(folder, vb, trip_ls, trip_hs)
    write_params(folder / "params.txt", vb, values, tables)

    sources = [ROOT / "model" / "iwads_model.sv", ROOT / "model" / "model_run.sv"]
    status = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model.vvp")] + [str(s) for s in sources],
                            capture_output=True, text=True)
    if status.returncode != 0:
        raise RunError(f"the model does not compile: {status.stderr.strip()}")
    return values


def transistor_runs(folder, header, netlist, vb, loads):
    """The steady deck at each load, run side by side; dead times from its edge file."""
    runs = []
    for iload in loads:
        run = folder / f"steady_{round(iload * 1000)}ma"
        run.mkdir(exist_ok=True)
        write_spiceinit(run)
        deck = prepare(ROOT / "benches" / "steady.sp", run, header, netlist, {"iload": iload})
        log = open(run / "steady.log", "w")
        runs.append((run, deck, log, subprocess.Popen(["ngspice", "-b", deck.name], cwd=run, stdout=log,
                                                      stderr=subprocess.STDOUT)))
    results = []
    for run, deck, log, process in runs:
        status = process.wait()
        log.close()
        text = (run / "steady.log").read_text() if status == 0 else ""
        if not text or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
            raise RunError(f"{deck} failed, see {run / 'steady.log'}")
        results.append(dead_times(run / "edges.dat", vb, 302e-9))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--short", action="store_true",
                        help="block decks and the model at 60 mA only, no transistor runs")
    args = parser.parse_args(argv)

    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
        vb = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"characterise.py: signoff's environment is incomplete ({error})", file=sys.stderr)
        return 1

    try:
        values = characterise(folder, header, netlist, vb)
        for name in ["d_hs_release", "d_ls_latch", "d_ls_release", "d_mf", "d_m6"]:
            print(f"{name}_ps = {values[name] * 1e12:.2f}")
        print(f"k_miller = {values['k_miller']:.3f}")

        loads = [0.06] if args.short else [0.06, 0.02]
        model = []
        for iload in loads:
            name = f"model_{round(iload * 1000)}ma"
            model_run(folder, name, vb, iload, 40, fine=f"{name}.dat", fine_from=302e-9)
            model.append(dead_times(folder / f"{name}.dat", vb, 302e-9))
        print(f"model_dthl_ps = {model[0][0]:.2f}")
        print(f"model_dtlh_ps = {model[0][1]:.2f}")
        if args.short:
            return 0

        print(f"model_dthl_20ma_ps = {model[1][0]:.2f}")
        print(f"model_dtlh_20ma_ps = {model[1][1]:.2f}")
        transistors = transistor_runs(folder, header, netlist, vb, loads)
        errors = []
        for (load, (m_hl, m_lh), (t_hl, t_lh)) in zip(loads, model, transistors):
            tag = f"{round(load * 1000)}ma"
            print(f"transistor_dthl_{tag}_ps = {t_hl:.2f}")
            print(f"transistor_dtlh_{tag}_ps = {t_lh:.2f}")
            errors += [abs(m_hl - t_hl) / t_hl, abs(m_lh - t_lh) / t_lh]
        print(f"dt_error_pct = {100 * max(errors):.2f}")

        # long records: 1000 cycles of ripple, a start-up from rest and a load step
        model_run(folder, "ripple", vb, 0.06, 1000, coarse="ripple.dat")
        ripple_pct, vout_avg = ripple(folder / "ripple.dat", 9002e-9)
        print(f"ripple_pct = {ripple_pct:.3f}")
        print(f"model_vout_v = {vout_avg:.4f}")
        model_run(folder, "startup", vb, 0.06, 200, coarse="startup.dat", en_at=10e-9, il0=0, vout0=0)
        model_run(folder, "load_step", vb, 0.02, 300, coarse="load_step.dat", step_at=1e-6, step_load=0.06)
    except (RunError, OSError) as error:
        print(f"characterise.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
