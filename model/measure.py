"""Waveform measurements for the model's characterisation and its comparison."""

import bisect
import math


class MeasureError(Exception):
    pass


def _check(times, values):
    if len(times) != len(values):
        raise MeasureError(f"{len(times)} times against {len(values)} values")
    if len(times) < 2:
        raise MeasureError("fewer than two points")
    for value in values:
        if not math.isfinite(value):
            raise MeasureError("a value is not finite")
    for before, after in zip(times, times[1:]):
        if not after > before:
            raise MeasureError(f"time does not rise at {after}")


def window(times, values, start, stop):
    """The points with start <= t <= stop."""
    _check(times, values)
    picked = [(t, v) for t, v in zip(times, values) if start <= t <= stop]
    if len(picked) < 2:
        raise MeasureError(f"fewer than two points between {start} and {stop}")
    return [t for t, _ in picked], [v for _, v in picked]


def value_at(times, values, when):
    """Linear interpolation at one time inside the record."""
    return values_at(times, values, [when])[0]


def values_at(times, values, whens):
    """Linear interpolation at several times inside the record, checked once."""
    _check(times, values)
    found = []
    for when in whens:
        if not times[0] <= when <= times[-1]:
            raise MeasureError(f"{when} is outside {times[0]} to {times[-1]}")
        k = bisect.bisect_left(times, when, 1)
        share = (when - times[k - 1]) / (times[k] - times[k - 1])
        found.append(values[k - 1] + share * (values[k] - values[k - 1]))
    return found


def settling_time(times, values, start, stop, band):
    """Time from start to the last exit from +-band about the value at stop.

    The value at stop is the window's last point, as in the transistor benches.
    """
    times, values = window(times, values, start, stop)
    final = values[-1]
    last_out = None
    for k, value in enumerate(values):
        if abs(value - final) > band:
            last_out = k
    if last_out is None:
        return 0.0
    # interpolate the exit between the last point outside and the next one inside
    outside = abs(values[last_out] - final) - band
    inside = band - abs(values[last_out + 1] - final)
    share = outside / (outside + inside)
    exit_time = times[last_out] + share * (times[last_out + 1] - times[last_out])
    return exit_time - start


def tail_time_constant(times, values, start, released, stop, band):
    """Time constant of one exponential that takes the error left at released to band.

    The error is taken against the value at stop, and the band is left for the last time as in
    settling_time, counted from start.
    """
    settled = start + settling_time(times, values, start, stop, band)
    final = window(times, values, start, stop)[1][-1]
    left = abs(value_at(times, values, released) - final)
    if not left > band:
        raise MeasureError(f"the error at {released} is {left}, inside the band of {band}")
    return (settled - released) / math.log(left / band)


def first_crossing(times, values, level, start, rising):
    """First time after start at which the waveform crosses level in the given direction."""
    times, values = window(times, values, start, times[-1])
    for k in range(1, len(values)):
        before, after = values[k - 1] - level, values[k] - level
        crossed = before < 0.0 <= after if rising else before > 0.0 >= after
        if crossed:
            share = before / (before - after)
            return times[k - 1] + share * (times[k] - times[k - 1])
    raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level} after {start}")


def slope(times, values, start, stop):
    """Least-squares slope over start to stop."""
    times, values = window(times, values, start, stop)
    count = len(times)
    mean_t = sum(times) / count
    mean_v = sum(values) / count
    spread = sum((t - mean_t) ** 2 for t in times)
    return sum((t - mean_t) * (v - mean_v) for t, v in zip(times, values)) / spread


def time_constant(times, errors, upper, lower):
    """Time constant of an exponential decay, from the log-linear fit between two levels.

    The fit takes the points whose error lies between lower and upper times its first value,
    after the error has first fallen below upper.
    """
    _check(times, errors)
    first = errors[0]
    if first == 0.0:
        raise MeasureError("the error starts at zero")
    shares = [e / first for e in errors]
    began = next((k for k, s in enumerate(shares) if s <= upper), None)
    if began is None:
        raise MeasureError(f"the error never falls to {upper} of its start")
    picked = []
    for k in range(began, len(shares)):
        if shares[k] < lower:
            break
        if shares[k] <= 0.0:
            raise MeasureError("the error changes sign before the lower level")
        picked.append((times[k], math.log(shares[k])))
    if len(picked) < 3:
        raise MeasureError("fewer than three points between the two levels")
    count = len(picked)
    mean_t = sum(t for t, _ in picked) / count
    mean_y = sum(y for _, y in picked) / count
    spread = sum((t - mean_t) ** 2 for t, _ in picked)
    rate = sum((t - mean_t) * (y - mean_y) for t, y in picked) / spread
    if not rate < 0.0:
        raise MeasureError("the error does not decay")
    return -1.0 / rate


def line_fit(xs, ys):
    """Slope and intercept of the least-squares line."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise MeasureError("a line needs two or more points")
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0.0:
        raise MeasureError("all points share one x")
    gain = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return gain, mean_y - gain * mean_x


def percent_error(model, reference):
    """Absolute difference of model and reference, in percent of the reference."""
    if not reference > 0.0:
        raise MeasureError(f"reference {reference} is not positive")
    return 100.0 * abs(model - reference) / reference
