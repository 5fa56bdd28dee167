import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import bursts

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "bursts.py"

STEP = 2e-9
TIME = np.arange(0, 8e-6, STEP)


def dac_with_steps(*starts):
    """0.2 V, then a 10 ns edge to the other level at each start."""
    levels = [0.2, 3.1]
    dac = np.full_like(TIME, levels[0])
    for number, start in enumerate(starts):
        low, high = levels[number % 2], levels[(number + 1) % 2]
        ramp = np.clip((TIME - start) / 10e-9, 0.0, 1.0)
        dac = np.where(TIME >= start, low + (high - low) * ramp, dac)
    return dac


def pulse(start, stop, amplitude):
    return np.where((TIME >= start) & (TIME < stop), amplitude, 0.0)


def write_record(path, dac, current):
    path.write_text("".join(f" {t:.10e} {v:.10e} {i:.10e}\n" for t, v, i in zip(TIME, dac, current)))


def run_script(folder, *names):
    return subprocess.run([sys.executable, str(SCRIPT), *names], cwd=ROOT,
                          env={**os.environ, "SIGNOFF_DIR": str(folder)}, capture_output=True, text=True, timeout=60)


# counting

def test_one_burst_after_one_step():
    dac = dac_with_steps(1e-6)
    assert bursts.most_bursts(TIME, dac, pulse(1.05e-6, 1.6e-6, 3e-3)) == 1


def test_opposite_correction_is_a_second_burst():
    dac = dac_with_steps(1e-6)
    current = pulse(1.05e-6, 1.6e-6, 3e-3) + pulse(2.5e-6, 2.6e-6, -1.0e-3)
    assert bursts.most_bursts(TIME, dac, current) == 2


@pytest.mark.parametrize("amplitude, count", [(0.4e-3, 0), (-0.4e-3, 0), (1.0e-3, 1), (-1.0e-3, 1)])
def test_threshold_sits_between_the_class_ab_pair_and_a_weak_boost(amplitude, count):
    dac = dac_with_steps(1e-6)
    assert bursts.most_bursts(TIME, dac, pulse(1.05e-6, 1.3e-6, amplitude)) == count


def test_short_ripple_is_one_burst_and_a_long_gap_is_two():
    dac = dac_with_steps(1e-6)
    ripple = pulse(1.05e-6, 1.3e-6, 3e-3) + pulse(1.31e-6, 1.5e-6, 3e-3)
    gap = pulse(1.05e-6, 1.3e-6, 3e-3) + pulse(1.33e-6, 1.5e-6, 3e-3)
    assert bursts.most_bursts(TIME, dac, ripple) == 1
    assert bursts.most_bursts(TIME, dac, gap) == 2


def test_a_sign_change_starts_a_new_burst_without_a_gap():
    dac = dac_with_steps(1e-6)
    current = pulse(1.05e-6, 1.3e-6, 3e-3) + pulse(1.3e-6, 1.4e-6, -3e-3)
    assert bursts.most_bursts(TIME, dac, current) == 2


@pytest.mark.parametrize("first, second", [(2, 1), (1, 2)])
def test_most_bursts_over_steps_in_both_orders(first, second):
    dac = dac_with_steps(1e-6, 4e-6)
    current = np.zeros_like(TIME)
    for step_start, count in ((1e-6, first), (4e-6, second)):
        for number in range(count):
            start = step_start + 0.1e-6 + number * 0.5e-6
            current += pulse(start, start + 0.2e-6, 3e-3 * (-1) ** number)
    assert bursts.most_bursts(TIME, dac, current) == 2


def test_bursts_before_the_first_step_are_not_counted():
    dac = dac_with_steps(4e-6)
    current = pulse(0.5e-6, 0.6e-6, 3e-3) + pulse(1.5e-6, 1.6e-6, -3e-3) + pulse(4.1e-6, 4.5e-6, -3e-3)
    assert bursts.most_bursts(TIME, dac, current) == 1


# the script

def test_script_prints_the_most_over_files_in_both_orders(tmp_path):
    dac = dac_with_steps(1e-6)
    write_record(tmp_path / "one.txt", dac, pulse(1.05e-6, 1.6e-6, 3e-3))
    write_record(tmp_path / "two.txt", dac, pulse(1.05e-6, 1.6e-6, 3e-3) + pulse(2.5e-6, 2.6e-6, -1e-3))
    for names in (("one.txt", "two.txt"), ("two.txt", "one.txt")):
        result = run_script(tmp_path, *names)
        assert result.returncode == 0, result.stderr
        assert result.stdout.strip() == "bursts = 2"


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path, "absent.txt")
    assert result.returncode == 1
    assert "cannot read" in result.stderr
    assert "bursts =" not in result.stdout


def test_garbled_line_fails(tmp_path):
    dac = dac_with_steps(1e-6)
    write_record(tmp_path / "one.txt", dac, pulse(1.05e-6, 1.6e-6, 3e-3))
    lines = (tmp_path / "one.txt").read_text().splitlines()
    lines[100] = " 2.0e-07 0.2 nan"
    (tmp_path / "one.txt").write_text("\n".join(lines) + "\n")
    result = run_script(tmp_path, "one.txt")
    assert result.returncode == 1
    assert "bursts =" not in result.stdout


def test_record_without_a_step_fails(tmp_path):
    write_record(tmp_path / "flat.txt", np.full_like(TIME, 1.65), pulse(1.05e-6, 1.6e-6, 3e-3))
    result = run_script(tmp_path, "flat.txt")
    assert result.returncode == 1
    assert "no input step" in result.stderr


def test_no_file_named_fails(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode == 1
