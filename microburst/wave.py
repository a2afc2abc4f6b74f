# ==============================================================================
# wave.py    reader for ngspice wrdata tables
# ==============================================================================

from pathlib import Path

import numpy as np


def _parse_row(line, number):
    try:
        row = [float(item) for item in line.split()]
    except ValueError:
        raise ValueError(f"line {number}: non-numeric entry in {line.strip()!r}") from None
    if not all(np.isfinite(row)):
        raise ValueError(f"line {number}: non-finite entry in {line.strip()!r}")
    return row


def _is_header(line):
    try:
        float(line.split()[0])
    except ValueError:
        return True
    return False


def read(path, names=None):
    """Read a wrdata file into {name: (t, v)}, names from the caller or the header."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such wrdata file")
    lines = [(number, line) for number, line in enumerate(path.read_text().splitlines(), 1)
             if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty wrdata file")

    # Header from `set wr_vecnames`
    header = None
    if _is_header(lines[0][1]):
        header = lines[0][1].split()
        lines = lines[1:]
    if not lines:
        raise ValueError(f"{path}: header but no data")

    rows = []
    for number, line in lines:
        row = _parse_row(line, number)
        if rows and len(row) != len(rows[0]):
            raise ValueError(f"{path}: line {number} has {len(row)} columns, "
                             f"expected {len(rows[0])}")
        rows.append(row)
    table = np.array(rows)
    columns = table.shape[1]

    # Paired columns (t v t v ...) repeat the scale, unlike `set wr_singlescale`
    single = not (columns % 2 == 0 and
                  all(np.array_equal(table[:, 0], table[:, k]) for k in range(0, columns, 2)))
    if header is not None:
        if len(header) != columns:
            raise ValueError(f"{path}: header names {len(header)} columns, data has {columns}")
        if names is None:
            names = header[1:] if single else header[1::2]
    elif names is None:
        raise ValueError(f"{path}: no header, so vector names must be given")

    names = list(names)
    expected = len(names) + 1 if single else 2 * len(names)
    if columns != expected:
        raise ValueError(f"{path}: {columns} columns do not fit {len(names)} vectors")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector name in {names}")

    waves = {}
    for index, name in enumerate(names):
        if single:
            t, v = table[:, 0], table[:, index + 1]
        else:
            t, v = table[:, 2 * index], table[:, 2 * index + 1]
        if np.any(np.diff(t) < 0):
            raise ValueError(f"{path}: time runs backwards for {name}")
        waves[name] = (t.copy(), v.copy())
    return waves
