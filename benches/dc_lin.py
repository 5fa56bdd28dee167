"""DC linearity of the column: largest deviation from the best-fit line, in mV."""

import os
import sys
from pathlib import Path

import numpy as np

from wrdata import read_columns

SWEEPS = ("dc_lin_fast.txt", "dc_lin_eco.txt")
MINIMUM_POINTS = 3


class SweepError(Exception):
    pass


def read_sweep(path):
    """Input and column voltages from a file of wrdata's two columns."""
    rows = read_columns(path, 2, SweepError)
    inputs = [value_in for value_in, _ in rows]
    columns = [value_col for _, value_col in rows]

    if len(inputs) < MINIMUM_POINTS:
        raise SweepError(f"{path}: {len(inputs)} points, at least {MINIMUM_POINTS} needed")
    # Two sweeps written into one file would restart the input, and the fit would mix them.
    if any(later <= earlier for earlier, later in zip(inputs, inputs[1:])):
        raise SweepError(f"{path}: input does not rise monotonically")
    return np.array(inputs), np.array(columns)


def deviation_mv(inputs, columns):
    """Largest |column - least-squares line| over the sweep, in mV."""
    inputs = np.asarray(inputs, dtype=float)
    columns = np.asarray(columns, dtype=float)

    # centred input for a well-conditioned fit
    centred = inputs - inputs.mean()
    design = np.column_stack((centred, np.ones_like(centred)))
    coefficients, *_ = np.linalg.lstsq(design, columns, rcond=None)
    residual = columns - design @ coefficients
    return float(np.max(np.abs(residual))) * 1e3


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("dc_lin: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    # every file is read before any figure is printed, so a bad one leaves none
    try:
        figures = [deviation_mv(*read_sweep(Path(folder) / name)) for name in SWEEPS]
    except SweepError as error:
        print(f"dc_lin: {error}", file=sys.stderr)
        return 1

    for figure in figures:
        print(f"dev_max = {figure:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
