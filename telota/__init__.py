import re
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)")


def read_wrdata(path, columns=None):
    """Read an ngspice wrdata text file into a 2-D float array, one row a line.

    Blank lines and lines starting with # are skipped. Every other line must
    hold the same number of numbers (columns, when given), or ValueError names
    the line.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a line of numbers: {line.strip()[:60]!r}") from None
        expected = columns if columns is not None else (len(rows[0]) if rows else len(row))
        if len(row) != expected:
            raise ValueError(f"{path}:{number}: {len(row)} numbers where {expected} are expected")
        if not np.all(np.isfinite(row)):
            raise ValueError(f"{path}:{number}: value is not finite")
        rows.append(row)
    if not rows:
        raise ValueError(f"{path}: no data")
    return np.array(rows)


def read_figures(text):
    """The name = number lines of a run log, as a dict; other lines are skipped."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found
