"""Phase margin and unity-gain frequency of the loop bench, one pair an input level.

The loop deck writes, for each input level (named in the file), the loop gain
T = -V(OUT)/V(INN) as three columns: frequency in Hz, real part, imaginary part. The margin is
the smallest of those at every downward 0 dB crossing, so a loop gain that comes back above
0 dB cannot hide a worse one. The phase is unwrapped along the sweep from its lowest
frequency, whose phase is taken in (-270, 90] degrees, so a loop whose phase runs past -180
before the crossing gets a negative margin and is never folded back into a positive one.

The buffer's loop gain starts near 0 degrees, or near -90 where the first pole lies below
the sweep. One that starts beyond -135 has the wrong sign at low frequency, which means an
internal positive feedback, and it fails whatever its margin at the crossing.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

from wrdata import read_columns

# 0.2 V, VDD/2 and VDD-0.2 V, then the NMOS pair's turn-on from 1.00 to 1.40 V
TURN_ON_MV = range(1000, 1401, 50)
GAINS = ("loop_low.txt", "loop_mid.txt", "loop_high.txt") + tuple(f"loop_{level}.txt" for level in TURN_ON_MV)
MINIMUM_POINTS = 3
LOWEST_START_DEG = -135.0


class LoopError(Exception):
    pass


def read_gain(path):
    """Frequencies and complex loop gain from a file of wrdata's three columns."""
    frequencies, gains = [], []
    for frequency, real, imaginary in read_columns(path, 3, LoopError):
        if real == 0.0 and imaginary == 0.0:
            raise LoopError(f"{path}: zero loop gain at {frequency:g} Hz has no phase")
        frequencies.append(frequency)
        gains.append(complex(real, imaginary))

    if len(frequencies) < MINIMUM_POINTS:
        raise LoopError(f"{path}: {len(frequencies)} points, at least {MINIMUM_POINTS} needed")
    if frequencies[0] <= 0.0 or any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise LoopError(f"{path}: frequency is not positive and rising")
    return np.array(frequencies), np.array(gains)


def phase_margin(frequencies, gains):
    """(phase margin in degrees, unity-gain frequency in Hz) at the worst downward 0 dB crossing."""
    frequencies = np.asarray(frequencies, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    magnitude_db = 20.0 * np.log10(np.abs(gains))

    downward = np.nonzero((magnitude_db[:-1] >= 0.0) & (magnitude_db[1:] < 0.0))[0]
    if downward.size == 0:
        raise LoopError("the loop gain never falls through 0 dB in the sweep")

    phase = np.degrees(np.unwrap(np.angle(gains)))
    # lowest-frequency phase into (-270, 90]
    phase -= 360.0 * math.ceil((phase[0] - 90.0) / 360.0)
    if phase[0] <= LOWEST_START_DEG:
        raise LoopError(f"the loop gain is inverted at {frequencies[0]:g} Hz "
                        f"(phase {phase[0]:.1f} deg, {magnitude_db[0]:.1f} dB)")

    crossings = []
    for k in downward:
        # linear in log frequency between the two samples either side
        fraction = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
        log_f = math.log10(frequencies[k]) + fraction * (math.log10(frequencies[k + 1]) - math.log10(frequencies[k]))
        phase_at_unity = phase[k] + fraction * (phase[k + 1] - phase[k])
        crossings.append((180.0 + phase_at_unity, 10.0 ** log_f))
    return min(crossings)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("loop_pm: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    # every file is read before any figure is printed, so a bad one leaves none
    try:
        figures = [phase_margin(*read_gain(Path(folder) / name)) for name in GAINS]
    except LoopError as error:
        print(f"loop_pm: {error}", file=sys.stderr)
        return 1

    for margin, unity in figures:
        print(f"pm = {margin:.3f}")
        print(f"ugf_mhz = {unity * 1e-6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
