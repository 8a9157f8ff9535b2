#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_check  # noqa: E402

OUTPUT = channel_check.ROOT / "doc" / "img" / "channel_loss.png"


def main():
    parser = argparse.ArgumentParser(description="Plot |S21| and far-end coupling of the channel model")
    parser.add_argument("--model", default=str(channel_check.MODEL))
    parser.add_argument("--output", default=str(OUTPUT))
    parser.add_argument("--folder", default="/tmp/channel_plot")
    arguments = parser.parse_args()

    try:
        frequency, sparams = channel_check.ac_figures(Path(arguments.model).resolve(), arguments.folder,
                                                      step=5e6, stop=5e9)
    except channel_check.ChannelCheckError as error:
        print(f"plot_channel: {error}", file=sys.stderr)
        return 1
    shown = frequency >= 10e6
    frequency = frequency[shown]
    through = channel_check.magnitude_db(sparams[shown, 0])
    coupling = channel_check.magnitude_db(sparams[shown, 1])

    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    axes.semilogx(frequency / 1e9, through, label="|S21|, victim")
    axes.semilogx(frequency / 1e9, coupling, label="far-end coupling, one neighbour")
    axes.plot([1, 1], [-3, -25], "ko", markersize=4, label="targets at 1 GHz")
    axes.set_xlim(0.01, 5)
    axes.set_ylim(-60, 0)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB, 50 ohm, 200 fF pads")
    axes.set_title("benches/channel.spice, AC run, model", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output)
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
