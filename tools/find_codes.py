#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).absolute().parent.parent
CONFIG = "signoff/reef.toml"
CORNERS = ("tt", "ss", "ff")
UNIT_INTERVAL_PS = 500.0
DESKEW_CODES = 128
REFERENCE_DESKEW = 64

# Far-end clock edge against the data edge, a bench condition that deskew must win back
FAR_DIE_SKEW_PS = 0.0

# Signed trim codes at which benches/slicer.sp measures the threshold
TRIM_POINTS = {-31: "threshold_m31_mv", -16: "threshold_m16_mv", 0: "threshold_0_mv",
               16: "threshold_p16_mv", 31: "threshold_p31_mv"}

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class SweepError(Exception):
    pass


# READING
def read_figures(path):
    """Every 'name = number' line of a bench log, the last value of a name winning."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} is missing")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        if math.isfinite(value):
            figures[match.group(1)] = value
    return figures


def need(figures, name, where):
    if name not in figures:
        raise SweepError(f"{where} printed no {name}")
    return figures[name]


def read_delay_table(path):
    """Delays in ps for codes 0 to 127 from deskew_delay.txt (code, delay, duty a line)."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} is missing")
    delays = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            code, delay = int(words[0]), float(words[1])
        except (ValueError, IndexError):
            raise SweepError(f"{path}:{number}: cannot read '{line.strip()}'") from None
        if not math.isfinite(delay) or not 0 <= code < DESKEW_CODES or code in delays:
            raise SweepError(f"{path}:{number}: bad entry '{line.strip()}'")
        delays[code] = delay
    if len(delays) != DESKEW_CODES:
        raise SweepError(f"{path} holds {len(delays)} codes, not {DESKEW_CODES}")
    return [delays[code] for code in range(DESKEW_CODES)]


# CHOICES
def choose_deskew(delays, reference_code, centre_offset_ps):
    """Code that moves the clock edges from centre_offset_ps after the eye centre onto it.

    The target may move by whole UIs, because the two slicers then swap halves of the word,
    which word alignment takes back. The target nearest the middle of the range is taken.
    """
    target = delays[reference_code] - centre_offset_ps
    low, high = min(delays), max(delays)
    middle = (low + high) / 2
    candidates = [target + turn * UNIT_INTERVAL_PS for turn in range(-8, 9)]
    candidates = [value for value in candidates if low <= value <= high]
    if not candidates:
        raise SweepError(f"no deskew code reaches {target:.1f} ps within one UI "
                         f"(range {low:.1f} to {high:.1f} ps)")
    best = min(candidates, key=lambda value: abs(value - middle))
    return min(range(len(delays)), key=lambda code: abs(delays[code] - best))


def trim_threshold(thresholds, signed_code):
    """Threshold in mV at a signed trim code, linear between the measured codes."""
    points = sorted(thresholds)
    if not points[0] <= signed_code <= points[-1]:
        raise SweepError(f"trim code {signed_code} is outside the measured codes")
    for left, right in zip(points, points[1:]):
        if left <= signed_code <= right:
            share = (signed_code - left) / (right - left)
            return thresholds[left] + share * (thresholds[right] - thresholds[left])
    return thresholds[points[-1]]


def choose_trim(thresholds, target_mv):
    """Signed trim code whose threshold lies nearest target_mv."""
    codes = range(min(thresholds), max(thresholds) + 1)
    return min(codes, key=lambda code: abs(trim_threshold(thresholds, code) - target_mv))


def raw_trim(signed_code):
    """6-bit trim word: bit 5 the sign (1 lowers the threshold), bits 4..0 the magnitude."""
    if not -31 <= signed_code <= 31:
        raise SweepError(f"trim code {signed_code} is outside -31 to 31")
    return (32 if signed_code < 0 else 0) + abs(signed_code)


# RUNS
def bench_folder(out, bench, corner):
    matches = sorted(Path(out).glob(f"**/{bench}/{corner}"))
    if len(matches) != 1:
        raise SweepError(f"no single run folder for {bench} at {corner} under {out}")
    return matches[0]


def simulate(benches, corners, out, environment=None):
    print(f"find_codes: {', '.join(benches)} at {', '.join(corners)}", file=sys.stderr)
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners),
               "--samples", "0", "--out", str(out)]
    # signoff sim exits non-zero when a row is missed, as the lane at the reference code may be,
    # so the run is judged by the logs that the benches leave, which main reads
    subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)


def corner_codes(corner, blocks, lanes):
    delays = read_delay_table(bench_folder(blocks, "deskew", corner) / "deskew_delay.txt")
    slicer = read_figures(bench_folder(blocks, "slicer", corner) / "run.log")
    preamp = read_figures(bench_folder(blocks, "preamp_ac", corner) / "run.log")
    lane = read_figures(bench_folder(lanes, "lane", corner) / "command.log")

    even = need(lane, "even_centre_offset_ps", f"lane at {corner}")
    odd = need(lane, "odd_centre_offset_ps", f"lane at {corner}")
    deskew = choose_deskew(delays, REFERENCE_DESKEW, (even + odd) / 2)

    thresholds = {code: need(slicer, name, f"slicer at {corner}") for code, name in TRIM_POINTS.items()}
    idle_mv = need(preamp, "out_idle_mv", f"preamp_ac at {corner}")
    trim = choose_trim(thresholds, idle_mv)

    entry = {"deskew": deskew, "trim_even": raw_trim(trim), "trim_odd": raw_trim(trim),
             "clock_phase_ps": FAR_DIE_SKEW_PS, "threshold_mv": trim_threshold(thresholds, trim)}
    note = (f"{corner}: at code {REFERENCE_DESKEW} the clock edges fall {even:.1f} ps (even) and "
            f"{odd:.1f} ps (odd) after the eye centre; preamplifier idle output "
            f"{idle_mv:.2f} mV; signed trim {trim}")
    return entry, note


def write_codes(path, table, notes, failed):
    lines = ["# Generated by tools/find_codes.py (make codes). Do not edit: rerun the sweep.",
             f"# Far-end clock skew {FAR_DIE_SKEW_PS:g} ps, reference deskew code {REFERENCE_DESKEW}."]
    for corner, entry in table.items():
        lines += ["", f"# {notes[corner]}", f"[{corner}]"]
        for key, value in entry.items():
            lines.append(f"{key} = {value:.2f}" if isinstance(value, float) else f"{key} = {value}")
    for corner, reason in failed.items():
        lines += ["", f"# {corner}: no codes, because {reason}"]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", action="append", choices=CORNERS)
    parser.add_argument("--output", default=str(ROOT / "benches" / "lane_codes.toml"))
    parser.add_argument("--reuse", action="store_true", help="read the runs left in build/codes")
    arguments = parser.parse_args()
    corners = tuple(arguments.corner or CORNERS)
    output = Path(arguments.output)

    # BLOCK SWEEPS
    blocks, lanes = ROOT / "build" / "codes" / "blocks", ROOT / "build" / "codes" / "lane"
    if not arguments.reuse:
        simulate(("deskew", "slicer", "preamp_ac"), corners, blocks)

    # LANE AT THE REFERENCE CODE
    with tempfile.TemporaryDirectory() as scratch:
        reference = Path(scratch) / "reference_codes.toml"
        reference.write_text("".join(
            f"[{corner}]\ndeskew = {REFERENCE_DESKEW}\nclock_phase_ps = {FAR_DIE_SKEW_PS}\n"
            for corner in corners))
        if not arguments.reuse:
            simulate(("lane",), corners, lanes, dict(os.environ, REEF_LANE_CODES=str(reference)))

    table, notes, failed = {}, {}, {}
    for corner in corners:
        try:
            table[corner], notes[corner] = corner_codes(corner, blocks, lanes)
        except SweepError as error:
            failed[corner] = str(error)
    write_codes(output, table, notes, failed)
    print(output.read_text())
    if failed:
        raise SweepError(f"no codes at {', '.join(failed)}")


if __name__ == "__main__":
    try:
        main()
    except SweepError as error:
        print(f"find_codes: {error}", file=sys.stderr)
        sys.exit(1)
