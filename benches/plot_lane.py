"""Plots the held samples of a lane run, split by their own and previous bit, with the ADC thresholds."""

import argparse
import json
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy

from model.equalizer import THRESHOLDS_MV


def plot(summary, output, run_name):
    held = numpy.array(summary["held_mv"])
    bits = numpy.array(summary["held_bits"])
    if held.size < 2 or held.size != bits.size:
        raise ValueError("the summary holds no usable samples")
    value, previous, level = bits[1:], bits[:-1], held[1:]
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    groups = [(1, 0, "1 after 0", "tab:red"), (1, 1, "1 after 1", "tab:orange"),
              (0, 0, "0 after 0", "tab:blue"), (0, 1, "0 after 1", "tab:cyan")]
    for position, (bit, before, label, colour) in enumerate(groups):
        chosen = level[(value == bit) & (previous == before)]
        spread = numpy.linspace(-0.25, 0.25, chosen.size)
        axes.plot(position + spread, chosen, ".", color=colour, markersize=4, label=f"{label} ({chosen.size})")
    for threshold in THRESHOLDS_MV:
        axes.axhline(threshold, color="0.7", linewidth=0.8, zorder=0)
    axes.set_xticks(range(4), [group[2] for group in groups])
    axes.set_ylabel("held differential voltage (mV)")
    axes.set_title(f"Comparator inputs, {summary['corner']}, eye height {summary['eye_height_mv']:.0f} mV\n"
                   f"schematic, {run_name}; plotted by benches/plot_lane.py", fontsize=9)
    axes.grid(axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("summary", type=Path, help="lane_summary.json of a lane run")
    parser.add_argument("output", type=Path)
    parser.add_argument("--run-name", default="make lane CORNER=tt")
    arguments = parser.parse_args(argv)
    plot(json.loads(arguments.summary.read_text()), arguments.output, arguments.run_name)


if __name__ == "__main__":
    main()
