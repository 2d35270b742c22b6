"""How far the held values at the compared bits move when a PRBS deck sends fewer bits ahead of them."""

import argparse
import json
import sys
from pathlib import Path

import numpy

from benches import lane_windows
from model import figures as block_figures
from model import pulse
from model.prbs import prbs7

UI_PS = 125.0

# What the truncated tail may take of the 1 mV criteria on held values and eye; the rest is left to
# the coarser step.
TAIL_RMS_MV = 0.5
TAIL_LARGEST_MV = 1.0


def hold_cursors(figures, mode):
    """Cursors 0, 1, 2 ... of the whole pulse at the hold node (model stage), in mV, from the main one on."""
    phase_ps = figures["sample_phase_ps"][mode]
    whole = pulse.whole_pulse(figures["pulse"][mode], phase_ps, figures["front_end_ac"][block_figures.MODES[mode]], mode)
    moments = numpy.arange(len(whole.mv)) * whole.step_ps
    count = int((moments[-1] - phase_ps) // UI_PS) + 1
    return numpy.interp(phase_ps + numpy.arange(count) * UI_PS, moments, whole.mv)


def held_change(cursors, warmup, reference=lane_windows.WARMUP, windows=None):
    """Linear change of every compared bit's held value, a deck with warmup bits against one with reference.

    Both decks idle at zero before their first bit, so the shorter deck lacks the response to the
    bits that only the longer one sends.
    """
    changes = []
    for window in windows or lane_windows.plan(warmup=warmup):
        symbols = 2 * numpy.array(prbs7(window.first + window.compared)) - 1
        for position in window.positions:
            dropped = range(window.first - reference, window.first - warmup)
            change = -sum(cursors[position - bit] * symbols[bit % lane_windows.PERIOD]
                          for bit in dropped if position - bit < len(cursors))
            changes.append(change)
    return numpy.array(changes)


def shortest(cursors, reference=lane_windows.WARMUP, rms_mv=TAIL_RMS_MV, largest_mv=TAIL_LARGEST_MV):
    """Least warm-up from which every longer one up to the reference keeps the held change within both limits.

    PRBS7 lets a lucky warm-up cancel part of its dropped tail, so a single low point is not taken.
    """
    chosen = reference
    for warmup in range(reference - 1, 0, -1):
        change = held_change(cursors, warmup, reference)
        if numpy.sqrt(numpy.mean(change ** 2)) > rms_mv or numpy.abs(change).max() > largest_mv:
            break
        chosen = warmup
    return chosen


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("summary", type=Path, nargs="+", help="model stage summaries")
    parser.add_argument("--warmups", default="8,12,16,20,24,28,32")
    arguments = parser.parse_args(argv)
    warmups = [int(value) for value in arguments.warmups.split(",")]
    for path in arguments.summary:
        summary = json.loads(path.read_text())
        found = block_figures.load(summary["figures"])
        for mode in block_figures.MODES:
            cursors = hold_cursors(found, mode)
            for warmup in warmups:
                change = held_change(cursors, warmup)
                tail = numpy.abs(cursors[warmup + 1:]).sum()
                print(f"{summary['corner']} {mode} main {cursors[0]:.1f} mV, warmup {warmup}: "
                      f"tail {tail:.2f} mV, held change rms {numpy.sqrt(numpy.mean(change ** 2)):.3f} mV, "
                      f"largest {numpy.abs(change).max():.3f} mV")
            print(f"{summary['corner']} {mode}: shortest warm-up within {TAIL_RMS_MV} mV rms and {TAIL_LARGEST_MV} mV "
                  f"largest, {shortest(cursors)} bits")
    return 0


if __name__ == "__main__":
    sys.exit(main())
