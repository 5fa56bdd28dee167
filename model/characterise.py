"""Characterise the punbuf model from transistor runs at one corner, and compare it with them.

Run by signoff as the command of bench "model", which sets SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_CORNER and SIGNOFF_VDD. Only ports and nets labelled in the drawn top
cell are probed, so that it also runs on a drawn fault.
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
COMMITTED = MODEL / "params_tt.svh"
COMMAND = "signoff sim signoff/punbuf.toml model --corner tt (make params copies its output)"

# timing of model/char_tran.sp
WINDOW = {"fast": 8e-6, "eco": 12e-6}
EDGE = 10e-9
HOLD_AT = {"fast": 0.4e-6, "eco": 0.8e-6}
LOADS = {"1n": 1e-9, "100p": 100e-12}
BAND = 3e-3

# Each column runs alone, up to the end of its last measured window: window 10 for the fast
# 1 nF column (the full-swing pair), 7 for the economy one and 5 for a 100 pF column.
LAST_WINDOW = {("fast", "1n"): 10, ("eco", "1n"): 7, ("fast", "100p"): 5, ("eco", "100p"): 5}

# Two decks at a time. The fault reruns this bench at four corners at once, and eight ngspice
# processes then fill the eight cores of CI.
WORKERS = 2

# least column slope that marks a boost acting
FIRE_SLOPE = 0.05e6


class CharacterisationError(Exception):
    pass


# ---- simulations

def write_deck(template, header, netlist, path, params=None):
    """The template with the corner's header, the netlist and any parameters after its title."""
    lines = Path(template).read_text().splitlines()
    body = [lines[0], f".include {header}", f".include {netlist}"]
    if params:
        body.append(".param " + " ".join(f"{name}={value}" for name, value in params.items()))
    Path(path).write_text("\n".join(body + lines[1:]) + "\n")


def tran_folder(folder, mode, load):
    return Path(folder) / f"tran_{mode}_{load}"


def tran_params(mode, load):
    window = WINDOW[mode]
    return {"window": f"{window:g}", "hold": f"{HOLD_AT[mode]:g}",
            "fast": 1 if mode == "fast" else 0, "steps": 1 if load == "1n" else 0,
            "cload": f"{LOADS[load]:g}", "stop": f"{LAST_WINDOW[mode, load] * window:g}"}


def run_ngspice(deck, folder, outputs):
    log = Path(folder) / (Path(deck).stem + ".log")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CharacterisationError(f"ngspice exit status {result.returncode} on {deck}; see {log}")
    for line in log.read_text().splitlines():
        if re.search(r"\berror\s*:|^\s*error\b|aborted|timestep too small", line, re.IGNORECASE):
            raise CharacterisationError(f"{log}: {line.strip()}")
    for name in outputs:
        if not (Path(folder) / name).is_file():
            raise CharacterisationError(f"{deck} wrote no {name}; see {log}")


def read_table(path, count):
    """Columns of a wrdata file written with wr_singlescale: the scale, then count values."""
    columns = [[] for _ in range(count + 1)]
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != count + 1:
            raise CharacterisationError(f"{path}:{number}: expected {count + 1} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CharacterisationError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise CharacterisationError(f"{path}:{number}: not a finite number")
        for column, value in zip(columns, values):
            column.append(value)
    if len(columns[0]) < 2:
        raise CharacterisationError(f"{path}: fewer than two rows")
    return columns


# ---- parameters from the DC runs

ERROR_POINTS = [0.0025 * k for k in range(31)]


def dc_parameters(folder, mode, vos):
    """Rc, the boost's proportional range and the full drive of one mode."""
    sweep, current, out = read_table(Path(folder) / f"error_{mode}.txt", 2)
    centre = (sweep[0] + sweep[-1]) / 2
    error = [s - centre + vos for s in sweep]

    near = [(e, i) for e, i in zip(error, current) if abs(e) <= 2.5e-3]
    conductance, _ = measure.line_fit([e for e, _ in near], [i for _, i in near])
    if not conductance > 0.0:
        raise CharacterisationError(f"{mode}: column current does not rise with the error")
    resistance = 1.0 / conductance

    boost = {}
    for direction, sign in (("up", 1.0), ("down", -1.0)):
        points = []
        for step in ERROR_POINTS:
            wanted = sign * step
            if not min(error) <= wanted <= max(error):
                raise CharacterisationError(f"{mode}: error sweep does not reach {wanted}")
            total = sign * measure.value_at(error, current, wanted)
            points.append((step, max(0.0, total - step / resistance)))
        boost[direction] = points

    drive = {}
    for direction, sign in (("up", 1.0), ("down", -1.0)):
        column, current, out = read_table(Path(folder) / f"{direction}_{mode}.txt", 2)
        points = []
        for v, i, o in zip(column, current, out):
            full = max(0.0, sign * i)
            clamp = max(0.0, sign * (o - v) / resistance)
            points.append((v, full, clamp))
        drive[direction] = points
    return resistance, boost, drive


def interpolate(points, x, column):
    xs = [p[0] for p in points]
    ys = [p[column] for p in points]
    x = min(max(x, xs[0]), xs[-1])
    return measure.value_at(xs, ys, x)


# ---- parameters from the transient runs

def load_run(folder, mode, load):
    time, inp, col, out, supply = read_table(tran_folder(folder, mode, load) / "tran.txt", 4)
    return {"t": time, "inp": inp, "col": col, "out": out, "idd": [-i for i in supply]}


def column_current(run, cload, start, stop):
    """C dV/dt of the column between start and stop, on the simulator's points."""
    times, values = measure.window(run["t"], run["col"], start, stop)
    middles, currents = [], []
    for k in range(1, len(times)):
        middles.append((times[k] + times[k - 1]) / 2)
        currents.append(cload * (values[k] - values[k - 1]) / (times[k] - times[k - 1]))
    return middles, currents


def mean_over(times, values, start, stop):
    times, values = measure.window(times, values, start, stop)
    area = sum((times[k] - times[k - 1]) * (values[k] + values[k - 1]) / 2
               for k in range(1, len(times)))
    return area / (times[-1] - times[0])


def release(run, cload, start, rising):
    """Time at which OUT passes INP, and the recovery time until the column current halves."""
    difference = [o - i for o, i in zip(run["out"], run["inp"])]
    passed = measure.first_crossing(run["t"], difference, 0.0, start + EDGE, rising)
    times, currents = column_current(run, cload, passed - 20e-9, passed + 2e-6)
    sign = 1.0 if rising else -1.0
    at_pass = sign * measure.value_at(times, currents, passed)
    if not at_pass > 0.0:
        raise CharacterisationError("the column is not slewing when OUT passes INP")
    signed = [sign * c for c in currents]
    released = measure.first_crossing(times, signed, 0.5 * at_pass, passed, rising=False)
    return passed, released - passed


def transient_parameters(folder, mode, drive, boost, resistance):
    window = WINDOW[mode]
    cload = LOADS["1n"]
    run = load_run(folder, mode, "1n")
    params = {}

    # idle current and offset, second half of the first window
    params["vos"] = mean_over(run["t"], [c - i for c, i in zip(run["col"], run["inp"])],
                              window / 2, window - EDGE)
    params["iq"] = mean_over(run["t"], run["idd"], window / 2, window - EDGE)

    # small steps up and back down: linear settling, and the loop's response on each side
    for direction, begin in (("up", window), ("down", 1.25 * window)):
        start = begin + EDGE / 2
        times, cols = measure.window(run["t"], run["col"], start, begin + window / 4 - EDGE)
        final = cols[-1]
        if direction == "up":
            params["tau"] = measure.time_constant(times, [final - c for c in cols], 0.7, 0.3)
        sign = 1.0 if direction == "up" else -1.0
        drop = [sign * (o - c) for o, c in zip(run["out"], run["col"])]
        early_t, early_drop = measure.window(run["t"], drop, start, start + 0.3e-6)
        peak = max(early_drop)
        params[f"t_loop_{direction}"] = measure.first_crossing(early_t, early_drop, 0.63 * peak,
                                                               start, rising=True) - start

    # grey-level steps: the boost lags the current that the DC sweep gives for its OUT - COL
    for direction, begin in (("up", 1.5 * window), ("down", 1.75 * window)):
        sign = 1.0 if direction == "up" else -1.0
        start = begin + EDGE / 2
        times, currents = column_current(run, cload, start, start + window / 5)
        outs = measure.values_at(run["t"], run["out"], times)
        cols = measure.values_at(run["t"], run["col"], times)
        actual, demand = [], []
        for current, out, col in zip(currents, outs, cols):
            across = sign * (out - col)
            actual.append(sign * current - across / resistance)
            demand.append(interpolate(boost[direction], max(across, 0.0), 1))
        # With the boost fraction on OUT the burst of a grey-level step can run well past the
        # DC current for its drop, so the two falling edges are compared at half the lower peak.
        level = 0.5 * min(max(actual), max(demand))
        if not level > 0.0:
            raise CharacterisationError(f"{mode}: the grey-level {direction} step fires no boost")
        wanted = measure.first_crossing(times, demand, level, times[demand.index(max(demand))],
                                        rising=False)
        got = measure.first_crossing(times, actual, level, times[actual.index(max(actual))],
                                     rising=False)
        params[f"t_boost_{direction}"] = max(got - wanted, 1e-9)

    # large rise and fall on both loads: slope lead
    for direction, segment in (("up", 3), ("down", 4)):
        slopes, columns = {}, {}
        for load, capacitance in LOADS.items():
            steps = load_run(folder, mode, load)
            begin = segment * window + EDGE / 2
            times, cols = measure.window(steps["t"], steps["col"], begin,
                                         (segment + 1) * window - EDGE)
            first, last = cols[0], cols[-1]
            shares = [(c - first) / (last - first) for c in cols]
            at60 = measure.first_crossing(times, shares, 0.6, begin, rising=True)
            at85 = measure.first_crossing(times, shares, 0.85, begin, rising=True)
            slopes[load] = abs(measure.slope(steps["t"], steps["col"], at60, at85))
            columns[load] = measure.value_at(steps["t"], steps["col"], (at60 + at85) / 2)
            if load == "1n":
                onset_run = (steps, begin, first)
        c1, c2 = LOADS["1n"], LOADS["100p"]
        s1, s2 = slopes["1n"], slopes["100p"]
        full1 = interpolate(drive[direction], columns["1n"], 1)
        full2 = interpolate(drive[direction], columns["100p"], 1)
        # c1 s1 = full1 - c (s1 - knee) and c2 s2 = full2 - c (s2 - knee)
        c_lead = ((full1 - c1 * s1) - (full2 - c2 * s2)) / (s1 - s2) if s1 != s2 else 0.0
        if c_lead > 0.0:
            knee = s1 - (full1 - c1 * s1) / c_lead
        else:
            c_lead, knee = 0.0, 1.0e12
        params[f"c_lead_{direction}"] = c_lead
        params[f"knee_{direction}"] = max(knee, 0.0)

        # The lead takes hold once its node has charged, after a swing of the column.
        steps, begin, first = onset_run
        times, currents = column_current(steps, c1, begin, begin + window / 2)
        sign = 1.0 if direction == "up" else -1.0
        signed = [sign * c for c in currents]
        threshold = (full1 + c1 * s1) / 2
        if c_lead > 0.0 and max(signed) > threshold:
            above = measure.first_crossing(times, signed, threshold, begin, rising=True)
            below = measure.first_crossing(times, signed, threshold, above, rising=False)
            swing = abs(measure.value_at(steps["t"], steps["col"], below) - first)
            params[f"v_on_{direction}"] = max(0.0, swing - params[f"knee_{direction}"]
                                              * (below - above))
        else:
            params[f"v_on_{direction}"] = 0.0

    # release after the large steps and the short slews, and the tail from there to the 3 mV band
    # as a first guess for fit_tails. A second burst can hold the current above half for a while
    # after the input stage has recovered, so the sooner of the two releases is taken.
    for direction, segment in (("up", 3), ("down", 4)):
        begin = segment * window
        passed, recovery = release(run, cload, begin, rising=(direction == "up"))
        _, short = release(run, cload, (segment + 2.5) * window, rising=(direction == "up"))
        params[f"t_rec_{direction}"] = min(recovery, short)
        tau = measure.tail_time_constant(run["t"], run["col"], begin + EDGE / 2, passed + recovery,
                                         begin + window - EDGE, BAND)
        params[f"r_tail_{direction}"] = tau / cload
        params.setdefault("large_settling", {})[direction] = measure.settling_time(
            run["t"], run["col"], begin + EDGE / 2, begin + window - EDGE, BAND)

    # refractory hold: the notch asks for the opposite boost soon after the release, and the
    # burst that follows the hold runs on past the boost's DC threshold
    for released_by, segment in (("up", 5), ("down", 6)):
        held = "down" if released_by == "up" else "up"
        sign = 1.0 if held == "up" else -1.0
        begin = (segment + 0.5) * window
        passed, recovery = release(run, cload, begin, rising=(released_by == "up"))
        released = passed + recovery
        notch = begin + HOLD_AT[mode] + EDGE / 2
        times, currents = column_current(run, cload, max(released, notch),
                                         begin + window / 2 - EDGE)
        inps = measure.values_at(run["t"], run["inp"], times)
        cols = measure.values_at(run["t"], run["col"], times)
        errors = [inp + params["vos"] - col for inp, col in zip(inps, cols)]
        fired = None
        for k, (when, current) in enumerate(zip(times, currents)):
            # a boost moves the column well faster than the class-AB pair does at that error
            if sign * current / cload > max(FIRE_SLOPE, 2.0 * abs(errors[k]) / params["tau"]):
                fired = k
                break
        if fired is None:
            params[f"hold_seen_{held}"] = False
            continue
        params[f"hold_seen_{held}"] = True
        params[f"t_hold_{held}"] = times[fired] - released
        params[f"hold_bounded_{held}"] = times[fired] - notch < 20e-9

        # where the burst ends against where the DC sweep says the boost stops
        threshold = next((error for error, current in boost[held] if current > 20e-6), None)
        if threshold is None:
            raise CharacterisationError(f"{mode}: the {held} boost never passes 20 uA in DC")
        ended = next((k for k in range(fired, len(times))
                      if sign * currents[k] / cload < FIRE_SLOPE), None)
        if ended is None:
            raise CharacterisationError(f"{mode}: the {held} burst never ends")
        distance = [sign * e for e in errors[fired:ended + 1]]
        past = threshold - distance[-1]
        if past > 0.0 and distance[0] > threshold:
            crossing = measure.first_crossing(times[fired:ended + 1], distance, threshold,
                                              times[fired], rising=False)
            speed = sign * measure.value_at(times, currents, crossing) / cload
            params[f"t_wind_{held}"] = max(past / speed, 1e-9)
        else:
            params[f"t_wind_{held}"] = 1e-9
    fill_unseen_hold(params, mode)
    return params


def fill_unseen_hold(params, mode):
    """Give a hold that the notch did not show the other comparator's figures.

    With a slow boost the slew may not have released when the notch comes, and the class-AB
    pair then closes the notch alone. The two holds are copies of one circuit, so the other
    side's hold and wind-up lag stand in, and the hold is marked as unseen.
    """
    seen = [held for held in ("up", "down") if params[f"hold_seen_{held}"]]
    if not seen:
        raise CharacterisationError(f"{mode}: neither boost fired after its notch")
    for held in ("up", "down"):
        if not params[f"hold_seen_{held}"]:
            other = seen[0]
            params[f"t_hold_{held}"] = params[f"t_hold_{other}"]
            params[f"t_wind_{held}"] = params[f"t_wind_{other}"]
            params[f"hold_bounded_{held}"] = params[f"hold_bounded_{other}"]


def transistor_settling(folder):
    run = load_run(folder, "fast", "1n")
    window = WINDOW["fast"]
    result = {}
    for direction, segment in (("rise", 8), ("fall", 9)):
        start = segment * window + EDGE / 2
        result[direction] = measure.settling_time(run["t"], run["col"], start,
                                                  (segment + 1) * window - 10e-9, BAND)
    return result


# ---- the parameter file

SCALARS = [
    # name, kind, key, mode-dependent
    ("R_LIN", "PB_POSITIVE", "r_lin", "ohm, small-step time constant over 1 nF"),
    ("R_DC", "PB_POSITIVE", "r_dc", "ohm, slope of column current against error"),
    ("T_LOOP_UP", "PB_TIME", "t_loop_up", "s, input stage response to a small step up"),
    ("T_LOOP_DOWN", "PB_TIME", "t_loop_down", "s, the same for a step down"),
    ("T_REC_UP", "PB_TIME", "t_rec_up", "s, OUT passing INP to the rising boost's release"),
    ("T_REC_DOWN", "PB_TIME", "t_rec_down", "s, the same for the falling boost"),
    ("R_TAIL_UP", "PB_POSITIVE", "r_tail_up", "ohm, error over column current after a rising release"),
    ("R_TAIL_DOWN", "PB_POSITIVE", "r_tail_down", "ohm, the same after a falling release"),
    ("T_HOLD_UP", "PB_TIME", "t_hold_up", "s, falling release to the rising boost firing"),
    ("T_HOLD_DOWN", "PB_TIME", "t_hold_down", "s, rising release to the falling boost firing"),
    ("T_BOOST_UP", "PB_TIME", "t_boost_up", "s, lag of the rising boost behind its DC current"),
    ("T_BOOST_DOWN", "PB_TIME", "t_boost_down", "s, the same for the falling boost"),
    ("T_WIND_UP", "PB_TIME", "t_wind_up", "s, lag of OUT - COL in the rising burst after a hold"),
    ("T_WIND_DOWN", "PB_TIME", "t_wind_down", "s, the same in the falling burst"),
    ("C_LEAD_UP", "PB_VALUE", "c_lead_up", "F, slope lead of the rising boost"),
    ("C_LEAD_DOWN", "PB_VALUE", "c_lead_down", "F, slope lead of the falling boost"),
    ("KNEE_UP", "PB_VALUE", "knee_up", "V/s, column slope where the rising lead begins"),
    ("KNEE_DOWN", "PB_VALUE", "knee_down", "V/s, the same for the falling lead"),
    ("V_ON_UP", "PB_VALUE", "v_on_up", "V, column swing before the rising lead takes hold"),
    ("V_ON_DOWN", "PB_VALUE", "v_on_down", "V, the same for the falling lead"),
    ("VOS", "PB_VALUE", "vos", "V, COL minus INP at VDD/2"),
    ("IQ", "PB_POSITIVE", "iq", "A, idle supply current at VDD/2"),
]

TABLES = {("up", "fast"): "UP_FAST", ("down", "fast"): "DOWN_FAST",
          ("up", "eco"): "UP_ECO", ("down", "eco"): "DOWN_ECO"}


def write_params(path, corner, vdd, modes):
    lines = [
        f"// punbuf model parameters at corner {corner} ({vdd} V)",
        f"// Generated by model/characterise.py from transistor runs of the buffer, by {COMMAND};",
        "// do not edit.",
        "",
        f"`PB_POSITIVE(VDD, {vdd!r})",
        f"`PB_TABLE_SIZE({len(modes['fast']['drive']['up'])}, {len(ERROR_POINTS)})",
    ]
    for mode, suffix in (("fast", "FAST"), ("eco", "ECO")):
        lines += ["", f"// {mode} mode"]
        for name, kind, key, note in SCALARS:
            lines.append(f"`{kind}({name}_{suffix}, {modes[mode][key]:.6g})  // {note}")
    for (direction, mode), table in TABLES.items():
        lines += ["", f"// full drive {direction}, {mode} mode: column V, column A, class-AB A"]
        for index, (v, full, clamp) in enumerate(modes[mode]["drive"][direction]):
            lines.append(f"`PB_DRIVE({table}, {index}, {v:.6g}, {full:.6g}, {clamp:.6g})")
    for (direction, mode), table in TABLES.items():
        lines += ["", f"// proportional boost {direction}, {mode} mode: error V, boost A"]
        for index, (error, boost) in enumerate(modes[mode]["boost"][direction]):
            lines.append(f"`PB_BOOST({table}, {index}, {error:.6g}, {boost:.6g})")
    Path(path).write_text("\n".join(lines) + "\n")


NUMBER = r"[-+0-9.eE]+"


def read_params(path):
    """Scalars and table entries of a parameter file, by name."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        line = line.split("//")[0].strip()
        if not line:
            continue
        match = re.fullmatch(r"`PB_(POSITIVE|TIME|VALUE)\((\w+), (" + NUMBER + r")\)", line)
        if match:
            values[match.group(2)] = float(match.group(3))
            continue
        match = re.fullmatch(r"`PB_(DRIVE|BOOST)\((\w+), (\d+), (.*)\)", line)
        if match:
            for k, field in enumerate(match.group(4).split(",")):
                values[f"{match.group(1)}.{match.group(2)}.{match.group(3)}.{k}"] = float(field)
            continue
        if re.fullmatch(r"`PB_TABLE_SIZE\(\d+, \d+\)", line):
            continue
        raise CharacterisationError(f"{path}:{number}: not a parameter line")
    return values


# Offsets are compared against a millivolt and currents against a microampere, so that a
# figure near zero does not make a large share out of a tiny change.
FLOORS = {"VOS": 1e-3}
TABLE_FLOOR = 1e-6


def drift_percent(fresh, committed):
    """Largest relative difference of fresh parameters from committed ones, in percent."""
    if set(fresh) != set(committed):
        missing = sorted(set(fresh) ^ set(committed))
        raise CharacterisationError(f"parameter sets differ: {', '.join(missing[:5])}")
    worst = 0.0
    for name, old in committed.items():
        new = fresh[name]
        if name.startswith(("DRIVE.", "BOOST.")):
            floor = TABLE_FLOOR if not name.endswith(".0") else 1e-3
        else:
            floor = next((f for prefix, f in FLOORS.items() if name.startswith(prefix)), 0.0)
        scale = max(abs(old), floor)
        if scale == 0.0:
            if new != 0.0:
                return math.inf
            continue
        worst = max(worst, 100.0 * abs(new - old) / scale)
    return worst


# ---- the model in Icarus

def run_model(params, folder, corners, stop, mode=1, cload=1e-9, name="model"):
    """The model's column for a piecewise-linear input, as (times, columns, supply currents)."""
    folder = Path(folder)
    binary = folder / f"{name}.vvp"
    pwl = folder / f"{name}.pwl"
    trace = folder / f"{name}.txt"
    pwl.write_text("".join(f"{t:.6e} {v:.6f}\n" for t, v in corners))
    compile_command = ["iverilog", "-g2012", f"-DPUNBUF_PARAMS=\"{Path(params).resolve()}\"",
                       f"-Psteps.CLOAD={cload}", "-o", str(binary), str(MODEL / "punbuf.sv"),
                       str(MODEL / "steps.sv")]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise CharacterisationError("iverilog: " + (result.stderr or result.stdout).strip())
    run_command = ["vvp", "-n", str(binary), f"+pwl={pwl}", f"+trace={trace}", f"+stop={stop}",
                   f"+mode={mode}"]
    result = subprocess.run(run_command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in output or "ERROR" in output:
        raise CharacterisationError("vvp: " + output.strip())
    times, columns, currents = read_table(trace, 2)
    return times, columns, currents


# ---- the tail, fitted on the large steps

# The tail's resistance is searched until the model's settling time on a large step is within
# this share of the transistors'.
TAIL_TOLERANCE = 0.002
TAIL_TRIES = 8


def model_swing(params, folder, mode, low, high, name):
    """Settling of the model on a rise from low to high and the fall back, a window each."""
    window = WINDOW[mode]
    corners = [(0.0, low), (window, low), (window + EDGE, high), (2 * window, high),
               (2 * window + EDGE, low)]
    times, columns, _ = run_model(params, folder, corners, 3 * window, mode=int(mode == "fast"),
                                  name=name)
    return [measure.settling_time(times, columns, start + EDGE / 2, start + window - EDGE, BAND)
            for start in (window, 2 * window)]


def model_large_steps(params, folder, mode, vdd):
    """Settling of the model on the large rise and fall of model/char_tran.sp, by direction."""
    up, down = model_swing(params, folder, mode, 0.5, vdd - 0.5, f"model_large_{mode}")
    return {"up": up, "down": down}


def next_tail(tries, wanted):
    """Next resistance to try, by secant through the last two tries (resistance, settling)."""
    resistance, found = tries[-1]
    if len(tries) > 1:
        before, found_before = tries[-2]
        if found != found_before:
            guess = resistance + (wanted - found) * (resistance - before) / (found - found_before)
            if guess > 0.0:
                return min(max(guess, 0.25 * resistance), 4.0 * resistance)
    return resistance * (1.25 if found < wanted else 0.8)


def fit_tails(path, corner, vdd, modes, folder):
    """R_TAIL of each mode and direction, so that the model settles the large steps as the
    transistors do. The parameter file at path holds the result."""
    for mode in ("fast", "eco"):
        wanted = modes[mode]["large_settling"]
        tries = {"up": [], "down": []}
        for _ in range(TAIL_TRIES):
            write_params(path, corner, vdd, modes)
            found = model_large_steps(path, folder, mode, vdd)
            close = True
            for direction in ("up", "down"):
                key = f"r_tail_{direction}"
                tries[direction].append((modes[mode][key], found[direction]))
                if abs(found[direction] - wanted[direction]) > TAIL_TOLERANCE * wanted[direction]:
                    close = False
                    modes[mode][key] = next_tail(tries[direction], wanted[direction])
            if close:
                break
        else:
            raise CharacterisationError(
                f"{mode}: the tail fit left the large steps at {found['up']:.4g} and "
                f"{found['down']:.4g} s against {wanted['up']:.4g} and {wanted['down']:.4g} s")


def model_settling(params, folder, vdd):
    """Fast-mode settling of the model on the full-swing rise and fall into 1 nF."""
    rise, fall = model_swing(params, folder, "fast", 0.2, vdd - 0.2, "model_full_swing")
    return {"rise": rise, "fall": fall}


# ---- main

def simulate(folder, header, netlist):
    """The DC deck and one transient deck a column, WORKERS at a time, longest first."""
    jobs = []
    for mode, load in sorted(LAST_WINDOW, key=lambda run: -LAST_WINDOW[run] * WINDOW[run[0]]):
        run_folder = tran_folder(folder, mode, load)
        run_folder.mkdir(exist_ok=True)
        write_deck(MODEL / "char_tran.sp", header, netlist, run_folder / "char_tran.sp",
                   tran_params(mode, load))
        jobs.append((run_folder / "char_tran.sp", run_folder, ["tran.txt"]))
    write_deck(MODEL / "char_dc.sp", header, netlist, folder / "char_dc.sp")
    jobs.append((folder / "char_dc.sp", folder,
                 [f"{kind}_{mode}.txt" for kind in ("up", "down", "error")
                  for mode in ("fast", "eco")]))

    # every deck finishes before the first failure is raised, in the order of the list
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(run_ngspice, *job) for job in jobs]
    for future in futures:
        future.result()


def characterise(folder, header, netlist, corner, vdd, reuse=False):
    folder = Path(folder)
    if not reuse:
        simulate(folder, header, netlist)

    modes = {}
    for mode in ("fast", "eco"):
        # the offset comes from the transient, since the DC runs hold COL
        offset_run = load_run(folder, mode, "1n")
        window = WINDOW[mode]
        vos = mean_over(offset_run["t"], [c - i for c, i in zip(offset_run["col"],
                                                                 offset_run["inp"])],
                        window / 2, window - EDGE)
        resistance, boost, drive = dc_parameters(folder, mode, vos)
        params = transient_parameters(folder, mode, drive, boost, resistance)
        params["r_dc"] = resistance
        params["r_lin"] = params["tau"] / LOADS["1n"]
        params["boost"] = boost
        params["drive"] = drive
        modes[mode] = params
        for held in ("up", "down"):
            if not params[f"hold_seen_{held}"]:
                print(f"note: {mode} {held} boost never fired after its notch, so the other "
                      f"boost's hold of {params[f't_hold_{held}']:.3g} s stands in")
            elif params[f"hold_bounded_{held}"]:
                print(f"note: {mode} {held} boost fired at the notch, so its hold of "
                      f"{params[f't_hold_{held}']:.3g} s is a bound")

    params_path = folder / f"params_{corner}.svh"
    fit_tails(params_path, corner, vdd, modes, folder)
    model = model_settling(params_path, folder, vdd)
    transistors = transistor_settling(folder)
    return params_path, model, transistors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reuse", action="store_true",
                        help="take the simulation outputs already in SIGNOFF_DIR")
    arguments = parser.parse_args()
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        sys.exit(f"characterise: {missing} is not set; run it through signoff")
    try:
        params_path, model, transistors = characterise(folder, header, netlist, corner, vdd,
                                                        arguments.reuse)
        for direction in ("rise", "fall"):
            print(f"t_tran = {transistors[direction] * 1e6:.4f}")
            print(f"t_model = {model[direction] * 1e6:.4f}")
            print(f"err_pct = {measure.percent_error(model[direction], transistors[direction]):.3f}")
        if corner == "tt":
            drift = drift_percent(read_params(params_path), read_params(COMMITTED))
            print(f"params_drift_pct = {drift:.3f}")
    except (CharacterisationError, measure.MeasureError, OSError) as problem:
        sys.exit(f"characterise: {problem}")


if __name__ == "__main__":
    main()
