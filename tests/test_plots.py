import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402
import characterise  # noqa: E402
import dc_lin  # noqa: E402

CASES = ROOT / "tests" / "cases" / "plots"
MODEL_CASES = ROOT / "tests" / "cases" / "model"


def dac_record(levels, window=8e-6, edge=10e-9, points=2000):
    """A settle bench's DAC: each level held for a window, joined by edges."""
    times, values = [0.0], [levels[0]]
    for index, level in enumerate(levels[1:], start=1):
        times += [index * window, index * window + edge]
        values += [levels[index - 1], level]
    times.append(len(levels) * window)
    values.append(levels[-1])
    grid = np.linspace(0.0, len(levels) * window, points)
    grid = np.union1d(grid, times)
    return grid, np.interp(grid, times, values)


def write_log(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# run.log figures

def test_reads_every_figure_in_order():
    values = plots.read_figures(CASES / "idle_run.log", "iq_fast")
    assert values == [13.95701, 13.83607, 13.73358, 13.76771, 13.71657]


def test_reads_a_measure_with_its_window():
    values = plots.read_figures(CASES / "idle_run.log", "supply_eco")
    assert values[0] == pytest.approx(-6.102068e-06)
    assert len(values) == 5


def test_a_name_is_not_a_prefix_of_another(tmp_path):
    log = write_log(tmp_path / "run.log", "iq_fast_max = 99\niq_fast = 12.5\n")
    assert plots.read_figures(log, "iq_fast") == [12.5]


def test_missing_figure_fails():
    with pytest.raises(plots.DatasheetError, match="no t_step"):
        plots.read_figures(CASES / "idle_run.log", "t_step")


def test_garbled_figure_fails(tmp_path):
    log = write_log(tmp_path / "run.log", "iq_fast = 1.39e+01\niq_fast = 1.3x7e+01\n")
    with pytest.raises(plots.DatasheetError, match="not a number"):
        plots.read_figures(log, "iq_fast")


def test_missing_log_fails(tmp_path):
    with pytest.raises(plots.DatasheetError, match="cannot read"):
        plots.read_figures(tmp_path / "run.log", "iq_fast")


# settle waveform

def write_wave(path, times, columns, dac, dac_times=None):
    dac_times = times if dac_times is None else dac_times
    path.write_text("".join(f" {t:.10e}  {c:.10e}  {s:.10e}  {d:.10e} \n"
                            for t, c, s, d in zip(times, columns, dac_times, dac)))


def test_reads_the_wave_columns(tmp_path):
    times = np.array([0.0, 1e-9, 2e-9])
    write_wave(tmp_path / "wave.txt", times, [0.2, 0.25, 0.3], [0.2, 3.1, 3.1])
    read_times, columns, dac = plots.read_wave(tmp_path / "wave.txt")
    assert list(read_times) == list(times)
    assert list(columns) == [0.2, 0.25, 0.3]
    assert list(dac) == [0.2, 3.1, 3.1]


def test_wave_with_two_time_columns_apart_fails(tmp_path):
    times = np.array([0.0, 1e-9, 2e-9])
    write_wave(tmp_path / "wave.txt", times, [0.2, 0.25, 0.3], [0.2, 3.1, 3.1],
               dac_times=times * 2)
    with pytest.raises(plots.DatasheetError, match="time columns differ"):
        plots.read_wave(tmp_path / "wave.txt")


def test_wave_with_a_missing_column_fails(tmp_path):
    (tmp_path / "wave.txt").write_text(" 0 0.2 0.2\n 1e-9 0.25 3.1\n")
    with pytest.raises(characterise.CharacterisationError, match="expected 4 columns"):
        plots.read_wave(tmp_path / "wave.txt")


def test_missing_wave_fails(tmp_path):
    with pytest.raises(OSError):
        plots.read_wave(tmp_path / "wave.txt")


# steps of the DAC

def test_finds_a_rise_and_a_fall():
    times, dac = dac_record([0.2, 3.1, 0.2])
    steps = plots.find_steps(times, dac)
    assert len(steps) == 2
    (rise_start, rise_end, rise_from, rise_to), (fall_start, fall_end, fall_from, fall_to) = steps
    assert (rise_start, rise_end) == pytest.approx((8e-6, 8.01e-6))
    assert (rise_from, rise_to) == pytest.approx((0.2, 3.1))
    assert (fall_start, fall_end) == pytest.approx((16e-6, 16.01e-6))
    assert (fall_from, fall_to) == pytest.approx((3.1, 0.2))


def test_a_move_under_a_millivolt_is_no_step():
    times, dac = dac_record([1.65, 1.6505, 1.75])
    steps = plots.find_steps(times, dac)
    assert len(steps) == 1
    assert steps[0][2:] == pytest.approx((1.6505, 1.75))


def test_each_window_ends_10_ns_before_the_next_edge():
    times, dac = dac_record([0.2, 3.1, 0.2])
    ends = [stop for _, stop in plots.windows(times, dac)]
    assert ends == pytest.approx([16e-6 - 10e-9, 24e-6 - 10e-9])


def test_a_dac_that_never_steps_fails():
    times, dac = dac_record([1.65])
    with pytest.raises(plots.DatasheetError, match="never steps"):
        plots.windows(times, dac)


def exponential_column(times, dac, tau):
    """A column that settles on each DAC level with one time constant."""
    column = np.empty_like(dac)
    column[0] = dac[0]
    for k in range(1, len(times)):
        share = math.exp(-(times[k] - times[k - 1]) / tau)
        column[k] = dac[k] + (column[k - 1] - dac[k]) * share
    return column


@pytest.mark.parametrize("levels", [[0.2, 3.1], [3.1, 0.2]], ids=["rise", "fall"])
def test_settle_time_of_an_exponential(levels):
    tau = 0.5e-6
    times, dac = dac_record(levels, points=40001)
    column = exponential_column(times, dac, tau)
    (step, stop), = plots.windows(times, dac)
    expected = tau * math.log(2.9 / 3e-3)
    assert plots.settle_time(times, column, step, stop) == pytest.approx(expected, rel=2e-3)


def test_settle_time_needs_the_record_to_reach_the_window_end():
    times, dac = dac_record([0.2, 3.1])
    column = exponential_column(times, dac, 0.5e-6)
    (step, stop), = plots.windows(times, dac)
    with pytest.raises(plots.DatasheetError, match="record ends"):
        plots.settle_time(times[times < 12e-6], column[times < 12e-6], step, stop)


def test_step_response_counts_from_the_edge_middle_and_ends_at_zero():
    times, dac = dac_record([0.2, 3.1], points=8001)
    column = exponential_column(times, dac, 0.5e-6)
    (step, stop), = plots.windows(times, dac)
    after, columns, error = plots.step_response(times, column, step, stop)
    assert after[0] >= 0.0 and after[0] < 5e-9
    assert after[-1] == pytest.approx(stop - 8.005e-6, abs=3e-9)
    assert error[-1] == pytest.approx(0.0, abs=1e-6)
    # a rising column is below its final value, so the error starts negative
    assert error[0] == pytest.approx(-2.9, abs=0.05)


# settle_steps levels

def test_levels_of_the_settle_steps_bench():
    levels = plots.step_levels(plots.STEPS_INCLUDE.read_text(), 3.3)
    assert levels == pytest.approx([3.1, 1.65, 0.2, 1.65, 3.1, 1.6, 1.7, 1.6])


def test_levels_follow_vdd():
    levels = plots.step_levels(plots.STEPS_INCLUDE.read_text(), 3.0)
    assert levels == pytest.approx([2.8, 1.5, 0.2, 1.5, 2.8, 1.45, 1.55, 1.45])


@pytest.mark.parametrize("expression, value", [("{vdd/2-50m}", 1.6), ("10n", 1e-8),
                                               ("{2*window+edge}", 16.01e-6), ("0.2", 0.2),
                                               ("{vdd-0.2}", 3.1)])
def test_evaluates_param_expressions(expression, value):
    names = {"vdd": 3.3, "window": 8e-6, "edge": 10e-9}
    assert plots.evaluate(expression, names) == pytest.approx(value)


@pytest.mark.parametrize("expression", ["{__import__('os')}", "{top}", "{vdd/}"])
def test_refuses_other_expressions(expression):
    with pytest.raises(plots.DatasheetError):
        plots.evaluate(expression, {"vdd": 3.3})


def test_pwl_with_an_odd_token_count_fails():
    deck = ".param low=0.2 high=1\nVdac_1n dac 0 PWL(0 {low} 1u {low} 1.01u)\n"
    with pytest.raises(plots.DatasheetError, match="pairs"):
        plots.step_levels(deck, 3.3)


def test_missing_source_fails():
    with pytest.raises(plots.DatasheetError, match="no source"):
        plots.step_levels(".param low=0.2\nVdac dac 0 PWL(0 {low} 1u {low})\n", 3.3)


def steps_log(path, values):
    return write_log(path, "".join(f"t_step = {value:.10e}\nend_err = 0.01\n"
                                   for value in values))


def test_settle_steps_points_pair_sizes_and_loads(tmp_path):
    folder = tmp_path / "settle_steps_fast" / "spec" / "settle_steps_fast" / "tt"
    steps_log(folder / "run.log", [float(k) for k in range(1, 15)])
    points = plots.steps_points(tmp_path, "fast", 3.3)
    sizes = [1.45, 1.45, 1.45, 1.45, 1.5, 0.1, 0.1]
    rising = [False, False, True, True, False, True, False]
    assert [p[0] for p in points["1n"]] == pytest.approx(sizes)
    assert [p[1] for p in points["1n"]] == rising
    assert [p[2] for p in points["1n"]] == [1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0]
    assert [p[2] for p in points["100p"]] == [8.0, 9.0, 10.0, 11.0, 12.0, 13.0, 14.0]


def test_settle_steps_with_a_missing_step_fails(tmp_path):
    folder = tmp_path / "settle_steps_eco" / "spec" / "settle_steps_eco" / "tt"
    steps_log(folder / "run.log", [1.0] * 13)
    with pytest.raises(plots.DatasheetError, match="13 t_step values"):
        plots.steps_points(tmp_path, "eco", 3.3)


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(plots.DatasheetError, match="no such run"):
        plots.steps_points(tmp_path, "fast", 3.3)


# model steps

@pytest.mark.parametrize("size, rising, start, end", [
    (0.01, True, 1.65, 1.66), (1.45, False, 1.65, 0.2), (2.0, True, 0.2, 2.2),
    (2.0, False, 3.1, 1.1), (2.9, False, 3.1, 0.2)])
def test_step_plan(size, rising, start, end):
    assert plots.step_plan(size, rising, 3.3) == pytest.approx((start, end))


def test_step_beyond_the_range_fails():
    with pytest.raises(plots.DatasheetError, match="leaves the range"):
        plots.step_plan(3.0, True, 3.3)


def test_model_step_settles_with_each_mode_time_constant(tmp_path):
    # 1 kohm (fast) and 3 kohm (economy) into 1 nF, with no boost
    params = MODEL_CASES / "exponential.svh"
    fast = plots.model_step(params, tmp_path, "fast", 0.1, True, 3.3)
    eco = plots.model_step(params, tmp_path, "eco", 0.1, False, 3.3)
    assert fast == pytest.approx(1e-6 * math.log(0.1 / 3e-3), rel=0.01)
    # the economy window ends 5 time constants in, so its final value is 0.67 mV short
    assert eco == pytest.approx(-3e-6 * math.log(3e-3 / 0.1 + math.exp(-5.0)), rel=0.01)


# DC linearity

def test_deviation_curve_matches_the_bench_figure():
    inputs = np.arange(0.15, 3.15, 0.01)
    columns = 0.999 * inputs + 0.002 + 1e-3 * np.sin(inputs * 3.0)
    curve = plots.deviation_curve(inputs, columns)
    assert np.max(np.abs(curve)) == pytest.approx(dc_lin.deviation_mv(inputs, columns), rel=1e-9)


def test_deviation_curve_keeps_the_sign_of_a_bump():
    inputs = np.linspace(0.15, 3.15, 301)
    columns = inputs.copy()
    columns[150] += 2e-3
    curve = plots.deviation_curve(inputs, columns)
    assert int(np.argmax(curve)) == 150
    assert curve[150] == pytest.approx(2.0 * (1 - 1 / len(inputs)), rel=0.01)
    assert curve[0] < 0.0


# offset samples

def offset_logs(folder, count, skip=None, drop=None):
    for sample in range(1, count + 1):
        if sample == skip:
            continue
        lines = [f"{name} = {sample + index / 10:.4e}"
                 for index, name in enumerate(plots.OFFSET_NAMES) if name != drop]
        write_log(folder / f"tt_sample_{sample}" / "run.log", "\n".join(lines) + "\n")


def test_offsets_in_sample_order(tmp_path):
    offset_logs(tmp_path, 12)
    offsets = plots.read_offsets(tmp_path)
    assert offsets["vos_fast_low"] == pytest.approx(list(range(1, 13)))
    assert offsets["vos_eco_high"] == pytest.approx([k + 0.5 for k in range(1, 13)])


def test_a_missing_sample_fails(tmp_path):
    offset_logs(tmp_path, 5, skip=3)
    with pytest.raises(plots.DatasheetError, match="not 1 to 4"):
        plots.read_offsets(tmp_path)


def test_a_sample_without_a_figure_fails(tmp_path):
    offset_logs(tmp_path, 3, drop="vos_eco_mid")
    with pytest.raises(plots.DatasheetError, match="no vos_eco_mid"):
        plots.read_offsets(tmp_path)


def test_no_samples_fails(tmp_path):
    with pytest.raises(plots.DatasheetError, match="no mismatch samples"):
        plots.read_offsets(tmp_path)


def test_three_sigma_uses_the_sample_deviation():
    # sample deviation 1.5811, where the population's would be 1.4142
    assert plots.three_sigma([1.0, 2.0, 3.0, 4.0, 5.0]) == pytest.approx((-1.7434, 7.7434),
                                                                         abs=1e-4)


def test_three_sigma_of_one_sample_fails():
    with pytest.raises(plots.DatasheetError):
        plots.three_sigma([1.0])


# idle current

def test_idle_by_corner_and_mode(tmp_path):
    for corner in plots.IQ_CORNERS:
        write_log(tmp_path / corner / "run.log", (CASES / "idle_run.log").read_text())
    idle = plots.read_idle(tmp_path)
    assert idle["ss_hot"]["fast"][0] == pytest.approx(13.95701)
    assert idle["ff_hot"]["eco"] == pytest.approx([6.102068, 6.008193, 5.86289, 5.802738,
                                                   5.774073])


def test_idle_with_four_levels_fails(tmp_path):
    text = (CASES / "idle_run.log").read_text().replace("iq_eco = 5.7740730000e+00\n", "")
    for corner in plots.IQ_CORNERS:
        write_log(tmp_path / corner / "run.log", text)
    with pytest.raises(plots.DatasheetError, match="4 values of iq_eco"):
        plots.read_idle(tmp_path)


def test_idle_with_a_corner_missing_fails(tmp_path):
    for corner in plots.IQ_CORNERS[:-1]:
        write_log(tmp_path / corner / "run.log", (CASES / "idle_run.log").read_text())
    with pytest.raises(plots.DatasheetError, match="cannot read"):
        plots.read_idle(tmp_path)


# loop runs

def loop_folders(runs, names):
    for name in names:
        (runs / "loop" / "spec" / "loop" / name).mkdir(parents=True)


def test_finds_the_fast_loop_run(tmp_path):
    loop_folders(tmp_path, ["tt_cload_1n_fast_0.0", "tt_cload_1n_fast_1.0",
                            "tt_cload_100p_fast_1"])
    assert plots.loop_run(tmp_path, "1n").name == "tt_cload_1n_fast_1.0"
    assert plots.loop_run(tmp_path, "100p").name == "tt_cload_100p_fast_1"


@pytest.mark.parametrize("names", [["tt_cload_1n_fast_0.0"],
                                   ["tt_cload_1n_fast_1", "tt_cload_1n_fast_1.0"]],
                         ids=["none", "two"])
def test_loop_run_must_be_unique(tmp_path, names):
    loop_folders(tmp_path, names)
    with pytest.raises(plots.DatasheetError, match="expected one"):
        plots.loop_run(tmp_path, "1n")


# the table of figures

@pytest.mark.parametrize("where, corner", [("tt sample 3", "tt"),
                                           ("tt, 3sigma of 30 samples", "tt"),
                                           ("ss_hot cload=100p fast=1", "ss_hot"),
                                           ("ff_hot", "ff_hot")])
def test_corner_of_a_place(where, corner):
    assert plots.corner_of(where, plots.TABLE_CORNERS) == corner


def test_unknown_corner_fails():
    with pytest.raises(plots.DatasheetError, match="unknown corner"):
        plots.corner_of("tt_cold", plots.TABLE_CORNERS)


@pytest.mark.parametrize("values", [[1.2, 3.0, 2.0], [3.0, 2.0, 1.2]], ids=["up", "down"])
def test_worst_under_a_maximum_is_the_largest(values):
    assert plots.worst(values, maximum=2.5) == 3.0


@pytest.mark.parametrize("values", [[51.2, 48.3], [48.3, 51.2]], ids=["up", "down"])
def test_worst_over_a_minimum_is_the_smallest(values):
    assert plots.worst(values, minimum=45.0) == 48.3


@pytest.mark.parametrize("values", [[-12.5, 11.5], [11.5, -12.5]], ids=["low_first", "low_last"])
def test_worst_between_limits_is_the_nearest_to_either(values):
    assert plots.worst(values, minimum=-12.0, maximum=12.0) == -12.5


@pytest.mark.parametrize("values", [[2.1, 9.5], [9.5, 2.1]], ids=["up", "down"])
def test_worst_between_uneven_limits(values):
    # 2.1 is 0.1 over the minimum, 9.5 is 0.5 under the maximum
    assert plots.worst(values, minimum=2.0, maximum=10.0) == 2.1


def test_worst_without_limits_fails():
    with pytest.raises(plots.DatasheetError):
        plots.worst([1.0])


def test_limit_text():
    specs, _ = plots.read_limits(CASES / "config.toml")
    texts = {spec["name"]: plots.limit_text(spec) for spec in specs}
    assert texts["settle_rise"] == "at most 2.5 us"
    assert texts["settle_rise_stretch"] == "at most 1.5 us, stretch"
    assert texts["offset_low"] == "-12 to 12 mV, 30 samples (3sigma)"
    assert texts["stability"] == "at least 45 deg"


def test_reads_limits_and_included_rows_in_order():
    specs, corners = plots.read_limits(CASES / "config.toml")
    assert [spec["name"] for spec in specs] == ["settle_rise", "settle_rise_stretch", "iq_fast",
                                                "offset_low", "stability", "model_agreement"]
    assert [corner["name"] for corner in corners] == plots.TABLE_CORNERS


def test_known_values_give_the_known_table(tmp_path):
    out = tmp_path / "table.rst"
    plots.write_table("tests/cases/plots/values.csv", CASES / "config.toml", out)
    assert out.read_text() == (CASES / "expected_table.rst").read_text()


def test_table_rows_take_the_worst_at_each_corner():
    specs, corners = plots.read_limits(CASES / "config.toml")
    figures, netlists = plots.read_values(CASES / "values.csv", plots.TABLE_CORNERS)
    rows = {row[0]: row[1:] for row in plots.table_rows(specs, figures, plots.TABLE_CORNERS)}
    assert netlists == {"configured"}
    assert rows["settle_rise"] == ["at most 2.5 us", "1.7", "2.1", "2.6", "0.9"]
    assert rows["iq_fast"] == ["at most 16 uA", "14.2", "", "", ""]
    assert rows["offset_low"][1:] == ["-12.5", "", "", ""]
    assert rows["stability"][1:] == ["51.2", "48.3", "53.4", "48.6"]
    assert rows["model_agreement"][1:] == ["no figure"] * 4


def test_values_for_an_unknown_row_fail(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text((CASES / "values.csv").read_text() + "settle_fall,tt,1.0,us,configured\n")
    specs, _ = plots.read_limits(CASES / "config.toml")
    figures, _ = plots.read_values(values, plots.TABLE_CORNERS)
    with pytest.raises(plots.DatasheetError, match="settle_fall"):
        plots.table_rows(specs, figures, plots.TABLE_CORNERS)


@pytest.mark.parametrize("line, message", [
    ("settle_rise,tt,1.x,us,configured", "not a number"),
    ("settle_rise,tt,1.0,us", "4 fields"),
    ("settle_rise,tt,nan,us,configured", "not finite"),
    ("settle_rise,typical,1.0,us,configured", "unknown corner")])
def test_garbled_values_fail(tmp_path, line, message):
    values = tmp_path / "values.csv"
    values.write_text((CASES / "values.csv").read_text() + line + "\n")
    with pytest.raises(plots.DatasheetError, match=message):
        plots.read_values(values, plots.TABLE_CORNERS)


def test_values_with_another_header_fail(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text((CASES / "values.csv").read_text().replace("where,", "place,", 1))
    with pytest.raises(plots.DatasheetError, match="header"):
        plots.read_values(values, plots.TABLE_CORNERS)


def test_missing_values_fail(tmp_path):
    with pytest.raises(plots.DatasheetError, match="cannot read"):
        plots.read_values(tmp_path / "values.csv", plots.TABLE_CORNERS)


# the command

def run_plots(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_missing_runs_fail(tmp_path):
    result = run_plots("--runs", str(tmp_path / "runs"), "--out", str(tmp_path))
    assert result.returncode == 1
    assert "no such run" in result.stderr
    assert not list(tmp_path.glob("*.png"))


def test_table_alone_from_the_command(tmp_path):
    result = run_plots("--table-only", "--values", "tests/cases/plots/values.csv",
                       "--config", str(CASES / "config.toml"), "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "datasheet_table.rst").read_text() == \
        (CASES / "expected_table.rst").read_text()
    assert "model_agreement has no figure" in result.stdout


def test_table_alone_needs_values(tmp_path):
    result = run_plots("--table-only", "--out", str(tmp_path))
    assert result.returncode == 1
    assert "needs --values" in result.stderr


def test_model_steps_time_each_step_of_a_sequence(tmp_path):
    """No boost and R_LIN of 1 kohm: each step settles at tau ln(step / 3 mV), up and down."""
    params = MODEL_CASES / "exponential.svh"
    levels = [1.6, 1.7, 1.65]
    found = plots.model_steps(params, tmp_path, "fast", levels, "1n")
    tau = 1e-6
    assert found[0] == pytest.approx(tau * math.log(0.1 / 3e-3), rel=0.02)
    assert found[1] == pytest.approx(tau * math.log(0.05 / 3e-3), rel=0.02)
    slower = plots.model_steps(params, tmp_path, "fast", levels, "100p")
    assert slower[0] == pytest.approx(0.1 * found[0], rel=0.05)
