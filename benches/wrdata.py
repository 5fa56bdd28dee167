"""Reader for the number columns that ngspice's wrdata writes."""

import math
from pathlib import Path


def read_columns(path, count, error):
    """Rows of `count` finite numbers from `path`; anything else raises `error`."""
    try:
        text = Path(path).read_text()
    except OSError as problem:
        raise error(f"{path}: cannot read ({problem.strerror})") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != count:
            raise error(f"{path}:{number}: expected {count} columns, found {len(fields)}")
        try:
            values = tuple(float(field) for field in fields)
        except ValueError:
            raise error(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise error(f"{path}:{number}: non-finite value in {line.strip()!r}")
        rows.append(values)
    return rows
