import math
import pathlib
import re

import numpy as np


class BlockRunError(RuntimeError):
    """A block-run file that is missing, empty or garbled."""


_FIGURE = re.compile(r"^\s*([A-Za-z_][\w .]*?)\s*=\s*(\S+)\s*$")


def figures(text, names, source):
    """The numbers printed as 'name = value' in a run's log, for each name asked."""
    found = {}
    for line in text.splitlines():
        m = _FIGURE.match(line)
        if m and m.group(1) in names:
            try:
                value = float(m.group(2))
            except ValueError as exc:
                raise BlockRunError(f"{source}: '{line.strip()}' is not a number") from exc
            if not math.isfinite(value):
                raise BlockRunError(f"{source}: '{line.strip()}' is not finite")
            found[m.group(1)] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise BlockRunError(f"{source}: no line for {', '.join(missing)}")
    return found


def table(path, columns=2):
    """A table written by ngspice's wrdata (x, y for each vector), as one array a column."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BlockRunError(f"{path}: block-run file missing")
    rows = []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        parts = line.split()
        if len(parts) != columns:
            raise BlockRunError(f"{path}:{n}: expected {columns} columns, read '{line.strip()}'")
        try:
            rows.append([float(p) for p in parts])
        except ValueError as exc:
            raise BlockRunError(f"{path}:{n}: not a number: '{line.strip()}'") from exc
    if len(rows) < 2:
        raise BlockRunError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BlockRunError(f"{path}: a value is not finite")
    return tuple(data[:, k] for k in range(columns))
