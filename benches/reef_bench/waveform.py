import math
from pathlib import Path

import numpy as np


class WaveformError(Exception):
    pass


def read_wrdata(path, probes):
    """Return {"time": array, name: array, ...} from a wrdata file.

    probes maps each name to the vector written for it, in column order. The
    header must read time and then exactly those vectors. Every row must parse
    as finite numbers, and time must never decrease.
    """
    names = list(probes)
    expected = ["time"] + [vector.lower() for vector in probes.values()]
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"waveform file {path} is missing")

    with path.open() as stream:
        header = [word.lower() for word in stream.readline().split()]
        width = len(expected)
        if header != expected:
            raise WaveformError(
                f"{path}: header reads {' '.join(header) or 'nothing'}, "
                f"expected {' '.join(expected)}")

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
