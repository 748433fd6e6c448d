"""Reading ngspice wrdata tables."""
import math
from pathlib import Path

import numpy as np


class ExtractError(Exception):
    """A waveform or table that cannot give a figure."""


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from vector name to array. The scale is under its own
    name (time, frequency, v-sweep). A name that appears twice in a row is a
    complex vector written as real and imaginary columns.
    """
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise ExtractError(f"{path}: no data rows")
    names = lines[0].split()
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise ExtractError(f"{path}: no header line of vector names")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise ExtractError(f"{path}:{number}: {len(words)} columns where the header has {len(names)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise ExtractError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise ExtractError(f"{path}:{number}: a value is not finite")
        rows.append(row)
    data = np.array(rows)

    # pair up complex columns
    table = {}
    column = 0
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def column(table, name, path="table"):
    """One vector of a table, with a clear error when it is missing."""
    if name not in table:
        raise ExtractError(f"{path}: no vector {name!r} (has {', '.join(table)})")
    return table[name]
