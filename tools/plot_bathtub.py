#!/usr/bin/env python3
import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).absolute().parent.parent
UNIT_INTERVAL_PS = 500.0
SLICERS = ("even", "odd")
HEADER = ("run", "corner", "source")
FLOOR = -20   # log10 BER, lower values are drawn on the floor


class ModelOutputError(Exception):
    pass


@dataclass
class Margin:
    lane: int
    slicer: str
    left_ps: float
    right_ps: float
    margin_ui: float


@dataclass
class Bathtubs:
    header: dict
    target: float
    margins: list
    curves: dict = field(default_factory=dict)   # (lane, slicer): (phase_ps, ber_left, ber_right)


# READING

def read_rows(path):
    """Rows of a model output file as (line number, words), without comments and blank lines."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelOutputError(f"{path}: cannot be read ({error.strerror})") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words and not words[0].startswith("#"):
            rows.append((number, words))
    if not rows:
        raise ModelOutputError(f"{path}: no data")
    return rows


def to_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ModelOutputError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ModelOutputError(f"{where}: '{text}' is not finite")
    return value


def to_integer(text, where, limit):
    value = to_number(text, where)
    if value != int(value) or not 0 <= value < limit:
        raise ModelOutputError(f"{where}: '{text}' is not an integer from 0 to {limit - 1}")
    return int(value)


def read_header(rows, path):
    header = {}
    for number, words in rows:
        if words[0] in HEADER:
            if len(words) < 2:
                raise ModelOutputError(f"{path}:{number}: {words[0]} has no value")
            header[words[0]] = " ".join(words[1:])
    missing = [key for key in HEADER if key not in header]
    if missing:
        raise ModelOutputError(f"{path}: missing {', '.join(missing)}")
    return header


def check_width(words, width, where):
    if len(words) != width:
        raise ModelOutputError(f"{where}: {words[0]} row needs {width} fields, found {len(words)}")


def to_slicer(text, where):
    if text not in SLICERS:
        raise ModelOutputError(f"{where}: slicer '{text}' is neither even nor odd")
    return text


def read_bathtubs(path):
    rows = read_rows(path)
    header = read_header(rows, path)
    target = None
    margins = []
    points = {}
    for number, words in rows:
        where = f"{path}:{number}"
        key = words[0]
        if key in HEADER:
            continue
        if key == "target":
            check_width(words, 2, where)
            target = to_number(words[1], where)
        elif key == "margin":
            check_width(words, 6, where)
            margins.append(Margin(to_integer(words[1], where, 16), to_slicer(words[2], where),
                                  *(to_number(word, where) for word in words[3:])))
        elif key == "point":
            check_width(words, 6, where)
            slicer = (to_integer(words[1], where, 16), to_slicer(words[2], where))
            phase, left, right = (to_number(word, where) for word in words[3:])
            if left < 0 or right < 0:
                raise ModelOutputError(f"{where}: negative BER")
            points.setdefault(slicer, []).append((phase, left, right))
        else:
            raise ModelOutputError(f"{where}: unknown row '{key}'")

    if target is None or not 0 < target < 1:
        raise ModelOutputError(f"{path}: no BER target between 0 and 1")
    named = [(margin.lane, margin.slicer) for margin in margins]
    if not margins or len(set(named)) != len(named):
        raise ModelOutputError(f"{path}: margin rows missing or repeated")
    if set(named) != set(points):
        raise ModelOutputError(f"{path}: margin rows and bathtub points name different slicers")

    curves = {}
    for slicer, values in points.items():
        phase, left, right = (np.array(column) for column in zip(*values))
        if len(phase) < 2 or np.any(np.diff(phase) <= 0):
            raise ModelOutputError(f"{path}: lane {slicer[0]} {slicer[1]} needs rising phases")
        curves[slicer] = (phase, left, right)
    return Bathtubs(header, target, margins, curves)


def worst(margins):
    """The slicer with the smallest margin, the first listed on a tie."""
    return min(margins, key=lambda margin: margin.margin_ui)


# DRAWING

def log_ber(values):
    with np.errstate(divide="ignore"):
        return np.maximum(np.log10(values), FLOOR)


def draw(bathtubs, output):
    colours = {"even": "tab:blue", "odd": "tab:orange"}
    figure, axes = plt.subplots(figsize=(6, 3.8), dpi=80)
    for (lane, slicer), (phase, left, right) in sorted(bathtubs.curves.items()):
        label = f"{slicer} slicer" if lane == 0 else None
        axes.plot(phase / UNIT_INTERVAL_PS, log_ber(left + right), color=colours[slicer], linewidth=0.5,
                  alpha=0.6, label=label)

    # worst slicer and its margin at the target
    least = worst(bathtubs.margins)
    phase, left, right = bathtubs.curves[(least.lane, least.slicer)]
    level = math.log10(bathtubs.target)
    half = least.margin_ui / 2
    axes.plot(phase / UNIT_INTERVAL_PS, log_ber(left + right), color="black", linewidth=1.2,
              label=f"lane {least.lane} {least.slicer}, worst")
    axes.axhline(level, color="tab:red", linewidth=0.8, linestyle="--", label=f"target {bathtubs.target:g}")
    axes.plot([least.left_ps / UNIT_INTERVAL_PS, least.right_ps / UNIT_INTERVAL_PS], [level, level], "ko",
              markersize=4)
    axes.annotate("", xy=(-half, level - 2), xytext=(half, level - 2),
                  arrowprops={"arrowstyle": "<->", "linewidth": 0.8})
    axes.text(0, level - 2.6, f"margin {least.margin_ui:.3f} UI", ha="center", va="top", fontsize=8)

    axes.axvline(0, color="grey", linewidth=0.6)
    axes.set_xlim(-0.6, 0.6)
    axes.set_ylim(FLOOR, 0)
    axes.set_xlabel("phase from the slicer's sampling instant (UI)")
    axes.set_ylabel("log10 BER")
    header = bathtubs.header
    axes.set_title(f"Bathtub of every slicer, model at {header['corner']}, {header['source']} parameters\n"
                   f"{header['run']}", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="upper center")
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, metadata={"Description": "Generated by make plots (tools/plot_bathtub.py)"})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Bathtub of every slicer from reef_model run --bathtub")
    parser.add_argument("--data", default=str(ROOT / "build" / "plots" / "bathtub_tt.txt"))
    parser.add_argument("--output", default=str(ROOT / "doc" / "img" / "bathtub_tt.png"))
    arguments = parser.parse_args(argv)
    try:
        bathtubs = read_bathtubs(arguments.data)
    except ModelOutputError as error:
        print(f"plot_bathtub: {error}", file=sys.stderr)
        return 1
    draw(bathtubs, arguments.output)
    least = worst(bathtubs.margins)
    print(f"plot_bathtub: {len(bathtubs.curves)} slicers, margin {least.margin_ui:.4f} UI "
          f"(lane {least.lane} {least.slicer}) to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
