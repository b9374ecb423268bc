"""benches/enfall_table.py on run folders laid out as make enfall leaves them."""

import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "enfall_table.py"

FALL = {"ox_enfall_v": 1.9, "vds_enfall_v": 2.1, "vout_min_v": 0.5, "vx_max_over_vb_v": -0.1, "vx_min_v": -0.7}
RESTART = {"ox_restart_v": 1.8, "vds_restart_v": 1.95}


def write(folder, case, figures, cpu="12.5", run="tt_iload_0.06_phase_3.0_reenable_ns_0.0"):
    path = folder / case / "spec" / "enfall" / run
    path.mkdir(parents=True)
    (path / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    log = "No. of Data Rows : 6579\n"
    if cpu is not None:
        log += f"Total analysis time (seconds) = {cpu}\n"
    (path / "run.log").write_text(log + "Note: Simulation executed from .control section\n")


def run(folder, *args):
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder), *args], capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


def test_table_rows(tmp_path):
    write(tmp_path, "sf_hot-0.02-1-0", FALL)
    write(tmp_path, "tt-0.06-3-50", FALL | RESTART, cpu="31.25")
    (tmp_path / "tt-0.06-3-50.log").write_text("signoff's output\n")
    code, out, _ = run(tmp_path)
    assert code == 0
    lines = out.splitlines()
    assert len(lines) == 4
    # corners in the specification's order, tt first
    assert lines[2] == ("| tt | 60 | 0.3 ns after PWM falls | 50 | 1.900 | 2.100 | 1.800 | 1.950 | 0.500 | -0.100 "
                        "| -0.700 | 31.2 |")
    assert lines[3] == ("| sf_hot | 20 | 0.3 ns after PWM rises | stays low | 1.900 | 2.100 |  |  | 0.500 | -0.100 "
                        "| -0.700 | 12.5 |")


@pytest.mark.parametrize("names", [("tt-0.02-1-0", "tt-0.06-3-0"), ("tt-0.06-3-0", "tt-0.02-1-0")])
def test_worst_case_either_order(tmp_path, names):
    # the first case is over by 0.25 V of oxide, the second by 0.3 V of drain-source
    first, second = names
    write(tmp_path, first, FALL | {"ox_enfall_v": 1.9, "vds_enfall_v": 2.1})
    write(tmp_path, second, FALL | {"ox_enfall_v": 1.7, "vds_enfall_v": 2.3})
    write(tmp_path, "tt-0.06-1-20", FALL | RESTART | {"ox_enfall_v": 2.5, "vds_enfall_v": 2.6})
    write(tmp_path, "ss_cold-0.02-4-0", FALL)
    code, out, _ = run(tmp_path, "--worst")
    assert code == 0
    load, phase = second.split("-")[1:3]
    assert out.splitlines() == [f"tt {load} {phase}", "ss_cold 0.02 4"]


@pytest.mark.parametrize("damage, message", [
    ("no post.log", "cannot read post.log"),
    ("figure missing", "has no vx_min_v"),
    ("figure garbled", "is not a number"),
    ("restart missing", "has no ox_restart_v"),
    ("no cpu", "analysis time"),
    ("no run", "0 runs"),
    ("case name", "not a case name"),
    ("phase", "phase 5"),
])
def test_unreadable_run_fails(tmp_path, damage, message):
    write(tmp_path, "tt-0.06-1-0", FALL)
    if damage == "no post.log":
        write(tmp_path, "tt-0.06-2-0", FALL)
        next((tmp_path / "tt-0.06-2-0").rglob("post.log")).unlink()
    elif damage == "figure missing":
        write(tmp_path, "tt-0.06-2-0", {name: value for name, value in FALL.items() if name != "vx_min_v"})
    elif damage == "figure garbled":
        write(tmp_path, "tt-0.06-2-0", FALL | {"vds_enfall_v": "2.1x"})
    elif damage == "restart missing":
        write(tmp_path, "tt-0.06-2-20", FALL)
    elif damage == "no cpu":
        write(tmp_path, "tt-0.06-2-0", FALL, cpu=None)
    elif damage == "no run":
        (tmp_path / "tt-0.06-2-0" / "spec").mkdir(parents=True)
    elif damage == "case name":
        write(tmp_path, "tt-0.06-2", FALL)
    elif damage == "phase":
        write(tmp_path, "tt-0.06-5-0", FALL)
    for args in ((), ("--worst",)):
        code, out, error = run(tmp_path, *args)
        assert code != 0 and not out and message in error


def test_empty_folder_fails(tmp_path):
    code, out, error = run(tmp_path)
    assert code != 0 and not out and "holds no run" in error
