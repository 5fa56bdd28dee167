"""Crossings report from the folders and logs that signoff sim leaves."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

EXIT_LINE = re.compile(r"^signoff sim exit status (\d+)$")
ROW_LINE = re.compile(r"^row (\S+), ([^:]+): ")
FIGURE_ITEM = re.compile(r"^([A-Za-z_]\w*)=([^\s(]+)(?:\(sigma (\S+)\))?$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
# the netlists that values.csv names, as the page words them
NETLISTS = {"schematic": "schematic", "configured": "extracted netlist of the drawn buffer"}
COMMAND = "signoff sim crossings/punbuf.toml BENCH --corner C --out build/crossings/BENCH_C"


class ReportError(Exception):
    pass


@dataclass
class Run:
    bench: str
    corner: str
    exit_status: int = 0
    figures: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    rows: dict = field(default_factory=dict)
    values: dict = field(default_factory=dict)
    netlists: set = field(default_factory=set)
    other: list = field(default_factory=list)


def parse_figure(text, where):
    """A figure as signoff prints it, one number or LEAST..GREATEST."""
    parts = text.split("..")
    if len(parts) > 2:
        raise ReportError(f"{where}: figure {text!r} is not a number or a range")
    try:
        numbers = [float(part) for part in parts]
    except ValueError:
        raise ReportError(f"{where}: figure {text!r} is not a number or a range") from None
    if len(numbers) == 2 and numbers[0] > numbers[1]:
        raise ReportError(f"{where}: range {text!r} runs backwards")
    return " to ".join(parts)


def read_log(path, run):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as problem:
        raise ReportError(f"{path}: cannot read ({problem.strerror})") from None

    numbered = [(number, line.rstrip()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered or not EXIT_LINE.match(numbered[-1][1]):
        raise ReportError(f"{path}: no exit status at the end, so the run did not finish")
    run.exit_status = int(EXIT_LINE.match(numbered[-1][1]).group(1))

    prefix = f"{run.bench} {run.corner}"
    for number, line in numbered[:-1]:
        where = f"{path}:{number}"
        row = ROW_LINE.match(line)
        if row:
            run.rows[row.group(1)] = row.group(2).strip()
            continue
        if line.startswith(prefix + ":") or line.startswith(prefix + " ") and ": " in line:
            head, text = line.split(": ", 1)
            condition = head[len(prefix):].strip()
            items = text.split(", ")
            matches = [FIGURE_ITEM.match(item) for item in items]
            if all(matches):
                for match in matches:
                    figure = parse_figure(match.group(2), where)
                    # a mismatch summary adds the spread of the samples
                    if match.group(3) is not None:
                        figure += f" (sigma {parse_figure(match.group(3), where)})"
                    run.figures[(match.group(1), condition)] = figure
            else:
                run.failures.append((condition, text))
            continue
        if line.startswith("Not a sign-off."):
            continue
        run.other.append(line)

    if not run.figures and not run.failures:
        raise ReportError(f"{path}: neither figures nor a failure of {prefix}")


def read_values(path, run):
    try:
        with open(path, newline="") as handle:
            records = list(csv.reader(handle))
    except OSError as problem:
        raise ReportError(f"{path}: cannot read ({problem.strerror})") from None

    if not records or records[0] != VALUES_HEADER:
        raise ReportError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    for number, record in enumerate(records[1:], start=2):
        where = f"{path}:{number}"
        if len(record) != len(VALUES_HEADER):
            raise ReportError(f"{where}: expected {len(VALUES_HEADER)} fields, found {len(record)}")
        name, place, text, unit, netlist = record
        if place != run.corner and not place.startswith(run.corner + " "):
            raise ReportError(f"{where}: value at {place!r}, not at corner {run.corner}")
        if name not in run.rows:
            raise ReportError(f"{where}: row {name} has no verdict in the log")
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"{where}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise ReportError(f"{where}: value {text!r} is not finite")
        if netlist not in NETLISTS:
            raise ReportError(f"{where}: netlist {netlist!r} is none of {', '.join(NETLISTS)}")
        run.values.setdefault(name, []).append((value, unit))
        run.netlists.add(netlist)


def read_run(runs, bench, corner):
    run = Run(bench, corner)
    name = f"{bench}_{corner}"
    read_log(Path(runs) / f"{name}.log", run)
    read_values(Path(runs) / name / "spec" / "values.csv", run)
    return run


def read_corners(config):
    """The corners that the crossings configuration adds, in its order."""
    try:
        with open(config, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as problem:
        raise ReportError(f"{config}: cannot read ({problem.strerror})") from None
    except tomllib.TOMLDecodeError as problem:
        raise ReportError(f"{config}: {problem}") from None
    corners = data.get("corner", [])
    if not corners:
        raise ReportError(f"{config}: no [[corner]] entries")
    return corners


def describe_commit(root, leave_out=()):
    """Short commit name, with a note when the tree differs from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, check=True,
                              capture_output=True, text=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=root, check=True,
                                capture_output=True, text=True).stdout
    except (OSError, subprocess.CalledProcessError) as problem:
        raise ReportError(f"cannot name the commit: {problem}") from None
    changed = [line[3:] for line in status.splitlines() if line[3:] not in leave_out]
    return f"{head} with uncommitted changes" if changed else head


# rendering

def list_table(header, body, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return lines


def row_cell(run, name):
    status = run.rows[name].split(" on the ")[0]
    values = sorted(value for value, _ in run.values.get(name, []))
    if not values:
        return status
    unit = run.values[name][0][1]
    if values[0] == values[-1]:
        return f"{status}, {values[0]:.5g} {unit}"
    return f"{status}, {values[0]:.5g} to {values[-1]:.5g} {unit}"


def bench_section(bench, corners, runs):
    lines = [bench, "-" * len(bench), ""]

    row_names, figure_keys = [], []
    for corner in corners:
        run = runs[corner]
        row_names += [name for name in run.rows if name not in row_names]
        figure_keys += [key for key in run.figures if key not in figure_keys]

    body = []
    for name in row_names:
        body.append([f"row {name}"] + [row_cell(runs[corner], name) if name in runs[corner].rows else ""
                                       for corner in corners])
    for figure, condition in figure_keys:
        label = f"{figure}, {condition}" if condition else figure
        cells = []
        for corner in corners:
            run = runs[corner]
            if (figure, condition) in run.figures:
                cells.append(run.figures[(figure, condition)])
            elif any(failed == condition for failed, _ in run.failures):
                cells.append("failed")
            else:
                cells.append("")
        body.append([label] + cells)
    if not body:
        body.append(["(nothing printed)"] + ["failed" if runs[corner].failures else "" for corner in corners])
    lines += list_table(["Figure or row"] + list(corners), body)
    lines.append("")

    problems = []
    for corner in corners:
        run = runs[corner]
        for condition, text in run.failures:
            at = f"{corner} {condition}".strip()
            problems.append(f"At {at} the run failed: {text}")
        if run.exit_status:
            problems.append(f"At {corner} signoff sim exited with status {run.exit_status}.")
        problems += [f"At {corner} signoff sim also printed: {line}" for line in run.other]
    if problems:
        lines += [f"* {problem}" for problem in problems] + [""]
    return lines


def passives(corner):
    found = [f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner]
    return ", ".join(found) if found else "typical"


def render(corners, benches, runs, commit):
    names = [corner["name"] for corner in corners]
    netlists = sorted({netlist for run in runs.values() for netlist in run.netlists})
    source = " and the ".join(NETLISTS[netlist] for netlist in netlists) if netlists else "schematic"

    lines = [
        "Crossings",
        "=========",
        "",
        "The sign-off corners hold process, supply and temperature at the ends of the",
        "operating range together. The crossings pair them the other way, and set the",
        "passives against the transistors. They run outside CI, once before the corners",
        "count as closed.",
        "",
        "``make crossings`` runs each bench at each crossing corner with",
        "",
        f"   ``{COMMAND}``",
        "",
        "and then ``crossings/report.py`` writes this page from the logs and values.csv",
        f"files. These runs were made on commit {commit}.",
        f"Every row value was read on the {source}. A row shows its verdict and the",
        "range of its values, a figure the value or range that signoff printed. Failed",
        "runs and missed rows are kept as they were found.",
        "",
        "Corners",
        "-------",
        "",
    ]
    body = [[corner["name"], corner.get("process", ""), f"{corner.get('vdd', '')} V",
             f"{corner.get('temp', '')} C", passives(corner)] for corner in corners]
    lines += list_table(["Corner", "Process", "VDD", "Temperature", "Passives"], body)
    lines.append("")

    for bench in benches:
        lines += bench_section(bench, names, {name: runs[(bench, name)] for name in names})
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", required=True, help="crossings configuration")
    parser.add_argument("--runs", required=True, help="folder of the run logs and --out folders")
    parser.add_argument("--out", required=True, help="report to write")
    parser.add_argument("--root", default=".", help="git checkout to name")
    parser.add_argument("benches", nargs="+")
    args = parser.parse_args(argv)

    try:
        corners = read_corners(args.config)
        runs = {(bench, corner["name"]): read_run(args.runs, bench, corner["name"])
                for bench in args.benches for corner in corners}
        out = Path(args.out)
        commit = describe_commit(args.root, {os.path.relpath(out.resolve(), Path(args.root).resolve())})
    except ReportError as problem:
        print(f"crossings report: {problem}", file=sys.stderr)
        return 1

    out.write_text(render(corners, args.benches, runs, commit))
    return 0


if __name__ == "__main__":
    sys.exit(main())
