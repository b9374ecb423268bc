"""benches/edges.py on piecewise-linear waveforms with known answers."""

import bisect
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "edges.py"
NAMES = ["xc_max_ps", "diode_max_ps", "dthl_ps", "dthl_max_ps", "dthl_min_ps", "dtlh_ps", "dtlh_max_ps", "dtlh_min_ps"]
COLUMNS = ["time", "v(vx)", "v(pdr)", "v(ndr)", "v(pwm)", "i_hs", "i_ls", "v(vb)", "v(xdut.pfb)", "v(xdut.nfb)"]

VB = 2.4
VDDN = VB / 2 - 0.1
VSSP = VB / 2 + 0.1
PDR_LEVEL = (VB + VSSP) / 2
PERIOD = 10e-9
FIRST_RISE = 1e-9
TAIL = 3e-9
PS = 1e-12
GAP = -50  # ps, a negative overlap leaves the switches apart


def ramp(cross, level, start_value, end_value, duration):
    """Corners of a ramp that passes level exactly at cross."""
    fraction = (level - start_value) / (end_value - start_value)
    return [(cross - fraction * duration, start_value), (cross + (1 - fraction) * duration, end_value)]


class Signal:
    def __init__(self, initial):
        self.corners = [(0.0, initial)]

    def add(self, corners):
        for time, value in corners:
            assert time > self.corners[-1][0], "ramps of one signal overlap"
            self.corners.append((time, value))

    def at(self, time):
        times = [corner[0] for corner in self.corners]
        k = bisect.bisect_right(times, time) - 1
        if k + 1 >= len(self.corners):
            return self.corners[-1][1]
        (left, before), (right, after) = self.corners[k], self.corners[k + 1]
        return before + (after - before) * (time - left) / (right - left)


def steady(cycles, rise_overlap=None, fall_overlap=None, dip=None, overshoot=None, dthl=None, dtlh=None,
           reverse_low=None):
    """Waveforms of whole PWM periods and a partial one after them.

    Per-period lists are in ps. rise_overlap and overshoot take one more entry, for the rising
    edge of the partial period. A dthl of None leaves NDR low from that falling edge on.
    reverse_low marks rising edges at which M4 conducts in reverse (NFB below ground, current
    from ground into VX) while it overlaps M1.
    """
    reverse_low = reverse_low or [False] * (cycles + 1)
    rise_overlap = rise_overlap or [GAP] * (cycles + 1)
    fall_overlap = fall_overlap or [GAP] * cycles
    dip = dip or [0] * cycles
    overshoot = overshoot or [0] * (cycles + 1)
    dthl = dthl or [200] * cycles
    dtlh = dtlh or [1000] * cycles

    pwm, vx = Signal(0.0), Signal(-0.05)
    vb, pfb, nfb = Signal(VB), Signal(VB), Signal(0.02)
    pdr, ndr = Signal(VB), Signal(VDDN)
    i_hs, i_ls = Signal(0.0), Signal(50e-3)
    ndr_stuck = False

    for cycle in range(cycles + 1):
        rise = FIRST_RISE + cycle * PERIOD
        fall = rise + PERIOD / 2

        pwm.add(ramp(rise, 0.6, 0.0, 1.2, 50 * PS))
        if not ndr_stuck:
            ndr.add(ramp(rise + 300 * PS, VDDN / 2, VDDN, 0.0, 100 * PS))
        i_ls.add(ramp(rise + (400 + rise_overlap[cycle]) * PS, 5e-3, 50e-3, 0.0, 40 * PS))
        if reverse_low[cycle]:
            # NFB sits at -20 mV from before the overlap until M4 is off
            nfb.add([(rise + 100 * PS, 0.02), (rise + 110 * PS, -0.02), (rise + 700 * PS, -0.02), (rise + 710 * PS, 0.02)])
        i_hs.add(ramp(rise + 400 * PS, 5e-3, 0.0, 50e-3, 40 * PS))
        if overshoot[cycle]:
            vx.add(ramp(rise + 450 * PS, VB + 0.3, -0.05, VB + 0.5, 300 * PS))
            vx.add(ramp(rise + (450 + overshoot[cycle]) * PS, VB + 0.3, VB + 0.5, VB - 0.1, 60 * PS))
        else:
            vx.add(ramp(rise + 450 * PS, VB / 2, -0.05, VB - 0.1, 300 * PS))
        if cycle == cycles:
            break
        pdr.add(ramp(rise + (300 + dtlh[cycle]) * PS, PDR_LEVEL, VB, VSSP, 200 * PS))

        pwm.add(ramp(fall, 0.6, 1.2, 0.0, 50 * PS))
        pdr.add(ramp(fall + 150 * PS, PDR_LEVEL, VSSP, VB, 200 * PS))
        if dthl[cycle] is None:
            ndr_stuck = True
        elif not ndr_stuck:
            ndr.add(ramp(fall + (150 + dthl[cycle]) * PS, VDDN / 2, 0.0, VDDN, 100 * PS))
        i_hs.add(ramp(fall + (200 + fall_overlap[cycle]) * PS, 5e-3, 50e-3, 0.0, 40 * PS))
        i_ls.add(ramp(fall + 200 * PS, 5e-3, 0.0, 50e-3, 40 * PS))
        if dip[cycle]:
            vx.add(ramp(fall + 250 * PS, -0.3, VB - 0.1, -0.5, 150 * PS))
            vx.add(ramp(fall + (250 + dip[cycle]) * PS, -0.3, -0.5, -0.05, 60 * PS))
        else:
            vx.add(ramp(fall + 250 * PS, VB / 2, VB - 0.1, -0.05, 150 * PS))

    # Every corner is a sample, so linear interpolation is exact, and uneven filler steps put
    # the threshold crossings between samples.
    end = FIRST_RISE + cycles * PERIOD + TAIL
    signals = {"v(vx)": vx, "v(pdr)": pdr, "v(ndr)": ndr, "v(pwm)": pwm, "i_hs": i_hs, "i_ls": i_ls,
               "v(vb)": vb, "v(xdut.pfb)": pfb, "v(xdut.nfb)": nfb}
    times = {corner[0] for signal in signals.values() for corner in signal.corners}
    time, step = 0.0, 0
    while time < end:
        times.add(time)
        time += (23, 37)[step % 2] * PS
        step += 1
    times = sorted(time for time in times if time <= end)

    data = {"time": times}
    for name, signal in signals.items():
        data[name] = [signal.at(time) for time in times]
    return data


def write(path, data, columns=COLUMNS):
    lines = [" ".join(f"{name:<16}" for name in columns)]
    for row in zip(*(data[name] for name in columns)):
        lines.append(" ".join(f"{value: .8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path, start=0.5e-9, period=PERIOD):
    return subprocess.run(
        [sys.executable, str(SCRIPT), str(path), "--vb", str(VB), "--period", str(period), "--start", str(start)],
        capture_output=True, text=True, check=False)


def figures(path, **options):
    done = run(path, **options)
    assert done.returncode == 0, done.stderr
    found = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    assert list(found) == NAMES
    return found


# cross-conduction

@pytest.mark.parametrize("rise_overlap, fall_overlap", [
    ([30, GAP, GAP, GAP], [10, GAP, GAP]),
    ([GAP, GAP, 30, GAP], [GAP, 10, GAP]),
])
def test_worst_edge_overlap(tmp_path, rise_overlap, fall_overlap):
    path = write(tmp_path / "steady.txt", steady(3, rise_overlap=rise_overlap, fall_overlap=fall_overlap))
    assert figures(path)["xc_max_ps"] == pytest.approx(30, abs=1)


def test_overlap_outside_window_ignored(tmp_path):
    data = steady(3, rise_overlap=[80, GAP, GAP, 90], fall_overlap=[GAP, GAP, 25])
    path = write(tmp_path / "steady.txt", data)
    assert figures(path, start=8e-9)["xc_max_ps"] == pytest.approx(25, abs=1)


@pytest.mark.parametrize("reverse_low", [[True, False, False, False], [False, False, True, False]])
def test_reverse_low_side_is_not_cross_conduction(tmp_path, reverse_low):
    # a 90 ps hard commutation, M4 feeding VX from ground, beside a 30 ps forward overlap
    rise_overlap = [90, GAP, 30, GAP] if reverse_low[0] else [30, GAP, 90, GAP]
    data = steady(3, rise_overlap=rise_overlap, reverse_low=reverse_low)
    assert figures(write(tmp_path / "steady.txt", data))["xc_max_ps"] == pytest.approx(30, abs=1)


def test_reverse_high_side_is_not_cross_conduction(tmp_path):
    # PFB above VB: M1 carries current back into VB while M4 still conducts
    data = steady(3, rise_overlap=[60, GAP, GAP, GAP])
    times = data["time"]
    data["v(xdut.pfb)"] = [VB + 0.02 if FIRST_RISE + 300 * PS < time < FIRST_RISE + 800 * PS else VB
                           for time in times]
    assert figures(write(tmp_path / "steady.txt", data))["xc_max_ps"] == pytest.approx(0, abs=1)


def test_no_overlap(tmp_path):
    path = write(tmp_path / "steady.txt", steady(3))
    assert figures(path)["xc_max_ps"] == pytest.approx(0, abs=0.01)


# diode conduction

@pytest.mark.parametrize("dip, overshoot", [
    ([45, 70, 0], [50, 0, 0, 200]),
    ([0, 70, 45], [0, 0, 50, 200]),
])
def test_worst_cycle_diode_time(tmp_path, dip, overshoot):
    # 45 ps below and 50 ps above in one period beat 70 ps below in another
    path = write(tmp_path / "steady.txt", steady(3, dip=dip, overshoot=overshoot))
    assert figures(path)["diode_max_ps"] == pytest.approx(95, abs=1)


# dead times

@pytest.mark.parametrize("reverse", [False, True])
def test_dead_times(tmp_path, reverse):
    dthl = [200, 240, 160, -40]
    dtlh = [900, 1100, 1000, 1400]
    if reverse:
        dthl, dtlh = dthl[::-1], dtlh[::-1]
    path = write(tmp_path / "steady.txt", steady(4, dthl=dthl, dtlh=dtlh))
    found = figures(path)
    assert found["dthl_ps"] == pytest.approx(140, abs=1)
    assert found["dthl_max_ps"] == pytest.approx(240, abs=1)
    assert found["dthl_min_ps"] == pytest.approx(-40, abs=1)
    assert found["dtlh_ps"] == pytest.approx(1100, abs=1)
    assert found["dtlh_max_ps"] == pytest.approx(1400, abs=1)
    assert found["dtlh_min_ps"] == pytest.approx(900, abs=1)


# bad input

def fails(done):
    return done.returncode != 0 and done.stderr.strip() and " = " not in done.stdout


def test_missing_file(tmp_path):
    assert fails(run(tmp_path / "absent.txt"))


def test_missing_column(tmp_path):
    columns = [name for name in COLUMNS if name != "i_ls"]
    assert fails(run(write(tmp_path / "steady.txt", steady(3), columns)))


@pytest.mark.parametrize("garble", ["1.25e-9x", "nan", "--"])
def test_garbled_number(tmp_path, garble):
    path = write(tmp_path / "steady.txt", steady(3))
    lines = path.read_text().splitlines()
    words = lines[400].split()
    words[3] = garble
    lines[400] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    assert fails(run(path))


def test_short_row(tmp_path):
    path = write(tmp_path / "steady.txt", steady(3))
    lines = path.read_text().splitlines()
    lines[400] = " ".join(lines[400].split()[:-1])
    path.write_text("\n".join(lines) + "\n")
    assert fails(run(path))


def test_too_few_periods(tmp_path):
    assert fails(run(write(tmp_path / "steady.txt", steady(1))))


def test_wrong_period(tmp_path):
    assert fails(run(write(tmp_path / "steady.txt", steady(3)), period=20e-9))


def test_missing_crossing(tmp_path):
    path = write(tmp_path / "steady.txt", steady(3, dthl=[200, None, 200]))
    assert fails(run(path))
