#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).absolute().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from reef_bench.deck import PROBES, UNIT_INTERVAL  # noqa: E402
from reef_bench.signals import crossings  # noqa: E402
from reef_bench.waveform import read_wrdata  # noqa: E402

SETTLE = 30e-9


def main():
    parser = argparse.ArgumentParser(description="Eye at the slicer input from a lane run")
    parser.add_argument("--run", default=str(ROOT / "build/signoff/reef.sim.lane/spec/lane/tt"),
                        help="run folder of the lane bench, holding lane_waves.txt")
    parser.add_argument("--title", default="lane bench at tt, extracted preamplifier")
    parser.add_argument("--output", default=str(ROOT / "doc" / "img" / "eye_tt.png"))
    arguments = parser.parse_args()

    waves = read_wrdata(Path(arguments.run) / "lane_waves.txt", PROBES)
    time = waves["time"]
    vdd = float(np.max(waves["clk"]))
    differential = (waves["outp"] - waves["outn"]) * 1e3
    edges = crossings(time, waves["clk"], vdd / 2, direction=+1)
    edges = edges[edges > SETTLE]

    # Two UI around every even sampling edge, with the edge at 0
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=80)
    span = np.linspace(-UNIT_INTERVAL, UNIT_INTERVAL, 201)
    for edge in edges[:-1]:
        axes.plot(span * 1e12, np.interp(edge + span, time, differential), color="tab:blue",
                  linewidth=0.5, alpha=0.35)
    axes.axvline(0, color="black", linewidth=0.8)
    axes.set_xlabel("time from the even slicer's CLK edge (ps)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(f"Slicer input, {arguments.title}", fontsize=10)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"plot_eye: {len(edges) - 1} traces to {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
