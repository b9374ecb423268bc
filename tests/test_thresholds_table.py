"""benches/thresholds_table.py on made-up run logs laid out as make thresholds leaves them."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "thresholds_table.py"
CASES = ROOT / "tests" / "cases" / "thresholds"

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_hot", "fs_hot", "ss_2v6_cold", "ff_2v2_hot", "ff_wcs", "ss_bcs")
LOGS = {1: "dio.log", 2: "xc_ndr.log", 3: "xc_pdr.log"}


def place(folder, case, log):
    corner, way = case.rsplit("-", 1)
    run = folder / case / "spec" / "thresholds" / f"{corner}_way_{way}.0"
    run.mkdir(parents=True)
    if log is not None:
        shutil.copy(CASES / log, run / "run.log")
    return run


def sweep(folder, skip=()):
    for corner in CORNERS:
        for way, log in LOGS.items():
            case = f"{corner}-{way}"
            if case not in skip:
                place(folder, case, log)
                (folder / f"{case}.log").write_text("signoff's output\n")


def run(folder):
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


def test_table(tmp_path):
    sweep(tmp_path, skip=("ss_bcs-3",))
    other = place(tmp_path, "ss_bcs-3", "xc_pdr.log") / "run.log"
    other.write_text(other.read_text().replace("3.6000000000e+02", "5.2000000000e+02"))
    code, out, _ = run(tmp_path)
    assert code == 0
    assert out.splitlines() == [
        "| Detector | Event | tt | ss_cold | ff_hot | sf_hot | fs_hot | ss_2v6_cold | ff_2v2_hot | ff_wcs | ss_bcs |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
        "| det_dio | VX to -0.6 V | 300 | 300 | 300 | 300 | 300 | 300 | 300 | 300 | 300 |",
        "| det_xc | NDR rising under a low PDR | 340 | 340 | 340 | 340 | 340 | 340 | 340 | 340 | 340 |",
        "| det_xc | PDR falling under a high NDR | 360 | 360 | 360 | 360 | 360 | 360 | 360 | 360 | 520 |",
    ]


@pytest.mark.parametrize("damage, message", [
    ("not adjacent", "Error: a flagged event is shorter than an ignored one"),
    ("cut short", "has no shortest_flagged_ps, longest_ignored_ps"),
    ("garbled", "is not a number"),
    ("printed twice", "printed twice"),
    ("no run.log", "cannot read it"),
    ("no run", "0 runs"),
    ("two runs", "2 runs"),
    ("missing case", "no run for ff_wcs-2"),
    ("unknown corner", "not a case name"),
    ("unknown way", "not a case name"),
])
def test_unreadable_run_fails(tmp_path, damage, message):
    sweep(tmp_path, skip=("ff_wcs-2",))
    if damage == "not adjacent":
        place(tmp_path, "ff_wcs-2", "not_adjacent.log")
    elif damage == "cut short":
        place(tmp_path, "ff_wcs-2", "cut_short.log")
    elif damage == "garbled":
        log = place(tmp_path, "ff_wcs-2", "xc_ndr.log") / "run.log"
        log.write_text(log.read_text().replace("3.4000000000e+02", "3.4e+0x"))
    elif damage == "printed twice":
        log = place(tmp_path, "ff_wcs-2", "xc_ndr.log") / "run.log"
        log.write_text(log.read_text() + "shortest_flagged_ps = 3.5000000000e+02\n")
    elif damage == "no run.log":
        place(tmp_path, "ff_wcs-2", None)
    elif damage == "no run":
        (tmp_path / "ff_wcs-2" / "spec" / "thresholds").mkdir(parents=True)
    elif damage == "two runs":
        run_folder = place(tmp_path, "ff_wcs-2", "xc_ndr.log")
        shutil.copytree(run_folder, run_folder.with_name("ff_wcs_way_2.0_again"))
    elif damage == "missing case":
        pass
    elif damage == "unknown corner":
        place(tmp_path, "ff_wcs-2", "xc_ndr.log")
        place(tmp_path, "ss_hot-2", "xc_ndr.log")
    elif damage == "unknown way":
        place(tmp_path, "ff_wcs-2", "xc_ndr.log")
        place(tmp_path, "ff_wcs-4", "xc_ndr.log")
    code, out, error = run(tmp_path)
    assert code != 0 and not out and message in error


def test_empty_folder_fails(tmp_path):
    code, out, error = run(tmp_path)
    assert code != 0 and not out and "holds no run" in error
