import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import loop_pm

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "benches" / "loop_pm.py"

# the loop deck's sweep: 50 points a decade, 10 Hz to 1 GHz
FREQUENCIES = np.logspace(1, 9, 401)


def two_pole(frequencies, gain, pole1, pole2):
    s = 1j * frequencies
    return gain / ((1 + s / pole1) * (1 + s / pole2))


def unity_of(function):
    """Unity-gain frequency of a response with one downward crossing, by bisection in log f."""
    low, high = 1.0, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(function(np.array([middle]))[0]) > 1 else (low, middle)
    return math.sqrt(low * high)


def write_gain(path, frequencies, gains):
    path.write_text("".join(f" {f:.10e}  {g.real:.10e}  {g.imag:.10e} \n"
                            for f, g in zip(frequencies, gains)))


def run_script(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True, timeout=60)


# the margin itself

@pytest.mark.parametrize("pole2", [1e6, 3e6, 3e5])
def test_two_pole_loop_gives_its_analytic_margin(pole2):
    def response(f):
        return two_pole(f, 1e4, 100.0, pole2)

    unity = unity_of(response)
    expected_pm = 180.0 - math.degrees(math.atan(unity / 100.0)) - math.degrees(math.atan(unity / pole2))
    pm, ugf = loop_pm.phase_margin(FREQUENCIES, response(FREQUENCIES))
    assert pm == pytest.approx(expected_pm, abs=0.3)
    assert ugf == pytest.approx(unity, rel=0.01)


def test_three_pole_loop_past_minus_180_gives_a_negative_margin():
    # three equal poles at 1 kHz and a gain of 1000: the phase at unity is near -250 deg
    def response(f):
        return 1e3 / (1 + 1j * f / 1e3) ** 3

    unity = unity_of(response)
    expected_pm = 180.0 - 3 * math.degrees(math.atan(unity / 1e3))
    pm, _ = loop_pm.phase_margin(FREQUENCIES, response(FREQUENCIES))
    assert expected_pm < -50
    assert pm == pytest.approx(expected_pm, abs=0.3)


def test_loop_inverted_at_low_frequency_fails():
    # -A0 / ((1 - s/pr)(1 + s/p2)): -180 deg at low frequency, a healthy-looking 89 deg at unity
    def response(f):
        s = 1j * f
        return -1e4 / ((1 - s / 10.0) * (1 + s / 5e6))

    with pytest.raises(loop_pm.LoopError, match="inverted"):
        loop_pm.phase_margin(FREQUENCIES, response(FREQUENCIES))


@pytest.mark.parametrize("gain, pole", [(1e6, 2e6), (1e3, 12.0)],
                         ids=["starts_at_minus_90", "starts_just_inside_the_sign_bound"])
def test_integrator_with_a_pole_gives_its_margin(gain, pole):
    # 1/s-like loop with a second pole: the first phase is near -90, not +270; with the pole
    # at 12 Hz the sweep starts at -129.8 deg, just inside the -135 deg sign bound
    def response(f):
        s = 1j * f
        return gain / (s * (1 + s / pole))

    unity = unity_of(response)
    expected_pm = 90.0 - math.degrees(math.atan(unity / pole))
    pm, _ = loop_pm.phase_margin(FREQUENCIES, response(FREQUENCIES))
    assert pm == pytest.approx(expected_pm, abs=0.3)


@pytest.mark.parametrize("order", ["worse_crossing_last", "worse_crossing_first"])
def test_worst_downward_crossing_is_taken(order):
    # the magnitude falls through 0 dB, rises back above it and falls again; the phase
    # at the two crossings differs, and the worse crossing comes first or last
    frequencies = np.logspace(3, 7, 5)
    magnitudes = np.array([10.0, 0.5, 2.0, 0.5, 0.1])
    phases = np.array([-10.0, -100.0, -110.0, -150.0, -170.0])
    first, second = (0, 1), (2, 3)
    if order == "worse_crossing_first":
        phases = np.array([-10.0, -150.0, -110.0, -100.0, -170.0])
    gains = magnitudes * np.exp(1j * np.radians(phases))

    pm, ugf = loop_pm.phase_margin(frequencies, gains)
    falls = {first: 20 * math.log10(10.0) / (20 * math.log10(10.0) - 20 * math.log10(0.5)),
             second: 20 * math.log10(2.0) / (20 * math.log10(2.0) - 20 * math.log10(0.5))}
    margins = {pair: 180.0 + phases[pair[0]] + fraction * (phases[pair[1]] - phases[pair[0]])
               for pair, fraction in falls.items()}
    worse = min(margins, key=margins.get)
    assert worse == (second if order == "worse_crossing_last" else first)
    assert pm == pytest.approx(margins[worse], abs=1e-6)
    assert ugf == pytest.approx(10 ** (3 + worse[0] + falls[worse]), rel=1e-6)


def test_no_crossing_fails():
    with pytest.raises(loop_pm.LoopError):
        loop_pm.phase_margin(FREQUENCIES, np.full(FREQUENCIES.shape, 5.0 + 0j))


def test_only_an_upward_crossing_fails():
    frequencies = np.array([1e3, 1e4, 1e5])
    with pytest.raises(loop_pm.LoopError):
        loop_pm.phase_margin(frequencies, np.array([0.5, 2.0, 4.0]) + 0j)


# reading wrdata files

def test_reads_wrdata_layout(tmp_path):
    path = tmp_path / "gain.txt"
    path.write_text(" 1.0000000000e+01  2.0000000000e+03 -1.0000000000e+01 \n"
                    " 1.0471285481e+01  1.9990000000e+03 -1.1000000000e+01 \n"
                    " 1.0964781961e+01  1.9980000000e+03 -1.2000000000e+01 \n")
    frequencies, gains = loop_pm.read_gain(path)
    assert list(frequencies) == [10.0, 10.471285481, 10.964781961]
    assert gains[2] == complex(1998.0, -12.0)


@pytest.mark.parametrize("text", [
    "",
    "10 1 0\n20 1 0\n",
    "10 1 0\n20 1\n30 1 0\n",
    "10 1 0\n20 1 abc\n30 1 0\n",
    "10 1 0\n20 nan 0\n30 1 0\n",
    "10 1 0\n20 1 inf\n30 1 0\n",
    "10 1 0\n20 0 0\n30 1 0\n",
    "10 1 0\n20 1 0\n15 1 0\n",
    "0 1 0\n20 1 0\n30 1 0\n",
], ids=["empty", "two_points", "two_columns", "not_a_number", "nan", "infinite", "zero_gain",
        "frequency_restarts", "zero_frequency"])
def test_bad_gain_file_is_refused(tmp_path, text):
    path = tmp_path / "gain.txt"
    path.write_text(text)
    with pytest.raises(loop_pm.LoopError):
        loop_pm.read_gain(path)


# the script as signoff runs it

def test_script_prints_each_level_in_order(tmp_path):
    # a second pole that falls with each level, so the margins must come out falling too
    assert len(loop_pm.GAINS) == 12
    poles = np.logspace(7, 5, len(loop_pm.GAINS))
    for name, pole2 in zip(loop_pm.GAINS, poles):
        write_gain(tmp_path / name, FREQUENCIES, two_pole(FREQUENCIES, 1e4, 100.0, pole2))

    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["pm", "ugf_mhz"] * len(loop_pm.GAINS)
    margins = [float(line.split(" = ")[1]) for line in lines[0::2]]
    assert margins == sorted(margins, reverse=True)
    assert margins[0] > margins[-1] + 20


def test_script_covers_the_turn_on_levels():
    assert loop_pm.GAINS[:3] == ("loop_low.txt", "loop_mid.txt", "loop_high.txt")
    assert loop_pm.GAINS[3:] == tuple(f"loop_{level}.txt" for level in range(1000, 1401, 50))


@pytest.mark.parametrize("damage", ["empty", "missing", "garbled"])
@pytest.mark.parametrize("victim", ["loop_high.txt", "loop_1200.txt"])
def test_script_fails_on_a_bad_file(tmp_path, damage, victim):
    for name in loop_pm.GAINS:
        if name != victim:
            write_gain(tmp_path / name, FREQUENCIES, two_pole(FREQUENCIES, 1e4, 100.0, 1e6))
    bad = tmp_path / victim
    if damage == "empty":
        bad.write_text("")
    elif damage == "garbled":
        write_gain(bad, FREQUENCIES, two_pole(FREQUENCIES, 1e4, 100.0, 1e6))
        bad.write_text(bad.read_text().replace("\n", " 0.5\n", 1))

    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "pm" not in result.stdout
    assert victim in result.stderr


def test_script_fails_without_its_folder():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
