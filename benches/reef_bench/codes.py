import math
from dataclasses import dataclass


@dataclass
class LaneCodes:
    deskew: int             # 7-bit, 8 * coarse + fine
    trim_even: int          # 6-bit, bit 5 the sign
    trim_odd: int
    clock_phase_ps: float       # far-end rising clock edge after a data edge
    threshold_even_mv: float    # trimmed thresholds at the slicer input
    threshold_odd_mv: float


INTEGERS = {"deskew": 128, "trim_even": 64, "trim_odd": 64}
REALS = {"clock_phase_ps": 1000.0, "threshold_even_mv": 400.0, "threshold_odd_mv": 400.0}


def check_codes(entry, where):
    """LaneCodes from a mapping. Every key must be present, of its type and in range."""
    if not isinstance(entry, dict):
        raise ValueError(f"{where}: not a table")
    unknown = set(entry) - set(INTEGERS) - set(REALS)
    if unknown:
        raise ValueError(f"{where}: unknown keys {', '.join(sorted(unknown))}")
    missing = (set(INTEGERS) | set(REALS)) - set(entry)
    if missing:
        raise ValueError(f"{where}: missing keys {', '.join(sorted(missing))}")

    values = {}
    for key, limit in INTEGERS.items():
        value = entry[key]
        # bool is an int in Python, so it is named here to be refused
        if isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < limit:
            raise ValueError(f"{where}: {key} = {value!r} must be an integer from 0 to {limit - 1}")
        values[key] = value
    for key, bound in REALS.items():
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{where}: {key} = {value!r} must be a number")
        if not math.isfinite(value) or abs(value) > bound:
            raise ValueError(f"{where}: {key} = {value!r} must be finite and within +-{bound:g}")
        values[key] = float(value)
    return LaneCodes(**values)
