"""Boost bursts after each input step, from the current into the column, printed as their most."""

import os
import sys
from pathlib import Path

import numpy as np

from wrdata import read_columns

# The class-AB pair alone carries at most about 0.4 mA (230 mV across Rc at ff_hot in a slew), so a
# column current past 0.6 mA is a boost. Runs of one sign closer than 20 ns are one burst with ripple.
ON_CURRENT = 0.6e-3
MERGE_GAP = 20e-9
EDGE_STEP = 1e-3
MINIMUM_POINTS = 3


class BurstError(Exception):
    pass


def read_record(path):
    """Time, DAC voltage and column current from wrdata's three columns (wr_singlescale)."""
    rows = read_columns(path, 3, BurstError)
    if len(rows) < MINIMUM_POINTS:
        raise BurstError(f"{path}: {len(rows)} points, at least {MINIMUM_POINTS} needed")
    time, dac, current = (np.array(column) for column in zip(*rows))
    if np.any(np.diff(time) <= 0):
        raise BurstError(f"{path}: time does not rise monotonically")
    return time, dac, current


def step_starts(time, dac):
    """Start time of each DAC edge: the first sample of each run of samples that move."""
    moving = np.abs(np.diff(dac)) > EDGE_STEP
    starts = [index for index in range(len(moving)) if moving[index] and (index == 0 or not moving[index - 1])]
    return [time[index] for index in starts]


def count_bursts(time, current):
    """Runs of |current| above ON_CURRENT, one sign each, with gaps under MERGE_GAP closed."""
    sign = np.where(current > ON_CURRENT, 1, np.where(current < -ON_CURRENT, -1, 0))
    bursts = []
    for index in np.nonzero(sign)[0]:
        if bursts and bursts[-1][0] == sign[index] and time[index] - bursts[-1][2] < MERGE_GAP:
            bursts[-1][2] = time[index]
        else:
            bursts.append([sign[index], time[index], time[index]])
    return len(bursts)


def most_bursts(time, dac, current):
    """The most bursts that follow any one step, each step counted up to the next one."""
    starts = step_starts(time, dac)
    if not starts:
        raise BurstError("no input step in the record")
    ends = starts[1:] + [time[-1] + 1.0]
    counts = []
    for start, end in zip(starts, ends):
        inside = (time >= start) & (time < end)
        counts.append(count_bursts(time[inside], current[inside]))
    return max(counts)


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("bursts: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    if not argv:
        print("bursts: name the record files", file=sys.stderr)
        return 1

    try:
        figure = max(most_bursts(*read_record(Path(folder) / name)) for name in argv)
    except BurstError as error:
        print(f"bursts: {error}", file=sys.stderr)
        return 1

    print(f"bursts = {figure}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
