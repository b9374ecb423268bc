"""benches/plot_datasheet.py: figures from logs, the settling band and missing inputs."""

import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "plot_datasheet.py"
sys.path.insert(0, str(SCRIPT.parent))
import plot_datasheet  # noqa: E402
from plot_datasheet import DatasheetError  # noqa: E402

CELLS = """* The cells of bench steady
* hs_driver, extracted by the project
* hs_driver
.subckt hs_driver vb vssp cmd pfb ndr pdr pds arm vss
.ends
* hs_startup, extracted by the project
* hs_startup
.subckt hs_startup vb pdr pds vss
.ends
* ls_driver, extracted by the project
* ls_driver
.subckt ls_driver vddn vss cmd nfb ndr
.ends
* hs_switch
.subckt hs_switch vb pdr pfb vx vcas
.ends
"""


def ramp(points, step=1e-9, end=1000e-9):
    """A piecewise linear record through (time, value) points, sampled every step up to end."""
    times = [k * step for k in range(round(end / step) + 1)]
    values = []
    for time in times:
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= time <= t1:
                values.append(v0 + (v1 - v0) * (time - t0) / (t1 - t0))
                break
        else:
            values.append(points[-1][1])
    return times, values


# figures from logs

def test_printed_reads_ngspice_and_post_lines():
    text = ("pout                =  7.468400e-02 from=  3.020000e-07 to=  4.020000e-07\n"
            "efficiency_pct = 7.1355e+01\n"
            "dthl_ps = 77.99\n")
    assert plot_datasheet.printed(text, "efficiency_pct", "run.log") == pytest.approx(71.355)
    assert plot_datasheet.printed(text, "pout", "run.log") == pytest.approx(0.074684)
    assert plot_datasheet.printed(text, "dthl_ps", "post.log") == 77.99


def test_printed_takes_the_last_value():
    assert plot_datasheet.printed("dt_error_pct = 1\ndt_error_pct = 12.17\n", "dt_error_pct", "log") == 12.17


def test_printed_does_not_match_a_longer_name():
    with pytest.raises(DatasheetError, match="no dthl_ps"):
        plot_datasheet.printed("model_dthl_ps = 87.28\ndthl_max_ps = 80\n", "dthl_ps", "log")


@pytest.mark.parametrize("text", ["", "efficiency_pct =\n", "efficiency_pct = 7.1e+01x\n",
                                  "efficiency_pct = nan\n", "efficiency_pct = inf\n"])
def test_printed_missing_or_garbled_fails(text):
    with pytest.raises(DatasheetError, match="efficiency_pct"):
        plot_datasheet.printed(text, "efficiency_pct", "run.log")


def test_netlist_source_extracted_drivers():
    assert plot_datasheet.netlist_source(CELLS, "cells.spice") == "extracted drivers"


def test_netlist_source_names_a_schematic_driver():
    text = CELLS.replace("* hs_driver, extracted by the project\n", "")
    assert plot_datasheet.netlist_source(text, "cells.spice") == "extracted ls_driver, hs_startup"
    text = text.replace(", extracted by the project", "")
    assert plot_datasheet.netlist_source(text, "cells.spice") == "schematic drivers"


def test_netlist_source_without_a_driver_fails():
    text = CELLS.replace(".subckt ls_driver", ".subckt ls_driver_old")
    with pytest.raises(DatasheetError, match="no subcircuit ls_driver"):
        plot_datasheet.netlist_source(text, "cells.spice")


# waveforms

def test_average_of_a_ramp():
    times, values = ramp([(0, 0.0), (100e-9, 1.0)], end=100e-9)
    assert plot_datasheet.average(times, values, 50e-9, 100e-9) == pytest.approx(0.75)


def test_settling_from_below():
    times, values = ramp([(0, 0.0), (10e-9, 0.0), (110e-9, 1.0)])
    final, settle = plot_datasheet.settling(times, values, 10e-9)
    assert final == pytest.approx(1.0)
    assert settle == pytest.approx(95e-9)


def test_settling_after_an_overshoot():
    times, values = ramp([(0, 0.0), (10e-9, 0.0), (60e-9, 1.2), (110e-9, 1.0)])
    final, settle = plot_datasheet.settling(times, values, 10e-9)
    assert final == pytest.approx(1.0)
    assert settle == pytest.approx(87.5e-9)


def test_settling_that_never_ends_fails():
    times, values = ramp([(0, 0.0), (1000e-9, 2.0)])
    with pytest.raises(DatasheetError, match="ends outside"):
        plot_datasheet.settling(times, values, 10e-9)


def test_window_outside_the_record_fails():
    times, values = ramp([(0, 0.0), (100e-9, 1.0)], end=100e-9)
    with pytest.raises(DatasheetError, match="covers"):
        plot_datasheet.window({"time": times, "v(vx)": values}, ("time", "v(vx)"), 90e-9, 110e-9)


def test_peak_to_peak_needs_samples():
    assert plot_datasheet.peak_to_peak([1.2, 1.25, 1.18]) == pytest.approx(0.07)
    with pytest.raises(DatasheetError):
        plot_datasheet.peak_to_peak([1.2])


# missing inputs

def make_load_run(root, load, post=True):
    run = root / f"steady_{load}" / "spec" / "steady" / f"tt_iload_{load / 1000:g}"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text(CELLS)
    (run / "run.log").write_text(f"efficiency_pct = {50 + load / 10:.4e}\n")
    if post:
        (run / "post.log").write_text(f"dthl_ps = {200 - load:.2f}\ndtlh_ps = {300 - load:.2f}\n")


def test_read_loads(tmp_path):
    for load in plot_datasheet.LOADS_MA:
        make_load_run(tmp_path, load)
    rows = plot_datasheet.read_loads(tmp_path)
    assert [row["load_ma"] for row in rows] == list(plot_datasheet.LOADS_MA)
    assert rows[-1] == {"load_ma": 60, "source": "extracted drivers", "efficiency_pct": 56.0,
                        "dthl_ps": 140.0, "dtlh_ps": 240.0}


def test_read_loads_without_post_log_fails(tmp_path):
    for load in plot_datasheet.LOADS_MA:
        make_load_run(tmp_path, load, post=load != 30)
    with pytest.raises(DatasheetError, match="post.log"):
        plot_datasheet.read_loads(tmp_path)


def test_read_loads_without_a_run_fails(tmp_path):
    for load in plot_datasheet.LOADS_MA[:-1]:
        make_load_run(tmp_path, load)
    with pytest.raises(DatasheetError, match="steady_60"):
        plot_datasheet.read_loads(tmp_path)


def test_command_on_an_empty_folder_fails_and_writes_nothing(tmp_path):
    doc = tmp_path / "doc"
    doc.mkdir()
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "runs"), str(doc)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "steady_10" in result.stderr
    assert not list(doc.iterdir())


def test_start_up_from_rest():
    times, values = ramp([(0, 0.0), (10e-9, 0.0), (110e-9, 1.0)])
    plot_datasheet.check_from_rest(times, values, 10e-9, 1.0)


def test_start_up_from_a_charged_output_fails():
    times, values = ramp([(0, 1.2), (10e-9, 1.1), (60e-9, 0.8), (110e-9, 1.2)])
    with pytest.raises(DatasheetError, match="rest"):
        plot_datasheet.check_from_rest(times, values, 10e-9, 1.2)


def test_cycle_stats_of_a_triangle():
    times, values = ramp([(0, 1.0), (2e-9, 1.0), (7e-9, 1.1), (12e-9, 1.0), (17e-9, 1.1), (22e-9, 1.0)],
                         step=0.1e-9, end=25e-9)
    rows = plot_datasheet.cycle_stats(times, values)
    assert len(rows) == 2
    middle, mean, low, high = rows[1]
    assert middle == pytest.approx(17e-9)
    assert mean == pytest.approx(1.05)
    assert (low, high) == (pytest.approx(1.0), pytest.approx(1.1))


def test_cycle_stats_of_a_short_record_fails():
    times, values = ramp([(0, 1.0), (8e-9, 1.0)], end=8e-9)
    with pytest.raises(DatasheetError, match="no whole PWM cycle"):
        plot_datasheet.cycle_stats(times, values)


def test_last_cycle():
    assert plot_datasheet.last_cycle(402e-9) == pytest.approx(392e-9)
    assert plot_datasheet.last_cycle(401.9e-9) == pytest.approx(382e-9)
    with pytest.raises(DatasheetError):
        plot_datasheet.last_cycle(11e-9)
