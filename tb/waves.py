import math
import re
from pathlib import Path

import numpy as np


class WaveError(ValueError):
    pass


def read_table(path, names=None):
    """{column name: array} of a wrdata file with one scale column and a header of names."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two rows of data")
    header = lines[0].split()
    if any(re.fullmatch(r"[-+0-9.eE]+", word) for word in header):
        raise WaveError(f"{path}: the first line is not a header of names (set wr_vecnames)")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise WaveError(f"{path}:{number}: {len(words)} columns where the header has {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
        if not all(map(math.isfinite, values)):
            raise WaveError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    data = np.array(rows)
    table = {name.lower(): data[:, index] for index, name in enumerate(header)}
    for name in names or ():
        if name.lower() not in table:
            raise WaveError(f"{path}: no column {name} (there are {', '.join(header)})")
    return table


def column(table, name):
    key = name.lower()
    if key not in table:
        raise WaveError(f"no column {name}")
    return table[key]


def figures(text):
    """{name: value} of the lines 'name = number' in a log; a name given twice keeps its last value."""
    found = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", text):
        found[match[1].lower()] = float(match[2])
    return found
