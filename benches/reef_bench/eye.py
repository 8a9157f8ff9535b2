from dataclasses import dataclass

import numpy as np


def wrap(value, period):
    """Value folded into [-period/2, period/2)."""
    return (np.asarray(value) + period / 2.0) % period - period / 2.0


def fold(times, edges, unit_interval):
    """Phase of each time after the latest edge at or before it, modulo the UI.

    Times before the first edge are dropped.
    """
    times = np.asarray(times, dtype=float)
    edges = np.asarray(edges, dtype=float)
    index = np.searchsorted(edges, times, side="right") - 1
    keep = index >= 0
    return (times[keep] - edges[index[keep]]) % unit_interval


def circular_mean(phases, period):
    if len(phases) == 0:
        return float("nan")
    angle = 2.0 * np.pi * np.asarray(phases) / period
    mean = np.angle(np.mean(np.exp(1j * angle)))
    return (mean / (2.0 * np.pi) * period) % period


@dataclass
class Eye:
    width: float    # seconds
    centre: float   # phase after the reference edge, seconds
    count: int      # crossings folded


def largest_gap(phases, unit_interval):
    """Widest empty arc between phases on a circle of one UI.

    With no phases there is no crossing to bound an eye, and the width is zero.
    """
    phases = np.sort(np.asarray(phases, dtype=float) % unit_interval)
    if len(phases) == 0:
        return Eye(0.0, float("nan"), 0)

    gaps = np.diff(np.concatenate((phases, [phases[0] + unit_interval])))
    widest = int(np.argmax(gaps))
    centre = (phases[widest] + gaps[widest] / 2.0) % unit_interval
    return Eye(float(gaps[widest]), float(centre), len(phases))


def eye_at(crossing_times, reference_edges, unit_interval):
    return largest_gap(fold(crossing_times, reference_edges, unit_interval), unit_interval)


def centre_offset(eye, edge_phase, unit_interval):
    """Signed distance from the eye centre to a clock edge, in seconds."""
    return float(wrap(edge_phase - eye.centre, unit_interval))
