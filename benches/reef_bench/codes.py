import tomllib
from dataclasses import dataclass
from pathlib import Path


@dataclass
class LaneCodes:
    deskew: int = 64            # 7-bit, 8 * coarse + fine
    trim_even: int = 0          # 6-bit, bit 5 the sign
    trim_odd: int = 0
    clock_phase_ps: float = -200.0  # centres the slicer clocks in the typical eye at deskew 64
    threshold_mv: float = 0.0   # trimmed slicer threshold at the slicer input


LIMITS = {"deskew": 128, "trim_even": 64, "trim_odd": 64}


def load_codes(path, corner):
    """Codes for one corner. A missing file is an error, never a default."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing (make codes writes it)")

    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}")
    if corner not in table:
        raise ValueError(f"{path} has no table [{corner}]")

    entry = dict(table[corner])
    unknown = set(entry) - {"deskew", "trim_even", "trim_odd", "clock_phase_ps", "threshold_mv"}
    if unknown:
        raise ValueError(f"{path} [{corner}]: unknown keys {', '.join(sorted(unknown))}")
    for key, limit in LIMITS.items():
        if key in entry and not (isinstance(entry[key], int) and 0 <= entry[key] < limit):
            raise ValueError(f"{path} [{corner}]: {key} must be an integer from 0 to {limit - 1}")
    for key in ("clock_phase_ps", "threshold_mv"):
        if key in entry:
            entry[key] = float(entry[key])
    return LaneCodes(**entry)
