#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).absolute().parent))
from plot_bathtub import (ROOT, ModelOutputError, check_width, read_header, read_rows,  # noqa: E402
                          to_integer, to_number)

LANES = (0, 5, 10, 15)
CODES = (("deskew", 128), ("trim_even", 64), ("trim_odd", 64))


def signed_trim(code):
    """Trim step of a 6-bit sign and magnitude code, bit 5 set for a lower threshold."""
    return -(code & 31) if code & 32 else code & 31


def read_trace(path):
    rows = read_rows(path)
    header = read_header(rows, path)
    training_us = None
    changes = {}
    for number, words in rows:
        where = f"{path}:{number}"
        key = words[0]
        if key in header:
            continue
        if key == "training_us":
            check_width(words, 2, where)
            training_us = to_number(words[1], where)
        elif key == "code":
            check_width(words, 6, where)
            time = to_number(words[1], where)
            lane = to_integer(words[2], where, 16)
            codes = [to_integer(word, f"{where} {name}", limit) for word, (name, limit) in zip(words[3:], CODES)]
            previous = changes.setdefault(lane, [])
            if previous and time < previous[-1][0]:
                raise ModelOutputError(f"{where}: time goes back on lane {lane}")
            previous.append((time, *codes))
        else:
            raise ModelOutputError(f"{where}: unknown row '{key}'")
    if training_us is None or training_us <= 0:
        raise ModelOutputError(f"{path}: no positive training_us")
    return header, training_us, {lane: np.array(values) for lane, values in changes.items()}


def draw(header, training_us, changes, lanes, output):
    end = training_us * 1.04
    figure, axes = plt.subplots(3, 1, figsize=(6, 5.4), dpi=80, sharex=True)
    labels = ("deskew code", "trim_even (steps)", "trim_odd (steps)")
    for lane in lanes:
        values = changes[lane]
        time = np.append(values[:, 0], end)
        for column, (axis, label) in enumerate(zip(axes, labels), 1):
            codes = values[:, column].astype(int)
            if column > 1:
                codes = np.array([signed_trim(code) for code in codes])
            axis.step(time, np.append(codes, codes[-1]), where="post", linewidth=0.9, label=f"lane {lane}")
            axis.set_ylabel(label, fontsize=8)

    for axis in axes:
        axis.axvline(training_us, color="black", linewidth=0.8, linestyle="--")
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=8)
    axes[0].set_ylim(0, 128)
    axes[0].text(training_us, 124, "train_done ", fontsize=7, ha="right", va="top")
    axes[1].legend(fontsize=7, ncol=2, loc="lower right")
    axes[-1].set_xlim(0, end)
    axes[-1].set_xlabel("link time from the start write (us)")
    axes[0].set_title(f"Training codes from reef_top, model at {header['corner']}, {header['source']} parameters\n"
                      f"{header['run']}", fontsize=9)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Training codes from reef_model run --trace")
    parser.add_argument("--data", default=str(ROOT / "build" / "plots" / "training_tt.txt"))
    parser.add_argument("--output", default=str(ROOT / "doc" / "img" / "training_tt.png"))
    parser.add_argument("--lanes", default=",".join(map(str, LANES)))
    arguments = parser.parse_args(argv)
    try:
        lanes = [int(lane) for lane in arguments.lanes.split(",")]
        header, training_us, changes = read_trace(arguments.data)
        missing = [lane for lane in lanes if lane not in changes]
        if missing:
            raise ModelOutputError(f"{arguments.data}: no codes for lanes {missing}")
    except (ModelOutputError, ValueError) as error:
        print(f"plot_training: {error}", file=sys.stderr)
        return 1
    draw(header, training_us, changes, lanes, arguments.output)
    print(f"plot_training: lanes {lanes} over {training_us:.2f} us to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
