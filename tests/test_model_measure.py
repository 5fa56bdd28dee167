import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import characterise  # noqa: E402
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"


def exponential(tau, start, stop, count, rising=True, level=1.0):
    times = [start + (stop - start) * k / (count - 1) for k in range(count)]
    values = [level * (1.0 - math.exp(-(t - start) / tau)) for t in times]
    if not rising:
        values = [level - v for v in values]
    return times, values


# settling time

def test_settling_time_of_an_exponential():
    tau = 1e-6
    times, values = exponential(tau, 0.0, 20e-6, 20001)
    final = values[-1]
    expected = tau * math.log(final / 3e-3)
    found = measure.settling_time(times, values, 0.0, 20e-6, 3e-3)
    assert found == pytest.approx(expected, rel=1e-3)


def test_settling_time_falls_as_a_rise_does():
    tau = 0.5e-6
    times, rising = exponential(tau, 0.0, 10e-6, 10001)
    _, falling = exponential(tau, 0.0, 10e-6, 10001, rising=False)
    up = measure.settling_time(times, rising, 0.0, 10e-6, 3e-3)
    down = measure.settling_time(times, falling, 0.0, 10e-6, 3e-3)
    assert up == pytest.approx(down, rel=1e-6)
    assert up == pytest.approx(tau * math.log(1.0 / 3e-3), rel=1e-2)


def test_settling_time_counts_from_the_start_given():
    times, values = exponential(1e-6, 1e-6, 21e-6, 20001)
    found = measure.settling_time(times, values, 1e-6, 21e-6, 3e-3)
    assert found == pytest.approx(1e-6 * math.log(values[-1] / 3e-3), rel=1e-3)


def test_settling_time_takes_the_last_exit():
    times = [k * 1e-8 for k in range(301)]
    values = [1.0] * 301
    values[200] = 1.01
    found = measure.settling_time(times, values, 0.0, 3e-6, 3e-3)
    assert 2.0e-6 < found < 2.01e-6


def test_settling_time_of_a_ramp_ends_near_the_window_end():
    times = [k * 1e-8 for k in range(101)]
    values = [1e4 * t for t in times]
    found = measure.settling_time(times, values, 0.0, 1e-6, 3e-3)
    assert found == pytest.approx(1e-6 - 3e-3 / 1e4, rel=1e-6)


def test_settling_time_rejects_a_nan():
    times, values = exponential(1e-6, 0.0, 10e-6, 101)
    values[50] = float("nan")
    with pytest.raises(measure.MeasureError):
        measure.settling_time(times, values, 0.0, 10e-6, 3e-3)


def test_settling_time_rejects_time_that_does_not_rise():
    times, values = exponential(1e-6, 0.0, 10e-6, 101)
    times[40] = times[39]
    with pytest.raises(measure.MeasureError):
        measure.settling_time(times, values, 0.0, 10e-6, 3e-3)


# crossings, slope and time constant

def test_first_crossing_tells_the_edges_apart():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.0, 2.0, 1.0, 0.0]
    assert measure.first_crossing(times, values, 1.5, 0.0, rising=True) == pytest.approx(1.5)
    assert measure.first_crossing(times, values, 1.5, 0.0, rising=False) == pytest.approx(2.5)


def test_first_crossing_missing_fails():
    with pytest.raises(measure.MeasureError):
        measure.first_crossing([0.0, 1.0, 2.0], [0.0, 0.5, 0.7], 1.0, 0.0, rising=True)


def test_slope_has_its_sign_and_size():
    times = [k * 1e-9 for k in range(11)]
    assert measure.slope(times, [2e6 * t for t in times], 0.0, 1e-8) == pytest.approx(2e6)
    assert measure.slope(times, [-3e6 * t for t in times], 0.0, 1e-8) == pytest.approx(-3e6)


def test_time_constant_of_a_decay():
    times, values = exponential(0.7e-6, 0.0, 5e-6, 5001)
    errors = [1.0 - v for v in values]
    assert measure.time_constant(times, errors, 0.6, 0.15) == pytest.approx(0.7e-6, rel=1e-3)


def test_time_constant_of_a_negative_decay():
    times, values = exponential(2e-6, 0.0, 10e-6, 5001)
    errors = [-(1.0 - v) for v in values]
    assert measure.time_constant(times, errors, 0.6, 0.15) == pytest.approx(2e-6, rel=1e-3)


def test_time_constant_of_a_rise_fails():
    times = [k * 1e-8 for k in range(100)]
    with pytest.raises(measure.MeasureError):
        measure.time_constant(times, [1.0 + t * 1e6 for t in times], 0.6, 0.15)


# tail after a release

def test_tail_time_constant_of_an_exponential_both_ways():
    tau = 0.2e-6
    for rising in (True, False):
        times, values = exponential(tau, 0.0, 4e-6, 40001, rising=rising)
        found = measure.tail_time_constant(times, values, 0.0, 0.3e-6, 4e-6, 3e-3)
        assert found == pytest.approx(tau, rel=1e-3)


def test_tail_time_constant_of_a_slew_then_a_plateau():
    # 0.5 V/us to 0.1 V short at 1 us, standing until 2 us, then in at once: one exponential
    # from 0.1 V to 3 mV in 1 us has 1 us / ln(100 / 3)
    times = [k * 1e-9 for k in range(4001)]
    values = [min(0.5e6 * t, 0.5) if t < 2e-6 else 0.6 for t in times]
    found = measure.tail_time_constant(times, values, 0.0, 1e-6, 4e-6, 3e-3)
    assert found == pytest.approx(1e-6 / math.log(0.1 / 3e-3), rel=2e-3)


def test_tail_time_constant_inside_the_band_fails():
    times, values = exponential(0.2e-6, 0.0, 4e-6, 4001)
    with pytest.raises(measure.MeasureError):
        measure.tail_time_constant(times, values, 0.0, 3e-6, 4e-6, 3e-3)


def test_next_tail_steps_towards_the_wanted_time():
    assert characterise.next_tail([(100.0, 1.0e-6)], 1.2e-6) == pytest.approx(125.0)
    assert characterise.next_tail([(100.0, 1.0e-6)], 0.8e-6) == pytest.approx(80.0)
    assert characterise.next_tail([(100.0, 1.0e-6), (125.0, 1.5e-6)], 1.2e-6) == pytest.approx(110.0)
    assert characterise.next_tail([(125.0, 1.5e-6), (100.0, 1.0e-6)], 1.2e-6) == pytest.approx(110.0)


def fit_with(monkeypatch, settling):
    """fit_tails on a model whose large-step settling is settling(resistance, direction)."""
    modes = {mode: {"r_tail_up": 100.0, "r_tail_down": 100.0,
                    "large_settling": {"up": 1.0e-6, "down": 0.8e-6}} for mode in ("fast", "eco")}
    monkeypatch.setattr(characterise, "write_params", lambda *arguments: None)
    monkeypatch.setattr(characterise, "model_large_steps", lambda path, folder, mode, vdd: {
        direction: settling(modes[mode][f"r_tail_{direction}"], direction) for direction in ("up", "down")})
    characterise.fit_tails("params.svh", "tt", 3.3, modes, ".")
    return modes


def test_fit_tails_finds_the_resistance_of_each_direction(monkeypatch):
    # settling 0.2 us plus 4 R CLOAD, so 200 ohm up and 150 ohm down
    modes = fit_with(monkeypatch, lambda resistance, direction: 0.2e-6 + 4.0 * resistance * 1e-9)
    for mode in ("fast", "eco"):
        assert modes[mode]["r_tail_up"] == pytest.approx(200.0, rel=3e-3)
        assert modes[mode]["r_tail_down"] == pytest.approx(150.0, rel=3e-3)


def test_fit_tails_that_cannot_reach_fails(monkeypatch):
    with pytest.raises(characterise.CharacterisationError, match="tail fit"):
        fit_with(monkeypatch, lambda resistance, direction: 2.0e-6)


def test_line_fit_and_a_single_abscissa():
    assert measure.line_fit([0.0, 1.0, 2.0], [1.0, 3.0, 5.0]) == pytest.approx((2.0, 1.0))
    with pytest.raises(measure.MeasureError):
        measure.line_fit([1.0, 1.0], [0.0, 1.0])


def test_percent_error_both_ways():
    assert measure.percent_error(1.1, 1.0) == pytest.approx(10.0)
    assert measure.percent_error(0.9, 1.0) == pytest.approx(10.0)
    assert measure.percent_error(2.0, 1.0) == pytest.approx(100.0)
    with pytest.raises(measure.MeasureError):
        measure.percent_error(1.0, 0.0)


def test_value_at_outside_fails():
    with pytest.raises(measure.MeasureError):
        measure.value_at([0.0, 1.0], [0.0, 1.0], 1.5)


def test_values_at_interpolates_at_the_ends_and_on_points():
    times = [0.0, 1.0, 3.0, 4.0]
    values = [0.0, 2.0, 6.0, 5.0]
    found = measure.values_at(times, values, [0.0, 0.5, 1.0, 2.0, 3.5, 4.0])
    assert found == pytest.approx([0.0, 1.0, 2.0, 4.0, 5.5, 5.0])
    assert measure.value_at(times, values, 2.0) == found[3]


# parameter files and their drift

def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


BASE = ["`PB_POSITIVE(VDD, 3.3)", "`PB_TABLE_SIZE(2, 2)", "`PB_POSITIVE(R_LIN_FAST, 800)",
        "`PB_TIME(T_HOLD_FAST, 5e-07)", "`PB_VALUE(VOS_FAST, -2e-05)",
        "`PB_DRIVE(UP_FAST, 0, 0.05, 0.009, 0.0003)", "`PB_DRIVE(UP_FAST, 1, 3.25, 0.001, 2e-05)"]


def test_drift_of_the_same_file_is_zero(tmp_path):
    first = characterise.read_params(write(tmp_path / "a.svh", BASE))
    assert characterise.drift_percent(first, first) == 0.0


def test_drift_takes_the_worst_in_either_order(tmp_path):
    committed = characterise.read_params(write(tmp_path / "a.svh", BASE))
    fresh = dict(committed)
    fresh["R_LIN_FAST"] = 800 * 1.03
    fresh["T_HOLD_FAST"] = 5e-07 * 1.07
    assert characterise.drift_percent(fresh, committed) == pytest.approx(7.0)
    fresh["R_LIN_FAST"] = 800 * 1.07
    fresh["T_HOLD_FAST"] = 5e-07 * 1.03
    assert characterise.drift_percent(fresh, committed) == pytest.approx(7.0)


def test_drift_of_a_small_offset_is_taken_against_a_millivolt(tmp_path):
    committed = characterise.read_params(write(tmp_path / "a.svh", BASE))
    fresh = dict(committed)
    fresh["VOS_FAST"] = -2e-05 + 1e-04
    assert characterise.drift_percent(fresh, committed) == pytest.approx(10.0)


def test_drift_of_a_table_current(tmp_path):
    committed = characterise.read_params(write(tmp_path / "a.svh", BASE))
    fresh = dict(committed)
    fresh["DRIVE.UP_FAST.0.1"] = 0.009 * 0.5
    assert characterise.drift_percent(fresh, committed) == pytest.approx(50.0)


def test_drift_with_a_missing_parameter_fails(tmp_path):
    committed = characterise.read_params(write(tmp_path / "a.svh", BASE))
    fresh = characterise.read_params(write(tmp_path / "b.svh", BASE[:-1]))
    with pytest.raises(characterise.CharacterisationError):
        characterise.drift_percent(fresh, committed)


def test_a_garbled_parameter_line_fails(tmp_path):
    with pytest.raises(characterise.CharacterisationError, match=r"b\.svh:3"):
        characterise.read_params(write(tmp_path / "b.svh", BASE[:2] + ["`PB_POSITIVE(R_LIN"]))


def test_a_missing_parameter_file_fails(tmp_path):
    with pytest.raises(OSError):
        characterise.read_params(tmp_path / "none.svh")


# wrdata tables

def test_read_table_rejects_a_short_row(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("0 1 2\n1 2\n")
    with pytest.raises(characterise.CharacterisationError, match=r"t\.txt:2"):
        characterise.read_table(path, 2)


def test_read_table_rejects_a_word(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text("0 1 2\n1 x 3\n")
    with pytest.raises(characterise.CharacterisationError):
        characterise.read_table(path, 2)


def hold_params(up_seen, down_seen):
    params = {"hold_seen_up": up_seen, "hold_seen_down": down_seen}
    if up_seen:
        params.update(t_hold_up=0.5e-6, t_wind_up=3e-9, hold_bounded_up=False)
    if down_seen:
        params.update(t_hold_down=0.7e-6, t_wind_down=5e-9, hold_bounded_down=True)
    return params


def test_unseen_hold_takes_the_other_side_in_both_orders():
    params = hold_params(True, False)
    characterise.fill_unseen_hold(params, "fast")
    assert params["t_hold_down"] == 0.5e-6 and params["t_wind_down"] == 3e-9
    assert params["hold_bounded_down"] is False

    params = hold_params(False, True)
    characterise.fill_unseen_hold(params, "fast")
    assert params["t_hold_up"] == 0.7e-6 and params["t_wind_up"] == 5e-9
    assert params["hold_bounded_up"] is True


def test_seen_holds_are_left_alone():
    params = hold_params(True, True)
    characterise.fill_unseen_hold(params, "eco")
    assert params["t_hold_up"] == 0.5e-6 and params["t_hold_down"] == 0.7e-6


def test_no_hold_seen_fails():
    with pytest.raises(characterise.CharacterisationError, match="neither boost fired"):
        characterise.fill_unseen_hold(hold_params(False, False), "eco")
