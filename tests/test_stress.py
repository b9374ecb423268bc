"""benches/stress.py on piecewise-linear waveforms with known answers."""

import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "stress.py"
COLUMNS = ["time", "v(vb)", "v(vssp)", "v(vddn)", "v(pdr)", "v(xdut.pfb)", "v(vx)", "v(xdut.nfb)", "v(ndr)",
           "v(vddd)", "v(xdio.sense_source)"]
PS = 1e-12

# a resting high side: every device well inside its limits
REST = {"v(vb)": 2.4, "v(vssp)": 1.3, "v(vddn)": 1.1, "v(pdr)": 1.3, "v(xdut.pfb)": 2.4, "v(vx)": 2.4,
        "v(xdut.nfb)": 1.0, "v(ndr)": 0.0, "v(vddd)": 1.2, "v(xdio.sense_source)": 1.1, "v(vout)": 1.2}
WITH_VOUT = COLUMNS + ["v(vout)"]
TIMES = "enable 1e-9\nsteady_start 10e-9\nsteady_end 20e-9\ndisable 22e-9\n"
END = 30e-9


def write(folder, events, columns=None, garble=None, names=COLUMNS):
    """events: (column, start, width, level) plateaus on the rest levels, with 1 ps edges; columns
    replaces the header."""
    times = {0.0, END}
    for _, start, width, _ in events:
        times |= {start - PS, start, start + width, start + width + PS}
    rows = []
    for time in sorted(times):
        values = dict(REST)
        for column, start, width, level in events:
            if start <= time <= start + width:
                values[column] = level
        rows.append([time] + [values[name] for name in names[1:]])
    lines = [" ".join(columns or names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    if garble:
        lines[1] = lines[1].replace(lines[1].split()[2], garble)
    path = folder / "stress.dat"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_times(folder, text):
    path = folder / "times.txt"
    path.write_text(text)
    return path


def run(path, args=None):
    if args is None:
        args = ["--times", str(write_times(path.parent, TIMES))]
    done = subprocess.run([sys.executable, str(SCRIPT), str(path), *args], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def test_rest_levels(tmp_path):
    code, figures, _ = run(write(tmp_path, []))
    assert code == 0
    # M2's gate (VDDN) sits 1.3 V under PFB and VX; M3 holds 1.4 V from VX to NFB
    assert figures["ox_steady_v"] == pytest.approx(1.3, abs=1e-3)
    assert figures["vds_steady_v"] == pytest.approx(1.4, abs=1e-3)


@pytest.mark.parametrize("order", [(12e-9, 16e-9), (16e-9, 12e-9)])
def test_short_spike_is_not_held(tmp_path, order):
    # VX at -0.5 V for 70 ps and at -1.0 V for 30 ps: M3 sees VSSP - VX
    plateau, spike = order
    events = [("v(vx)", plateau, 70 * PS, -0.5), ("v(vx)", spike, 30 * PS, -1.0)]
    code, figures, _ = run(write(tmp_path, events))
    assert code == 0
    assert figures["ox_steady_v"] == pytest.approx(1.8, abs=0.01)


def test_phases_are_apart(tmp_path):
    # a 2.1 V drain-source on M1 during start-up and 2.3 V after EN falls, none in steady switching
    events = [("v(xdut.pfb)", 5e-9, 200 * PS, 0.3), ("v(xdut.pfb)", 25e-9, 200 * PS, 0.1)]
    code, figures, _ = run(write(tmp_path, events))
    assert code == 0
    assert figures["vds_startup_v"] == pytest.approx(2.1, abs=0.01)
    assert figures["vds_enfall_v"] == pytest.approx(2.3, abs=0.01)
    assert figures["vds_steady_v"] == pytest.approx(1.4, abs=0.01)


def test_detector_sense_device(tmp_path):
    # det_dio's M3: VX at VB + 0.5 V over a source at 0.7 V for 100 ps after EN falls
    events = [("v(vx)", 24e-9, 100 * PS, 2.9), ("v(xdio.sense_source)", 24e-9, 100 * PS, 0.7)]
    code, figures, _ = run(write(tmp_path, events))
    assert code == 0
    assert figures["vds_enfall_v"] == pytest.approx(2.2, abs=0.01)
    # M2's gate-drain (VDDN against VX) is the worst oxide, above the 1.7 V of det_dio's M3
    assert figures["ox_enfall_v"] == pytest.approx(1.8, abs=0.01)
    assert figures["vds_steady_v"] == pytest.approx(1.4, abs=0.01)


def test_missing_file_fails(tmp_path):
    code, figures, error = run(tmp_path / "absent.dat")
    assert code != 0 and not figures and "cannot read" in error


def test_missing_column_fails(tmp_path):
    code, figures, error = run(write(tmp_path, [], columns=COLUMNS[:-1] + ["v(other)"]))
    assert code != 0 and not figures and "v(ndr)" in error


def test_garbled_number_fails(tmp_path):
    code, figures, _ = run(write(tmp_path, [], garble="1.2e+0x"))
    assert code != 0 and not figures


def test_window_outside_run_fails(tmp_path):
    times = write_times(tmp_path, "enable 1e-9\nsteady_start 10e-9\nsteady_end 40e-9\ndisable 42e-9\n")
    code, figures, error = run(write(tmp_path, []), ["--times", str(times)])
    assert code != 0 and not figures and "not inside the run" in error


# event times read from the run

def test_windows_from_times_file(tmp_path):
    # the same run as test_phases_are_apart, with its windows from a times file
    events = [("v(xdut.pfb)", 5e-9, 200 * PS, 0.3), ("v(xdut.pfb)", 25e-9, 200 * PS, 0.1)]
    times = write_times(tmp_path, "enable 1e-9\nsteady_start 10e-9\nsteady_end 20e-9\ndisable 22e-9\n")
    code, figures, _ = run(write(tmp_path, events), ["--times", str(times)])
    assert code == 0
    assert figures["vds_startup_v"] == pytest.approx(2.1, abs=0.01)
    assert figures["vds_steady_v"] == pytest.approx(1.4, abs=0.01)
    assert figures["vds_enfall_v"] == pytest.approx(2.3, abs=0.01)
    assert "vds_restart_v" not in figures


def test_disable_follows_the_run(tmp_path):
    # EN falls at 26.5 ns in this run: a 2.3 V drain-source at 25 ns is still steady switching
    events = [("v(xdut.pfb)", 25e-9, 200 * PS, 0.1)]
    times = write_times(tmp_path, "enable 1e-9\nsteady_start 10e-9\nsteady_end 26e-9\ndisable 26.5e-9\n")
    code, figures, _ = run(write(tmp_path, events), ["--times", str(times)])
    assert code == 0
    assert figures["vds_steady_v"] == pytest.approx(2.3, abs=0.01)
    assert figures["vds_enfall_v"] == pytest.approx(1.4, abs=0.01)


def test_startup_alone(tmp_path):
    # a run with EN rising only: the start-up window runs to the end
    events = [("v(xdut.pfb)", 25e-9, 200 * PS, 0.3)]
    times = write_times(tmp_path, "enable 1e-9\n")
    code, figures, _ = run(write(tmp_path, events), ["--times", str(times)])
    assert code == 0
    assert figures == {"ox_startup_v": pytest.approx(1.3, abs=1e-3), "vds_startup_v": pytest.approx(2.1, abs=0.01)}


@pytest.mark.parametrize("enfall, restart", [(0.2, 0.3), (0.3, 0.2)])
def test_enfall_and_restart(tmp_path, enfall, restart):
    # EN falls at 10 ns and rises again at 20 ns: PFB drops to one level in each window
    events = [("v(xdut.pfb)", 12e-9, 200 * PS, enfall), ("v(xdut.pfb)", 24e-9, 200 * PS, restart)]
    times = write_times(tmp_path, "disable 10e-9\nreenable 20e-9\n")
    code, figures, _ = run(write(tmp_path, events), ["--times", str(times)])
    assert code == 0
    assert figures["vds_enfall_v"] == pytest.approx(2.4 - enfall, abs=0.01)
    assert figures["vds_restart_v"] == pytest.approx(2.4 - restart, abs=0.01)
    assert "ox_startup_v" not in figures and "vds_steady_v" not in figures


@pytest.mark.parametrize("order", [(12e-9, 16e-9), (16e-9, 12e-9)])
def test_excursions_pick_the_worst(tmp_path, order):
    # VX 0.5 V and 0.3 V above VB, dips to -0.8 V and -0.6 V, VOUT down to 0.6 V and 0.9 V after EN falls
    high, low = order
    events = [("v(vx)", high, 100 * PS, 2.9), ("v(vx)", low, 100 * PS, 2.7),
              ("v(vx)", high + 1e-9, 100 * PS, -0.8), ("v(vx)", low + 1e-9, 100 * PS, -0.6),
              ("v(vout)", high + 2e-9, 100 * PS, 0.6), ("v(vout)", low + 2e-9, 100 * PS, 0.9),
              ("v(vx)", 5e-9, 100 * PS, -1.5), ("v(vout)", 5e-9, 100 * PS, 0.1)]
    times = write_times(tmp_path, "disable 10e-9\n")
    code, figures, _ = run(write(tmp_path, events, names=WITH_VOUT), ["--times", str(times), "--excursions"])
    assert code == 0
    assert figures["vx_max_over_vb_v"] == pytest.approx(0.5, abs=1e-6)
    assert figures["vx_min_v"] == pytest.approx(-0.8, abs=1e-6)
    assert figures["vout_min_v"] == pytest.approx(0.6, abs=1e-6)


def test_excursions_need_vout(tmp_path):
    times = write_times(tmp_path, "disable 10e-9\n")
    code, figures, error = run(write(tmp_path, []), ["--times", str(times), "--excursions"])
    assert code != 0 and not figures and "v(vout)" in error


def test_excursions_need_disable(tmp_path):
    times = write_times(tmp_path, "enable 1e-9\n")
    code, figures, error = run(write(tmp_path, [], names=WITH_VOUT), ["--times", str(times), "--excursions"])
    assert code != 0 and not figures and "EN falls" in error


def test_missing_times_file_fails(tmp_path):
    code, figures, error = run(write(tmp_path, []), ["--times", str(tmp_path / "absent.txt")])
    assert code != 0 and not figures and "cannot read" in error


@pytest.mark.parametrize("text, message", [
    ("", "no event"),
    ("disable 2.2E-08x\n", "not a time"),
    ("disable\n", "expected an event"),
    ("disable nan\n", "not a time"),
    ("enfall 2.2e-8\n", "expected an event"),
    ("disable 2.2e-8\ndisable 2.4e-8\n", "twice"),
    ("enable 1e-9\nsteady_start 10e-9\ndisable 22e-9\n", "steady_start and steady_end"),
    ("enable 1e-9\nreenable 22e-9\n", "reenable without disable"),
    ("disable 22e-9\nreenable 12e-9\n", "does not come after"),
    ("disable 42e-9\n", "not inside the run"),
])
def test_bad_times_fail(tmp_path, text, message):
    code, figures, error = run(write(tmp_path, []), ["--times", str(write_times(tmp_path, text))])
    assert code != 0 and not figures and message in error


def test_no_times_file_fails(tmp_path):
    code, figures, error = run(write(tmp_path, []), [])
    assert code != 0 and not figures and "--times" in error
