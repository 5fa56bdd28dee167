#!/usr/bin/env python3
"""Run the panel example in Icarus in both modes and time every line."""

import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

MODEL = Path(__file__).resolve().parent
LINES = 64
MODES = [("fast", 1, 2.5e-6), ("economy", 0, 6.0e-6)]
LINE_REPORT = re.compile(r"line (\d+) worst (\S+) mV column (\d+) code (\d+) to (\d+)$")


class PanelError(Exception):
    pass


def compile_panel(folder):
    binary = folder / "panel.vvp"
    command = ["iverilog", "-g2012", "-I", str(MODEL), "-o", str(binary),
               str(MODEL / "panel.sv"), str(MODEL / "punbuf.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise PanelError("iverilog: " + (result.stderr or result.stdout).strip())
    return binary


def run_mode(binary, name, mode, line_time):
    command = ["vvp", "-n", str(binary), f"+mode={mode}", f"+line_time={line_time}",
               f"+lines={LINES}"]
    process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True, bufsize=1)
    started = time.monotonic()
    last = None
    records = []
    complaints = []

    # vvp flushes after every line, so the stamp is taken when the line ends
    for text in process.stdout:
        text = text.strip()
        now = time.monotonic()
        match = LINE_REPORT.match(text)
        if text == "start":
            last = now
        elif match and last is not None:
            line, worst, column, before, after = match.groups()
            record = (int(line), float(worst), int(column), int(before), int(after), now - last)
            records.append(record)
            last = now
            print(f"{name:8s} line {record[0]:2d}  worst {record[1]:7.3f} mV  column "
                  f"{record[2]:3d}  code {record[3]:4d} to {record[4]:4d}  "
                  f"run {record[5]:7.2f} s", flush=True)
        elif "$finish called" not in text:
            complaints.append(text)
    status = process.wait()
    total = time.monotonic() - started

    if status != 0 or any(text.startswith(("ERROR", "FATAL")) for text in complaints):
        raise PanelError(f"vvp in {name} mode: exit status {status}\n" + "\n".join(complaints))
    if complaints:
        raise PanelError(f"vvp in {name} mode printed:\n" + "\n".join(complaints))
    if [record[0] for record in records] != list(range(1, LINES + 1)):
        raise PanelError(f"vvp in {name} mode reported {len(records)} of {LINES} lines")
    for record in records:
        if record[1] != record[1]:
            raise PanelError(f"worst error of line {record[0]} in {name} mode is not a number")
    return records, total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/panel", help="folder for the compiled bench")
    arguments = parser.parse_args()
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)

    try:
        binary = compile_panel(folder)
        summaries = []
        for name, mode, line_time in MODES:
            records, total = run_mode(binary, name, mode, line_time)
            worst = max(records, key=lambda record: record[1])
            mean = sum(record[5] for record in records) / len(records)
            summaries.append(f"{name:8s} line time {line_time * 1e6:.1f} us  worst error "
                             f"{worst[1]:.3f} mV (line {worst[0]}, column {worst[2]}, code "
                             f"{worst[3]} to {worst[4]})  run time {mean:.2f} s per line, "
                             f"{total:.1f} s in all")
    except (PanelError, OSError) as error:
        print(f"panel: {error}", file=sys.stderr)
        return 1

    print()
    for summary in summaries:
        print(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main())
