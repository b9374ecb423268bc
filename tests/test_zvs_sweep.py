"""benches/zvs_sweep.py on hand-made signoff sim output folders."""

import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "zvs_sweep.py"
sys.path.insert(0, str(SCRIPT.parent))
import zvs_sweep  # noqa: E402


def make_run(root, corner, duty, vdd=2.2, vout=1.1234, diode=42.0, dtlh=128.5, post=True):
    """An output folder as signoff sim leaves it, with the figures the table reads."""
    folder = root / f"{corner}_{duty}"
    where = f"{corner} duty_set={duty} iload=0.06 vdd={vdd}"
    run = folder / "spec" / "steady" / f"{corner}_duty_set_{duty}_iload_0.06_vdd_{vdd}"
    run.mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        f"vout,{where},{vout},V,schematic\n")
    (run / "run.sp").write_text(f"* run at ss, {vdd} V, -20 C, res wcs\n.param duty_set={duty}\n")
    (run / "run.log").write_text(
        f"vout_v              =  {vout:e} from=  3.020000e-07 to=  4.020000e-07\n"
        "efficiency_pct = 7.0e+01\n")
    if post:
        (run / "post.log").write_text(f"xc_max_ps = 0.00\ndiode_max_ps = {diode:.2f}\ndtlh_ps = {dtlh:.2f}\n")
    return folder


def test_one_run(tmp_path):
    row = zvs_sweep.read_run(make_run(tmp_path, "ss_cold", "0.64", vout=1.0580, diode=367, dtlh=1053))
    assert row == {"corner": "ss_cold", "vdd": 2.2, "duty": 0.64, "vout_v": 1.058,
                   "diode_max_ps": 367.0, "dtlh_ps": 1053.0}


def test_diode_and_dtlh_not_swapped(tmp_path):
    row = zvs_sweep.read_run(make_run(tmp_path, "tt", "0.7", diode=30, dtlh=900))
    assert (row["diode_max_ps"], row["dtlh_ps"]) == (30, 900)


def test_table_sorted_by_corner_then_duty(tmp_path):
    folders = [make_run(tmp_path, "tt", "0.7", vout=1.09), make_run(tmp_path, "tt", "0.56", vout=0.99),
               make_run(tmp_path, "fs_hot", "0.6", vout=1.03)]
    lines = zvs_sweep.table([zvs_sweep.read_run(f) for f in folders]).splitlines()
    assert [line.split("|")[1].strip() for line in lines[2:]] == ["fs_hot", "tt", "tt"]
    assert "| 0.560 | 0.9900 |" in lines[3]
    assert "| 0.700 | 1.0900 |" in lines[4]


def test_command_prints_table_and_plot(tmp_path):
    folders = [make_run(tmp_path, "tt", d, vout=v) for d, v in (("0.6", 1.04), ("0.672", 1.08))]
    png = tmp_path / "sweep.png"
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, folders), "--png", str(png)],
                            capture_output=True, text=True, check=True)
    assert "| tt | 2.20 | 0.672 | 1.0800 | 42 | 128 |" in result.stdout
    assert png.stat().st_size > 1000


def test_missing_post_log_fails(tmp_path):
    folder = make_run(tmp_path, "tt", "0.6", post=False)
    with pytest.raises(OSError):
        zvs_sweep.read_run(folder)


def test_missing_figure_fails(tmp_path):
    folder = make_run(tmp_path, "tt", "0.6")
    post = next(folder.glob("spec/steady/*/post.log"))
    post.write_text("xc_max_ps = 0.00\ndiode_max_ps = garbled\n")
    with pytest.raises(ValueError, match="diode_max_ps"):
        zvs_sweep.read_run(folder)


def test_run_without_duty_fails(tmp_path):
    folder = make_run(tmp_path, "tt", "0.6")
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nvout,tt iload=0.06,1.1,V,schematic\n")
    with pytest.raises(ValueError, match="duty_set"):
        zvs_sweep.read_run(folder)


def test_command_exits_non_zero_on_a_bad_folder(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "absent")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "zvs_sweep" in result.stderr
