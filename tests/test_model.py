"""The stage's model against an analytic known answer, and the edge fits of its characterisation."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import characterise  # noqa: E402

PERIOD = 10e-9
VB = 2.4
DUTY = 0.55
ILOAD = 0.06


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    squarings = max(0, int(np.ceil(np.log2(max(np.abs(matrix).max(), 1e-30)))) + 4)
    scaled = matrix / 2 ** squarings
    result, term = np.eye(len(matrix)), np.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


def analytic(duty, inductance=40e-9, resistance=2.5, capacitance=2e-9, esr=10e-3, rload=1.2 / ILOAD):
    """Periodic steady state of the coil, capacitor and load under a square VX: mean VOUT and
    its peak-to-peak ripple."""
    share = 1 / (1 + esr / rload)
    system = np.array([[-(resistance + share * esr) / inductance, -share / inductance],
                       [(1 - share * esr / rload) / capacitance, -share / (rload * capacitance)]])
    drive = np.array([1 / inductance, 0.0])

    def segment(vx, length):
        phi = expm(system * length)
        return phi, np.linalg.solve(system, (phi - np.eye(2)) @ drive * vx)

    phi_on, gamma_on = segment(VB, duty * PERIOD)
    phi_off, gamma_off = segment(0.0, (1 - duty) * PERIOD)
    state = np.linalg.solve(np.eye(2) - phi_off @ phi_on, phi_off @ gamma_on + gamma_off)

    outputs = []
    for vx, length in [(VB, duty * PERIOD), (0.0, (1 - duty) * PERIOD)]:
        for moment in np.linspace(0, length, 400, endpoint=False):
            phi, gamma = segment(vx, moment) if moment > 0 else (np.eye(2), np.zeros(2))
            current, cap_voltage = phi @ state + gamma
            outputs.append(share * (cap_voltage + esr * current))
        phi, gamma = segment(vx, length)
        state = phi @ state + gamma
    return float(np.mean(outputs)), float(np.max(outputs) - np.min(outputs))


@pytest.fixture(scope="module")
def model_answer(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    sources = [str(ROOT / "model" / "iwads_model.sv"), str(ROOT / "model" / "model_run.sv")]
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "model.vvp")] + sources, check=True)
    (folder / "params.txt").write_text((ROOT / "tests" / "cases" / "ideal_switches.params").read_text())
    arguments = ["+params=params.txt", f"+duty={DUTY}", f"+iload={ILOAD}", "+cycles=400", f"+vb={VB}",
                 "+coarse=record.dat"]
    run = subprocess.run(["vvp", "-n", "model.vvp"] + arguments, cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0 and "model_run done" in run.stdout, run.stdout + run.stderr
    times, vout = characterise.columns(folder / "record.dat", ["time", "v(vout)"])
    window = [value for time, value in zip(times, vout) if time >= 2e-9 + 300 * PERIOD]
    return float(np.mean(window)), max(window) - min(window)


def test_model_matches_the_analytic_answer(model_answer):
    vout, ripple = model_answer
    expected_vout, expected_ripple = analytic(DUTY)
    assert vout == pytest.approx(expected_vout, rel=0.02)
    assert ripple == pytest.approx(expected_ripple, rel=0.02)


@pytest.mark.parametrize("wrong", [{"duty": 1 - DUTY}, {"duty": DUTY, "inductance": 80e-9}],
                         ids=["edges swapped", "coil doubled"])
def test_known_answer_is_tight(model_answer, wrong):
    vout, ripple = model_answer
    wrong_vout, wrong_ripple = analytic(**wrong)
    assert abs(vout - wrong_vout) > 0.02 * wrong_vout or abs(ripple - wrong_ripple) > 0.02 * wrong_ripple


def ramp_record(start, slew, origin, target, step=1e-12, length=400e-12):
    times = [k * step for k in range(int(length / step))]
    sign = 1 if target > origin else -1
    values = [origin if t < start else
              origin + sign * min(slew * (t - start), abs(target - origin)) for t in times]
    return times, values


@pytest.mark.parametrize("origin,target", [(1.3, 2.4), (2.4, 1.3)])
def test_edge_fit_returns_slew_and_start(origin, target):
    times, values = ramp_record(100e-12, 8e9, origin, target)
    slew, start = characterise.edge(times, values, origin, target, 0.0)
    assert slew == pytest.approx(8e9, rel=0.01)
    assert start == pytest.approx(100e-12, abs=1e-12)


def test_edge_fit_refuses_an_edge_that_never_comes():
    times, values = ramp_record(100e-12, 8e9, 1.3, 2.4)
    with pytest.raises(characterise.RunError):
        characterise.edge(times, values, 2.4, 1.3, 0.0)


def test_sweep_table_refuses_garbled_input(tmp_path):
    garbled = tmp_path / "g_hs.dat"
    garbled.write_text(" v-sweep g_hs\n 1.3 0.45\n 1.4 nonsense\n")
    with pytest.raises(characterise.RunError):
        characterise.sweep_table(garbled, "g_hs")
    with pytest.raises(characterise.RunError):
        characterise.sweep_table(tmp_path / "missing.dat", "g_hs")


def test_sweep_table_sorts_and_takes_magnitudes(tmp_path):
    table = tmp_path / "diode_low.dat"
    table.write_text(" v-sweep i_low\n 0 -1e-8\n -0.4 -4e-3\n -0.8 -0.14\n")
    assert characterise.sweep_table(table, "i_low") == [(-0.8, 0.14), (-0.4, 4e-3), (0.0, 1e-8)]
