import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path("tests/cases/model")
SOURCES = ["model/punbuf.sv", "model/tb_punbuf.sv"]


def compile_bench(params, folder):
    binary = Path(folder) / (Path(params).stem + ".vvp")
    result = subprocess.run(["iverilog", "-g2012", f'-DPUNBUF_PARAMS="{params}"', "-o", str(binary)] + SOURCES,
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    return binary, result


def run_bench(binary, *plusargs):
    result = subprocess.run(["vvp", "-n", str(binary)] + list(plusargs), cwd=ROOT, capture_output=True, text=True,
                            timeout=600)
    return result, result.stdout + result.stderr


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """One compilation per parameter file, shared by the tests of this module."""
    folder = tmp_path_factory.mktemp("model")
    binaries = {}

    def build(name):
        if name not in binaries:
            binary, result = compile_bench(CASES / f"{name}.svh", folder)
            assert result.returncode == 0, result.stdout + result.stderr
            binaries[name] = binary
        return binaries[name]

    return build


def broken_line(name):
    """Number of the one line, past the title, where a bad case differs from slew.svh."""
    good = (ROOT / CASES / "slew.svh").read_text().splitlines()
    bad = (ROOT / CASES / f"{name}.svh").read_text().splitlines()
    assert len(good) == len(bad)
    differ = [number for number, (a, b) in enumerate(zip(good, bad), start=1) if a != b and number > 1]
    assert len(differ) == 1
    return differ[0]


def last_line(output):
    lines = output.strip().splitlines()
    return lines[-1] if lines else ""


# hand-set files with closed forms

@pytest.mark.parametrize("name", ["slew", "exponential"])
def test_hand_set_file_passes(built, name):
    result, output = run_bench(built(name), f"+check={name}")
    assert result.returncode == 0
    assert last_line(output) == "PASS", output
    assert "MISS" not in output


@pytest.mark.parametrize("name, check, missed", [
    ("slew_swapped", "slew", [r"MISS 1 nF +fast 1 V rise to 0\.5 V", r"MISS 1 nF +fast 1 V fall to 0\.5 V",
                              r"MISS 100 pF +eco 1 V rise to 0\.5 V"]),
    ("slew_halved", "slew", [r"MISS 1 nF +fast 1 V rise to 0\.5 V", r"MISS 100 pF +eco 1 V fall to 0\.5 V"]),
    ("exponential_doubled", "exponential", [r"MISS 1 nF +fast 1000\.0 mV step 1/e ",
                                            r"MISS 100 pF +eco -0\.5 mV step 1/e "]),
    ("tail_swapped", "slew", [r"MISS 1 nF +fast 1 V rise tail 1/e", r"MISS 1 nF +fast 1 V fall tail 1/e",
                              r"MISS 100 pF +eco 1 V fall tail 1/e"]),
    ("tail_doubled", "slew", [r"MISS 1 nF +fast 1 V rise tail 1/e", r"ok +1 nF +fast 1 V fall tail 1/e"]),
])
def test_closed_forms_catch_a_factor_of_two_and_a_swapped_edge(built, name, check, missed):
    _, output = run_bench(built(name), f"+check={check}")
    assert last_line(output) == "FAIL", output
    for pattern in missed:
        assert re.search(pattern, output), pattern


# bad parameter files

def test_missing_file_is_named(tmp_path):
    params = CASES / "missing.svh"
    assert not (ROOT / params).exists()
    _, result = compile_bench(params, tmp_path)
    assert result.returncode != 0
    assert re.search(r"tests/cases/model/missing\.svh not found", result.stdout + result.stderr)


def test_garbled_line_is_named(tmp_path):
    _, result = compile_bench(CASES / "garbled.svh", tmp_path)
    assert result.returncode != 0
    assert re.search(rf"garbled\.svh:{broken_line('garbled')}: ", result.stdout + result.stderr)


def test_negative_time_is_named(built):
    result, output = run_bench(built("negative_time"), "+check=slew")
    assert result.returncode != 0 or "FATAL" in output
    assert re.search(rf"negative_time\.svh:{broken_line('negative_time')}: T_LOOP_UP_FAST must be a positive time",
                     output), output
    assert "PASS" not in output


def test_negative_tail_is_named(built):
    result, output = run_bench(built("negative_tail"), "+check=slew")
    assert result.returncode != 0 or "FATAL" in output
    assert re.search(rf"negative_tail\.svh:{broken_line('negative_tail')}: R_TAIL_DOWN_ECO must be positive", output), output
    assert "PASS" not in output


# Icarus reports these two forms of damage at the wrong line or in the wrong file.

@pytest.mark.xfail(strict=True, reason="iverilog names the line after a bad number")
def test_bad_number_is_named(tmp_path):
    _, result = compile_bench(CASES / "garbled_number.svh", tmp_path)
    assert result.returncode != 0
    assert re.search(rf"garbled_number\.svh:{broken_line('garbled_number')}: ", result.stdout + result.stderr)


@pytest.mark.xfail(strict=True, reason="iverilog names the end of the last source file after an open parenthesis")
def test_open_parenthesis_is_named(tmp_path):
    _, result = compile_bench(CASES / "garbled_parenthesis.svh", tmp_path)
    assert result.returncode != 0
    assert re.search(rf"garbled_parenthesis\.svh:{broken_line('garbled_parenthesis')}: ",
                     result.stdout + result.stderr)


# the bench's own guards

@pytest.mark.parametrize("fault, message", [
    ("mode_x", r"error: .*mode is x at 1\.0"),
    ("mode_z", r"error: .*mode is z at 1\.0"),
    ("vin_nan", r"error: .*vcol is nan at 1\.00"),
])
def test_unknown_mode_or_nan_fails(built, fault, message):
    _, output = run_bench(built("slew"), "+check=slew", f"+inject={fault}")
    assert last_line(output) == "FAIL", output
    assert re.search(message, output, re.IGNORECASE), output


@pytest.mark.parametrize("plusargs", [[], ["+check=slope"]], ids=["no_check", "unknown_check"])
def test_check_must_be_named(built, plusargs):
    _, output = run_bench(built("slew"), *plusargs)
    assert last_line(output) == "FAIL", output
    assert "error:" in output
