import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import dc_lin

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "dc_lin.py"

STEP = 0.01
INPUTS = np.arange(301) * STEP + 0.15


def write_sweep(path, inputs, columns):
    path.write_text("".join(f" {x:.10e}  {y:.10e} \n" for x, y in zip(inputs, columns)))


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True, timeout=60)


# the fit itself

@pytest.mark.parametrize("slope, offset", [(1.0, 0.0), (0.9973, 0.0042), (-2.5, 3.1)])
def test_straight_line_gives_zero(slope, offset):
    assert dc_lin.deviation_mv(INPUTS, slope * INPUTS + offset) < 1e-9


def test_narrow_dip_gives_its_depth_less_the_line_shift():
    depth, width, centre = 5e-3, 0.02, INPUTS.mean()
    columns = 0.998 * INPUTS + 0.012 - depth * np.exp(-0.5 * ((INPUTS - centre) / width) ** 2)

    # A dip centred on a symmetric sweep leaves the slope alone and lowers the line by its mean.
    line_shift = depth * width * math.sqrt(2 * math.pi) / (STEP * len(INPUTS))
    expected_mv = (depth - line_shift) * 1e3

    assert dc_lin.deviation_mv(INPUTS, columns) == pytest.approx(expected_mv, rel=0.01)


@pytest.mark.parametrize("larger_at, smaller_at", [(40, 260), (260, 40)], ids=["larger_first", "larger_last"])
def test_larger_of_two_errors_wins(larger_at, smaller_at):
    columns = 1.001 * INPUTS - 0.003
    columns[larger_at] += 3e-3
    columns[smaller_at] -= 1e-3
    assert dc_lin.deviation_mv(INPUTS, columns) == pytest.approx(3.0, rel=0.02)


# reading wrdata files

def test_reads_wrdata_layout(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" 1.5000000000e-01  1.5223477652e-01 \n 1.6000000000e-01  1.6220377962e-01 \n"
                    " 1.7000000000e-01  1.7217308269e-01 \n")
    inputs, columns = dc_lin.read_sweep(path)
    assert list(inputs) == [0.15, 0.16, 0.17]
    assert columns[2] == 0.17217308269


@pytest.mark.parametrize("text", [
    "",
    "0.15 0.15\n0.16 0.16\n",
    "0.15 0.15\n0.16 0.16 0.16\n0.17 0.17\n",
    "0.15 0.15\n0.16 abc\n0.17 0.17\n",
    "0.15 0.15\n0.16 nan\n0.17 0.17\n",
    "0.15 0.15\n0.16 inf\n0.17 0.17\n",
    "0.15 0.15\n0.16 0.16\n0.15 0.15\n",
], ids=["empty", "two_points", "three_columns", "not_a_number", "nan", "infinite", "input_restarts"])
def test_bad_sweep_is_refused(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(dc_lin.SweepError):
        dc_lin.read_sweep(path)


# the script as signoff runs it

def test_script_prints_fast_then_economy(tmp_path):
    write_sweep(tmp_path / "dc_lin_fast.txt", INPUTS, INPUTS.copy())
    economy = INPUTS.copy()
    economy[150] += 1e-3
    write_sweep(tmp_path / "dc_lin_eco.txt", INPUTS, economy)

    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 2 and all(line.startswith("dev_max = ") for line in lines)
    fast, eco = (float(line.split("=")[1]) for line in lines)
    assert fast < 1e-3
    assert eco == pytest.approx(1.0, rel=0.01)


@pytest.mark.parametrize("damage", ["empty", "missing", "garbled"])
def test_script_fails_on_bad_economy_file(tmp_path, damage):
    write_sweep(tmp_path / "dc_lin_fast.txt", INPUTS, INPUTS)
    economy = tmp_path / "dc_lin_eco.txt"
    if damage == "empty":
        economy.write_text("")
    elif damage == "garbled":
        write_sweep(economy, INPUTS, INPUTS)
        economy.write_text(economy.read_text().replace("\n", " 0.5\n", 1))

    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "dev_max" not in result.stdout
    assert "dc_lin_eco.txt" in result.stderr
