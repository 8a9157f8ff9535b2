import math
import tomllib
from dataclasses import dataclass
from pathlib import Path


@dataclass
class LaneCodes:
    deskew: int             # 7-bit, 8 * coarse + fine
    trim_even: int          # 6-bit, bit 5 the sign
    trim_odd: int
    clock_phase_ps: float   # far-end rising clock edge after a data edge
    threshold_mv: float     # trimmed slicer threshold at the slicer input


INTEGERS = {"deskew": 128, "trim_even": 64, "trim_odd": 64}
REALS = {"clock_phase_ps": 1000.0, "threshold_mv": 200.0}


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


def load_codes(path, corner):
    """Codes for one corner from a TOML file. A missing file, table or key is an error."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}")
    if corner not in table:
        raise ValueError(f"{path} has no table [{corner}]")
    return check_codes(table[corner], f"{path} [{corner}]")
