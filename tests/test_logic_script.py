"""benches/logic.sh on small Icarus benches with known output."""

import subprocess
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "logic.sh"


def bench(folder, body, name="tiny"):
    path = folder / f"{name}.sv"
    path.write_text(f"`timescale 1ps / 1fs\nmodule {name};\n  initial begin\n{body}\n  end\nendmodule\n")
    return path


def run(path, figure, folder):
    return subprocess.run(["bash", str(SCRIPT), str(path), figure, str(folder / "out")],
                          capture_output=True, text=True)


def test_known_figure_passes_through(tmp_path):
    path = bench(tmp_path, '    $display("failures = 3");\n    $display("tiny done");\n    $finish(0);')
    done = run(path, "failures", tmp_path)
    assert done.returncode == 0
    assert done.stdout.splitlines() == ["failures = 3", "tiny done"]


@pytest.mark.parametrize("body", [
    '    $display("failures = 0");',
    '    $display("tiny done");',
    '    $display("failures = none");\n    $display("tiny done");',
    '    $display("failures = 0");\n    $display("failures = 0");\n    $display("tiny done");',
    '    $display("failures = 0");\n    $fatal(1, "bench error");\n    $display("tiny done");',
    '    $display("failures = 0")\n    $display("tiny done");',
], ids=["no done line", "no figure", "garbled figure", "figure twice", "fatal", "compile error"])
def test_broken_bench_fails(tmp_path, body):
    done = run(bench(tmp_path, body), "failures", tmp_path)
    assert done.returncode != 0


def test_missing_bench_fails(tmp_path):
    done = run(tmp_path / "absent.sv", "failures", tmp_path)
    assert done.returncode != 0
