import math
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    pass


def read_wrdata(path, names):
    """Return {"time": array, name: array, ...} for the columns written in order.

    The header must hold a time column and one column for each name. Every row
    must parse as finite numbers, and time must never decrease.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"waveform file {path} is missing")

    with path.open() as stream:
        header = stream.readline().split()
        width = len(names) + 1
        if len(header) != width:
            raise WaveformError(
                f"{path}: header has {len(header)} columns, expected {width} "
                f"(time and {', '.join(names)})")

        rows = []
        for number, line in enumerate(stream, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != width:
                raise WaveformError(
                    f"{path} line {number}: {len(fields)} fields, expected {width}")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise WaveformError(f"{path} line {number}: not a number: {line.strip()!r}")
            if not all(math.isfinite(value) for value in row):
                raise WaveformError(f"{path} line {number}: value is not finite")
            rows.append(row)

    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two data rows")

    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) < 0):
        step = int(np.argmax(np.diff(time) < 0))
        raise WaveformError(f"{path}: time runs backwards after row {step + 1}")

    columns = {"time": time}
    for index, name in enumerate(names, start=1):
        columns[name] = table[:, index]
    return columns
