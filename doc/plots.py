#!/usr/bin/env python3
"""Datasheet plots of punbuf from signoff sim runs and the model, and its table of figures."""

import argparse
import csv
import math
import re
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import characterise  # noqa: E402
import dc_lin  # noqa: E402
import loop_pm  # noqa: E402
import measure  # noqa: E402

BAND = 3e-3
ERROR_CLIP_MV = 50.0
STEPS_INCLUDE = ROOT / "benches" / "settle_steps.inc"

# model steps for settle_vs_step: up to SMALL_LIMIT from VDD/2, larger ones from a rail level
STEP_SIZES = [0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.5, 0.7, 1.0, 1.45, 2.0, 2.5, 2.9]
SMALL_LIMIT = 1.45
RAIL_GAP = 0.2
EDGE = 10e-9
HOLD = 1e-6
WINDOW = {"fast": 8e-6, "eco": 15e-6}
STEPS_WINDOW = {"fast": 8e-6, "eco": 16e-6}
STEPS_LOADS = {"1n": 1e-9, "100p": 100e-12}
MODE_PIN = {"fast": 1, "eco": 0}
MODE_NAME = {"fast": "fast", "eco": "economy"}
COLOUR = {"fast": "tab:blue", "eco": "tab:orange"}

OFFSET_NAMES = [f"vos_{mode}_{level}" for mode in ("fast", "eco")
                for level in ("low", "mid", "high")]
OFFSET_LIMIT_MV = 12.0
COMMON_MODE = {"low": "0.2 V", "mid": "VDD/2", "high": "VDD-0.2 V"}
IQ_LIMIT_UA = {"fast": 16.0, "eco": 7.0}
IQ_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
IQ_LEVELS = 5
LOOP_LOADS = ["100p", "1n"]
LOOP_LEVELS = [("loop_low.txt", ":"), ("loop_mid.txt", "-"), ("loop_high.txt", "--")]
TABLE_CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
TYPICAL = "tt"
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]

FIGURE_SIZE = (5.0, 3.5)
DPI = 100


class DatasheetError(Exception):
    pass


# ---- reading runs

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def read_figures(log, name):
    """Every value that a run.log prints as "name = number", in order."""
    try:
        text = Path(log).read_text()
    except OSError as problem:
        raise DatasheetError(f"{log}: cannot read ({problem.strerror})") from None
    values = []
    for number, line in enumerate(text.splitlines(), start=1):
        match = re.match(rf"\s*{re.escape(name)}\s*=\s*(\S+)(\s|$)", line)
        if not match:
            continue
        if not NUMBER.fullmatch(match.group(1)):
            raise DatasheetError(f"{log}:{number}: {name} is not a number")
        value = float(match.group(1))
        if not math.isfinite(value):
            raise DatasheetError(f"{log}:{number}: {name} is not finite")
        values.append(value)
    if not values:
        raise DatasheetError(f"{log}: no {name}")
    return values


def run_folder(runs, name, bench, where):
    """The folder of one bench run under build/datasheet/NAME."""
    folder = Path(runs) / name / "spec" / bench / where
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such run; make datasheet runs it")
    return folder


def read_wave(path):
    """Time, column and DAC voltage of the settle benches' wrdata file (time, col, time, dac)."""
    times, columns, dac_times, dac = (np.array(column)
                                      for column in characterise.read_table(path, 3))
    if not np.array_equal(times, dac_times):
        raise DatasheetError(f"{path}: the two time columns differ")
    if np.any(np.diff(times) <= 0.0):
        raise DatasheetError(f"{path}: time does not rise")
    return times, columns, dac


def find_steps(times, dac, least=1e-3):
    """Edges of a piecewise-constant DAC waveform, as (start, end, before, after).

    An edge is a run of points where the DAC moves, and it counts once the move
    exceeds least volts.
    """
    times = np.asarray(times, dtype=float)
    dac = np.asarray(dac, dtype=float)
    moving = np.abs(np.diff(dac)) > 1e-9
    steps = []
    k = 0
    while k < len(moving):
        if not moving[k]:
            k += 1
            continue
        first = k
        while k < len(moving) and moving[k]:
            k += 1
        before, after = dac[first], dac[k]
        if abs(after - before) > least:
            steps.append((times[first], times[k], before, after))
    return steps


def step_response(times, columns, step, stop):
    """Time after the step's middle, column, and column minus its value at stop."""
    start, end, _, _ = step
    middle = (start + end) / 2
    final = measure.value_at(list(times), list(columns), stop)
    picked = (times >= middle) & (times <= stop)
    return times[picked] - middle, columns[picked], columns[picked] - final


def settle_time(times, columns, step, stop):
    """Settling to 3 mV of the last value at or before stop, from the step's middle."""
    start, end, _, _ = step
    if times[-1] < stop:
        raise DatasheetError(f"the record ends at {times[-1]:g} s, before {stop:g} s")
    return measure.settling_time(list(times), list(columns), (start + end) / 2, stop, BAND)


def windows(times, dac):
    """Each step of a settle run with the end of its window, 10 ns before the next edge."""
    steps = find_steps(times, dac)
    if not steps:
        raise DatasheetError("the DAC never steps")
    ends = [following[0] - 10e-9 for following in steps[1:]] + [times[-1] - 10e-9]
    return list(zip(steps, ends))


# ---- settle_steps benches

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def evaluate(expression, names):
    """A .param expression of numbers with SPICE suffixes, names and + - * / ( )."""
    text = expression.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    if not re.fullmatch(r"[\w.+\-*/() ]+", text):
        raise DatasheetError(f"cannot evaluate {expression!r}")

    def number(match):
        return repr(float(match.group(1)) * SUFFIX.get(match.group(2).lower(), 1.0))

    text = re.sub(r"(?<![\w.])(\d+\.?\d*|\.\d+)([fpnumk]?)(?![\w.])", number, text)
    try:
        return float(eval(text, {"__builtins__": {}}, dict(names)))
    except (NameError, SyntaxError, ZeroDivisionError, TypeError) as problem:
        raise DatasheetError(f"cannot evaluate {expression!r}: {problem}") from None


def step_levels(text, vdd, source="Vdac_1n"):
    """The levels that a settle_steps deck holds in turn, from its DAC's PWL."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    names = {"vdd": vdd}
    for line in lines:
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\{[^}]*\}|\S+)", line):
                names[name] = evaluate(value, names)
    pwl = next((line for line in lines if line.split() and line.split()[0] == source), None)
    if pwl is None:
        raise DatasheetError(f"no source {source}")
    match = re.search(r"PWL\((.*)\)", pwl)
    if not match:
        raise DatasheetError(f"{source} is not a PWL source")
    tokens = match.group(1).split()
    if len(tokens) % 2 or len(tokens) < 4:
        raise DatasheetError(f"{source}: PWL needs time and level pairs")
    levels = [evaluate(token, names) for token in tokens[1::2]]
    held = [levels[0]]
    for level in levels[1:]:
        if level != held[-1]:
            held.append(level)
    return held


def steps_points(runs, mode, vdd):
    """(size, rising, t_step in us) of the settle_steps bench, for 1 nF and 100 pF."""
    levels = step_levels(STEPS_INCLUDE.read_text(), vdd)
    log = run_folder(runs, f"settle_steps_{mode}", f"settle_steps_{mode}", "tt") / "run.log"
    times = read_figures(log, "t_step")
    count = len(levels) - 1
    if len(times) != 2 * count:
        raise DatasheetError(f"{log}: {len(times)} t_step values, expected {2 * count}")
    steps = [(abs(after - before), after > before) for before, after in zip(levels, levels[1:])]
    return {"1n": [(size, rising, t) for (size, rising), t in zip(steps, times[:count])],
            "100p": [(size, rising, t) for (size, rising), t in zip(steps, times[count:])]}


# ---- model runs

def step_plan(size, rising, vdd):
    """Start and end of a model step: from VDD/2 up to SMALL_LIMIT, else from a rail level."""
    if size <= SMALL_LIMIT + 1e-12:
        start = vdd / 2
    else:
        start = RAIL_GAP if rising else vdd - RAIL_GAP
    end = start + size if rising else start - size
    if not RAIL_GAP - 1e-9 <= end <= vdd - RAIL_GAP + 1e-9:
        raise DatasheetError(f"a {size} V step from {start} V leaves the range")
    return start, end


def model_step(params, folder, mode, size, rising, vdd):
    """Model settling time of one step into 1 nF, in seconds.

    The model starts settled at its first input, so each step is a run of its own. The
    trace prints time to five digits, which would merge the 1 ns points past 100 us.
    """
    window = WINDOW[mode]
    start, end = step_plan(size, rising, vdd)
    corners = [(0.0, start), (HOLD, start), (HOLD + EDGE, end)]
    name = f"step_{mode}_{'rise' if rising else 'fall'}_{size * 1e3:g}mV"
    times, columns, _ = characterise.run_model(params, folder, corners, HOLD + window,
                                               mode=MODE_PIN[mode], name=name)
    return measure.settling_time(times, columns, HOLD + EDGE / 2, HOLD + window - 10e-9, BAND)


def model_sweep(params, folder, vdd, sizes=STEP_SIZES):
    """{(mode, rising): [settling time for each size]}, two model runs at a time."""
    cases = [(mode, rising, size) for mode in ("fast", "eco") for rising in (True, False)
             for size in sizes]
    with ThreadPoolExecutor(max_workers=2) as pool:
        times = list(pool.map(lambda case: model_step(params, folder, case[0], case[2],
                                                      case[1], vdd), cases))
    sweep = {}
    for (mode, rising, _), took in zip(cases, times):
        sweep.setdefault((mode, rising), []).append(took)
    return sweep


def model_wave(params, folder, mode, times, dac):
    """The model's column for the DAC record of a transistor run."""
    corners = list(zip(times.tolist(), dac.tolist()))
    model_times, columns, _ = characterise.run_model(params, folder, corners, float(times[-1]),
                                                     mode=MODE_PIN[mode],
                                                     name=f"settle_{mode}")
    return np.array(model_times), np.array(columns)


def model_steps(params, folder, mode, levels, load):
    """Model settling time of each step of the settle_steps sequence, in seconds.

    As in the bench, the first level is held for one window, each step is timed from its
    edge's middle to the last exit from 3 mV of the value at the window's end.
    """
    window = STEPS_WINDOW[mode]
    corners = [(0.0, levels[0])]
    for step, level in enumerate(levels[1:], start=1):
        corners += [(step * window, levels[step - 1]), (step * window + EDGE, level)]
    stop = len(levels) * window
    times, columns, _ = characterise.run_model(params, folder, corners, stop,
                                               mode=MODE_PIN[mode], cload=STEPS_LOADS[load],
                                               name=f"steps_{mode}_{load}")
    return [measure.settling_time(times, columns, step * window + EDGE / 2,
                                  (step + 1) * window - 10e-9, BAND)
            for step in range(1, len(levels))]


def write_steps_table(runs, params, work, out, vdd):
    """Each settle_steps step's settling time on the transistors and on the model, at tt."""
    levels = step_levels(STEPS_INCLUDE.read_text(), vdd)
    lines = [".. Generated by doc/plots.py from the settle_steps runs of make datasheet and the",
             "   model with model/params_tt.svh.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - mode", "     - step (V)", "     - 1 nF, transistors (us)",
             "     - 1 nF, model (us)", "     - 100 pF, transistors (us)",
             "     - 100 pF, model (us)"]
    for mode in ("fast", "eco"):
        points = steps_points(runs, mode, vdd)
        model = {load: model_steps(params, work, mode, levels, load) for load in STEPS_LOADS}
        for step, (before, after) in enumerate(zip(levels, levels[1:])):
            lines += [f"   * - {MODE_NAME[mode]}", f"     - {before:.2f} to {after:.2f}",
                      f"     - {points['1n'][step][2]:.2f}", f"     - {model['1n'][step] * 1e6:.2f}",
                      f"     - {points['100p'][step][2]:.2f}",
                      f"     - {model['100p'][step] * 1e6:.2f}"]
    Path(out, "datasheet_steps.rst").write_text("\n".join(lines) + "\n")


# ---- other benches

def deviation_curve(inputs, columns):
    """Column minus its least-squares line, in mV, as benches/dc_lin.py fits it."""
    inputs = np.asarray(inputs, dtype=float)
    columns = np.asarray(columns, dtype=float)
    centred = inputs - inputs.mean()
    design = np.column_stack((centred, np.ones_like(centred)))
    coefficients, *_ = np.linalg.lstsq(design, columns, rcond=None)
    return (columns - design @ coefficients) * 1e3


def read_offsets(folder, names=OFFSET_NAMES):
    """Each offset figure over the mismatch samples, in sample order."""
    samples = {}
    for path in Path(folder).glob("tt_sample_*"):
        match = re.fullmatch(r"tt_sample_(\d+)", path.name)
        if match:
            samples[int(match.group(1))] = path
    if not samples:
        raise DatasheetError(f"{folder}: no mismatch samples")
    numbers = sorted(samples)
    if numbers != list(range(1, len(numbers) + 1)):
        raise DatasheetError(f"{folder}: samples {numbers} are not 1 to {len(numbers)}")
    offsets = {name: [] for name in names}
    for sample in numbers:
        log = samples[sample] / "run.log"
        for name in names:
            values = read_figures(log, name)
            if len(values) != 1:
                raise DatasheetError(f"{log}: {len(values)} values of {name}")
            offsets[name].append(values[0])
    return offsets


def three_sigma(values):
    """Mean less and plus three times the sample standard deviation, as signoff takes it."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise DatasheetError("a spread needs two samples or more")
    mean, sigma = values.mean(), values.std(ddof=1)
    return mean - 3 * sigma, mean + 3 * sigma


def read_idle(folder, corners=IQ_CORNERS):
    """iq_fast and iq_eco at the five input levels, for each corner."""
    idle = {}
    for corner in corners:
        log = Path(folder) / corner / "run.log"
        idle[corner] = {}
        for mode in ("fast", "eco"):
            values = read_figures(log, f"iq_{mode}")
            if len(values) != IQ_LEVELS:
                raise DatasheetError(f"{log}: {len(values)} values of iq_{mode}, "
                                     f"expected {IQ_LEVELS}")
            idle[corner][mode] = values
    return idle


def loop_run(runs, load):
    """The fast-mode loop run at one load; signoff names it tt_cload_1n_fast_1.0 or the like."""
    folder = Path(runs) / "loop" / "spec" / "loop"
    found = []
    for path in folder.glob(f"tt_cload_{load}_fast_*"):
        setting = path.name[len(f"tt_cload_{load}_fast_"):]
        try:
            if float(setting) == 1.0:
                found.append(path)
        except ValueError:
            continue
    if len(found) != 1:
        raise DatasheetError(f"{folder}: {len(found)} fast-mode runs at {load}, expected one")
    return found[0]


# ---- the table of figures

def read_limits(config):
    """Spec rows and corners of a signoff configuration and the files that it includes."""
    config = Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise DatasheetError(f"{config}: {problem}") from None
    specs, corners = [], []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_specs, more_corners = read_limits(ROOT / name)
        specs += more_specs
        corners += more_corners
    specs += data.get("spec", [])
    corners += data.get("corner", [])
    return specs, corners


def corner_of(where, corners):
    """The corner of a values.csv place, such as "tt sample 3" or "tt, 3sigma of 30 samples"."""
    words = where.replace(",", " ").split()
    if not words or words[0] not in corners:
        raise DatasheetError(f"unknown corner in {where!r}")
    return words[0]


def read_values(path, corners):
    """{row: {corner: [values]}} and the netlists named, from a signoff values.csv."""
    figures, netlists = {}, set()
    try:
        with open(path, newline="") as source:
            reader = csv.reader(source)
            header = next(reader, None)
            if header != VALUE_COLUMNS:
                raise DatasheetError(f"{path}: header {header}, expected {VALUE_COLUMNS}")
            for number, fields in enumerate(reader, start=2):
                if len(fields) != len(VALUE_COLUMNS):
                    raise DatasheetError(f"{path}:{number}: {len(fields)} fields")
                row, where, value, _, netlist = fields
                try:
                    value = float(value)
                except ValueError:
                    raise DatasheetError(f"{path}:{number}: {value!r} is not a number") from None
                if not math.isfinite(value):
                    raise DatasheetError(f"{path}:{number}: value is not finite")
                corner = corner_of(where, corners)
                figures.setdefault(row, {}).setdefault(corner, []).append(value)
                netlists.add(netlist)
    except OSError as problem:
        raise DatasheetError(f"{path}: cannot read ({problem.strerror})") from None
    if not figures:
        raise DatasheetError(f"{path}: no values")
    return figures, netlists


def worst(values, minimum=None, maximum=None):
    """The value nearest to, or farthest past, the row's limits."""
    if not values:
        raise DatasheetError("no values")
    if minimum is None and maximum is None:
        raise DatasheetError("a row without limits")
    if minimum is None:
        return max(values)
    if maximum is None:
        return min(values)
    return max(values, key=lambda value: max(value - maximum, minimum - value))


def limit_text(spec):
    unit = spec.get("unit", "")
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{_number(low)} to {_number(high)} {unit}"
    elif high is not None:
        text = f"at most {_number(high)} {unit}"
    else:
        text = f"at least {_number(low)} {unit}"
    if "samples" in spec:
        text += f", {spec['samples']} samples"
        if "statistic" in spec:
            text += f" ({spec['statistic']})"
    if spec.get("stretch"):
        text += ", stretch"
    return text.replace(" ,", ",")


def _number(value):
    return f"{value:.4g}"


def table_rows(specs, figures, corners):
    """Name, limit and the worst value at each corner ("" where the row does not apply)."""
    known = {spec["name"] for spec in specs}
    unknown = sorted(set(figures) - known)
    if unknown:
        raise DatasheetError(f"values for rows the configuration lacks: {', '.join(unknown)}")
    rows = []
    for spec in specs:
        # mismatch samples run at the typical corner unless the row names others
        applies = spec.get("corners", [TYPICAL] if "samples" in spec else corners)
        cells = []
        for corner in corners:
            values = figures.get(spec["name"], {}).get(corner)
            if values:
                cells.append(_number(worst(values, spec.get("min"), spec.get("max"))))
            elif corner in applies:
                cells.append("no figure")
            else:
                cells.append("")
        rows.append([spec["name"], limit_text(spec)] + cells)
    return rows


def write_table(values, config, out):
    specs, corner_list = read_limits(config)
    all_corners = [corner["name"] for corner in corner_list]
    missing = [corner for corner in TABLE_CORNERS if corner not in all_corners]
    if missing:
        raise DatasheetError(f"{config} has no corner {', '.join(missing)}")
    figures, netlists = read_values(values, all_corners)
    rows = table_rows(specs, figures, TABLE_CORNERS)
    source = ", ".join(sorted(netlists))
    lines = [
        f".. Generated by doc/plots.py from {values}.",
        "",
        "Figures by corner",
        "=================",
        "",
        f"Each cell is the worst figure of a row at one corner, over the row's DUTs, steps, "
        f"loads and samples, from the {source} netlists. An empty cell is a corner that the "
        f"row leaves out, and \"no figure\" marks a corner where the run printed none.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    for row in [["row", "limit"] + TABLE_CORNERS] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    Path(out).write_text("\n".join(lines) + "\n")
    for row in rows:
        if "no figure" in row:
            print(f"plots: {row[0]} has no figure at some corner in {values}")
    return rows


# ---- plots

def new_figure(rows=1, columns=1, **options):
    plt.rcParams.update({"font.size": 7, "axes.titlesize": 7.5, "legend.fontsize": 6.5,
                         "lines.linewidth": 1.0})
    return plt.subplots(rows, columns, figsize=FIGURE_SIZE, **options)


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"plots: wrote {path}")


def plot_settle_full(runs, params, work, out):
    records = {}
    for mode in ("fast", "eco"):
        folder = run_folder(runs, f"settle_{mode}", f"settle_{mode}", "tt")
        times, columns, dac = read_wave(folder / "settle_wave.txt")
        model_times, model_columns = model_wave(params, work, mode, times, dac)
        steps = windows(times, dac)
        rise, fall = (step for step, _ in steps) if len(steps) == 2 else (None, None)
        if rise is None or not (rise[3] > rise[2] and fall[3] < fall[2]):
            raise DatasheetError(f"{folder}: expected a rise and a fall")
        records[mode] = (times, columns, model_times, model_columns, steps)

    wave, wave_axes = new_figure(1, 2, sharey=True)
    error, error_axes = new_figure(1, 2, sharey=True)
    settled = {}
    for mode, (times, columns, model_times, model_columns, steps) in records.items():
        for axis, other, (step, stop) in zip(wave_axes, error_axes, steps):
            direction = "rise" if step[3] > step[2] else "fall"
            for kind, t, v, style in (("transistors", times, columns, "-"),
                                      ("model", model_times, model_columns, "--")):
                after, column, deviation = step_response(t, v, step, stop)
                took = settle_time(t, v, step, stop)
                settled[(mode, direction, kind)] = took
                label = f"{MODE_NAME[mode]}, {kind}, {took * 1e6:.2f} us"
                axis.plot(after * 1e6, column, style, color=COLOUR[mode], label=label)
                other.plot(after * 1e6, np.clip(deviation * 1e3, -ERROR_CLIP_MV, ERROR_CLIP_MV),
                           style, color=COLOUR[mode], label=label)
    for axes, figure, path in ((wave_axes, wave, "settle_full.png"),
                               (error_axes, error, "settle_error.png")):
        for axis, direction in zip(axes, ("rise", "fall")):
            axis.set_xlim(0, 6)
            axis.set_xlabel("time after the step (us)")
            swing = "0.2 V to VDD-0.2 V" if direction == "rise" else "VDD-0.2 V to 0.2 V"
            axis.set_title(f"{direction}, {swing}, 1 nF, tt")
            axis.grid(alpha=0.3)
            axis.legend(loc="upper right" if axes is wave_axes and direction == "fall"
                        else "lower right")
        if axes is wave_axes:
            axes[0].set_ylabel("column (V)")
        else:
            axes[0].set_ylabel("column minus final value (mV)")
            for axis in axes:
                axis.axhspan(-BAND * 1e3, BAND * 1e3, color="green", alpha=0.2, lw=0)
                axis.set_ylim(-ERROR_CLIP_MV, ERROR_CLIP_MV)
        save(figure, Path(out) / path)
    return settled


def plot_settle_vs_step(runs, params, work, out, vdd, full_swing):
    sweep = model_sweep(params, work, vdd)
    figure, axis = new_figure()
    for mode in ("fast", "eco"):
        for rising, style in ((True, "-"), (False, "--")):
            times = sweep[(mode, rising)]
            axis.plot(STEP_SIZES, [t * 1e6 for t in times], style, color=COLOUR[mode],
                      label=f"model, {MODE_NAME[mode]}, {'rise' if rising else 'fall'}")
        points = steps_points(runs, mode, vdd)
        for load, fill in (("1n", COLOUR[mode]), ("100p", "none")):
            for rising, marker in ((True, "^"), (False, "v")):
                picked = [(size, t) for size, up, t in points[load] if up == rising]
                axis.plot([p[0] for p in picked], [p[1] for p in picked], marker, ls="none",
                          markerfacecolor=fill, markeredgecolor=COLOUR[mode], markersize=4)
        for rising, marker in ((True, "^"), (False, "v")):
            took = full_swing[(mode, "rise" if rising else "fall", "transistors")]
            axis.plot([vdd - 2 * RAIL_GAP], [took * 1e6], marker, color=COLOUR[mode],
                      markersize=4)
    axis.plot([], [], "^", color="grey", markersize=4, label="transistors 1 nF, rise")
    axis.plot([], [], "v", color="grey", markersize=4, label="transistors 1 nF, fall")
    axis.plot([], [], "o", markerfacecolor="none", markeredgecolor="grey", markersize=4,
              label="transistors 100 pF")
    axis.set_xscale("log")
    axis.set_xticks([0.01, 0.03, 0.1, 0.3, 1.0, 2.9])
    axis.set_xticklabels(["10 mV", "30 mV", "0.1 V", "0.3 V", "1 V", "2.9 V"])
    axis.set_ylim(0, 1.4 * max(line.get_ydata().max() for line in axis.get_lines()
                               if len(line.get_ydata())))
    axis.set_xlabel("step size")
    axis.set_ylabel("settling time to 3 mV (us)")
    axis.set_title(f"tt, model into 1 nF: steps up to {SMALL_LIMIT} V start at VDD/2, larger "
                   f"ones at {RAIL_GAP} V or VDD-{RAIL_GAP} V", fontsize=6.5)
    axis.grid(alpha=0.3, which="both")
    axis.legend(ncol=2)
    save(figure, Path(out) / "settle_vs_step.png")


def plot_loop(runs, out):
    figure, (magnitude, phase) = new_figure(2, 1, sharex=True)
    for load, colour in zip(LOOP_LOADS, ("tab:blue", "tab:red")):
        folder = loop_run(runs, load)
        margins = []
        for name, style in LOOP_LEVELS:
            frequencies, gains = loop_pm.read_gain(folder / name)
            margins.append(loop_pm.phase_margin(frequencies, gains)[0])
            angle = np.degrees(np.unwrap(np.angle(gains)))
            angle -= 360.0 * math.ceil((angle[0] - 90.0) / 360.0)
            magnitude.semilogx(frequencies, 20 * np.log10(np.abs(gains)), style, color=colour)
            phase.semilogx(frequencies, angle, style, color=colour)
        magnitude.plot([], [], color=colour,
                       label=f"{load.replace('p', ' pF').replace('n', ' nF')}, "
                             f"phase margin {min(margins):.1f} deg")
    magnitude.axhline(0, color="grey", lw=0.6)
    phase.axhline(-180, color="grey", lw=0.6)
    magnitude.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    magnitude.set_title("fast mode, tt; input 0.2 V dotted, VDD/2 solid, VDD-0.2 V dashed")
    magnitude.legend()
    for axis in (magnitude, phase):
        axis.grid(alpha=0.3, which="both")
    save(figure, Path(out) / "loop.png")


def plot_dc_lin(runs, out):
    folder = run_folder(runs, "dc_lin", "dc_lin", "tt")
    figure, axis = new_figure()
    for mode in ("fast", "eco"):
        inputs, columns = dc_lin.read_sweep(folder / f"dc_lin_{mode}.txt")
        curve = deviation_curve(inputs, columns)
        axis.plot(inputs, curve, color=COLOUR[mode],
                  label=f"{MODE_NAME[mode]}, largest {dc_lin.deviation_mv(inputs, columns):.3f} mV")
    axis.set_xlabel("input (V)")
    axis.set_ylabel("column minus best-fit line (mV)")
    axis.set_title("DC linearity, tt, 1 nF (limit 2 mV)")
    axis.grid(alpha=0.3)
    axis.legend()
    save(figure, Path(out) / "dc_lin.png")


def plot_offset(runs, out):
    folder = Path(runs) / "offset" / "spec" / "offset"
    offsets = read_offsets(folder)
    figure, axis = new_figure()
    jitter = np.random.default_rng(1)
    for position, name in enumerate(OFFSET_NAMES):
        values = np.array(offsets[name])
        mode = name.split("_")[1]
        spread = jitter.uniform(-0.15, 0.15, len(values))
        axis.plot(position + spread, values, "o", color=COLOUR[mode], markersize=2.5)
        for edge in three_sigma(values):
            axis.plot([position - 0.3, position + 0.3], [edge, edge], color="black", lw=0.8)
    for limit in (-OFFSET_LIMIT_MV, OFFSET_LIMIT_MV):
        axis.axhline(limit, color="red", ls="--", lw=0.8)
    axis.set_xticks(range(len(OFFSET_NAMES)))
    axis.set_xticklabels([f"{MODE_NAME[name.split('_')[1]]}\n{COMMON_MODE[name.split('_')[2]]}"
                          for name in OFFSET_NAMES])
    axis.set_ylabel("column minus input (mV)")
    count = len(offsets[OFFSET_NAMES[0]])
    axis.set_title(f"offset, {count} mismatch samples at tt, bars at mean and 3 sigma, "
                   f"limit {OFFSET_LIMIT_MV:g} mV")
    axis.grid(alpha=0.3, axis="y")
    save(figure, Path(out) / "offset.png")


def plot_iq(runs, out):
    idle = read_idle(Path(runs) / "idle" / "spec" / "idle")
    figure, axis = new_figure()
    for mode, shift in (("fast", -0.12), ("eco", 0.12)):
        for position, corner in enumerate(IQ_CORNERS):
            values = idle[corner][mode]
            axis.plot([position + shift] * len(values), values, "o", color=COLOUR[mode],
                      markersize=3, label=MODE_NAME[mode] if position == 0 else None)
        axis.axhline(IQ_LIMIT_UA[mode], color=COLOUR[mode], ls="--", lw=0.8)
    axis.set_xticks(range(len(IQ_CORNERS)))
    axis.set_xticklabels(IQ_CORNERS)
    axis.set_ylim(bottom=0)
    axis.set_ylabel("supply current (uA)")
    axis.set_title("idle current at five input levels, limits 16 and 7 uA (at tt)")
    axis.grid(alpha=0.3, axis="y")
    axis.legend()
    save(figure, Path(out) / "iq.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", default="build/datasheet", help="folder of the signoff sim runs")
    parser.add_argument("--out", default="doc", help="folder for the PNG files and the table")
    parser.add_argument("--params", default=str(ROOT / "model" / "params_tt.svh"))
    parser.add_argument("--config", default="signoff/punbuf.toml")
    parser.add_argument("--values", help="values.csv of a whole signoff run, for the table")
    parser.add_argument("--table-only", action="store_true", help="write the table alone")
    arguments = parser.parse_args()

    try:
        if arguments.table_only and not arguments.values:
            raise DatasheetError("--table-only needs --values")
        if arguments.values:
            write_table(arguments.values, arguments.config,
                        Path(arguments.out) / "datasheet_table.rst")
        if arguments.table_only:
            return 0
        _, corners = read_limits(arguments.config)
        vdd = next((float(corner["vdd"]) for corner in corners if corner["name"] == "tt"), None)
        if vdd is None:
            raise DatasheetError(f"{arguments.config} has no corner tt")
        work = Path(arguments.runs) / "model"
        work.mkdir(parents=True, exist_ok=True)
        full_swing = plot_settle_full(arguments.runs, arguments.params, work, arguments.out)
        for mode in ("fast", "eco"):
            for direction in ("rise", "fall"):
                tran, model = (full_swing[(mode, direction, kind)] * 1e6
                               for kind in ("transistors", "model"))
                print(f"plots: {MODE_NAME[mode]} {direction} settles in {tran:.3f} us "
                      f"(transistors) and {model:.3f} us (model)")
        plot_settle_vs_step(arguments.runs, arguments.params, work, arguments.out, vdd,
                            full_swing)
        write_steps_table(arguments.runs, arguments.params, work, arguments.out, vdd)
        plot_loop(arguments.runs, arguments.out)
        plot_dc_lin(arguments.runs, arguments.out)
        plot_offset(arguments.runs, arguments.out)
        plot_iq(arguments.runs, arguments.out)
    except (DatasheetError, characterise.CharacterisationError, measure.MeasureError,
            dc_lin.SweepError, loop_pm.LoopError, OSError) as problem:
        print(f"plots: {problem}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
