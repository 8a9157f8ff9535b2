import numpy as np


def crossings(time, values, level, direction=0):
    """Times where values cross level, linearly interpolated.

    direction is +1 for rising, -1 for falling and 0 for both. A sample lying
    exactly on the level counts once, at the step that leaves it.
    """
    time = np.asarray(time, dtype=float)
    above = np.asarray(values, dtype=float) >= level
    change = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        change = change[above[change + 1]]
    elif direction < 0:
        change = change[~above[change + 1]]

    values = np.asarray(values, dtype=float)
    before = values[change]
    after = values[change + 1]
    span = after - before
    fraction = np.where(span != 0, (level - before) / np.where(span != 0, span, 1.0), 0.0)
    return time[change] + fraction * (time[change + 1] - time[change])


def time_mean(time, values, start, stop):
    """Mean of a piecewise-linear waveform between start and stop."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    slack = 1e-6 * (stop - start)
    if not (time[0] - slack <= start < stop <= time[-1] + slack):
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the waveform")
    start, stop = max(start, time[0]), min(stop, time[-1])

    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    area = np.sum((samples[1:] + samples[:-1]) * np.diff(grid)) / 2.0
    return area / (stop - start)
