# -----------------------------------------------------------------------------------------------------
# spicedata.py   Readers for ngspice output files and logs
# -----------------------------------------------------------------------------------------------------
"""Strict readers: anything missing, short or unparsed raises MeasurementError."""

import math
import re
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    pass


def read_wrdata(path, vectors, complex_values=False):
    """Columns of a wrdata file as arrays: the scale, then one array per vector.

    wrdata repeats the scale before every vector, and writes a real and an imaginary column per complex
    vector. The repeated scales must agree, which catches a file cut or shifted by a column.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: missing")
    width = 3 if complex_values else 2
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unparsed line") from None
        if len(row) != width * vectors:
            raise MeasurementError(f"{path}:{number}: {len(row)} columns, expected {width * vectors}")
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: fewer than two rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: value that is not finite")
    scale = data[:, 0]
    for index in range(1, vectors):
        if not np.allclose(data[:, width * index], scale, rtol=1e-9, atol=0):
            raise MeasurementError(f"{path}: scale of vector {index + 1} differs from the first")
    columns = []
    for index in range(vectors):
        start = width * index + 1
        if complex_values:
            columns.append(data[:, start] + 1j * data[:, start + 1])
        else:
            columns.append(data[:, start])
    return scale, columns


_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_values(text, names):
    """The values printed as 'name = number' for each of names; the last print of a name wins."""
    found = {}
    for line in text.splitlines():
        match = _VALUE.match(line)
        if match and match[1].lower() in names:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                raise MeasurementError(f"unparsed value in: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"not printed: {', '.join(missing)}")
    for name, value in found.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is not finite")
    return [found[name] for name in names]
