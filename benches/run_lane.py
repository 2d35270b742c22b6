"""Benches model and lane: block figures with mismatch, the logic's training on the model, then the whole lane on transistors."""

import argparse
import os
import sys
from pathlib import Path

from benches import lane_stage, link_model, model_figures
from simulation import kit, mismatch

ROOT = kit.ROOT


def log(message):
    print(message, file=sys.stderr, flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="run at this corner outside the sign-off tool")
    parser.add_argument("--folder", type=Path, help="run folder (default build/runs/CORNER)")
    parser.add_argument("--wire-scale", type=float, default=1.0, help="every wire load times this (2 in the wire-load study)")
    parser.add_argument("--minutes", type=float, default=lane_stage.DECK_MINUTES, help="time-out of each lane deck")
    parser.add_argument("--model-only", action="store_true", help="run the link model stage and stop before the transistor deck")
    parser.add_argument("--figures", help="a block figures file instead of the block runs, while designing")
    parser.add_argument("--reuse", action="store_true", help="take block figures saved in the run folder, while designing")
    parser.add_argument("--workers", type=int, default=model_figures.WORKERS, help="block stages at a time")
    parser.add_argument("--servo-parallel", type=int, default=model_figures.SERVO_PARALLEL, help="servo decks at a time")
    parser.add_argument("--seed", default=mismatch.SEED, help="mismatch seed, for runs outside the sign-off")
    arguments = parser.parse_args(argv)
    kit.yield_cores()
    mismatch.use_seed(arguments.seed)
    if arguments.corner is None and "SIGNOFF_HEADER" not in os.environ:
        arguments.corner = "tt"
    context = kit.Context.create(arguments.corner, arguments.folder, wire_scale=arguments.wire_scale)

    # Model stage
    try:
        status = link_model.run(arguments, context)
    except (kit.SimulationError, ValueError, OSError) as error:
        log(f"model stage failed: {error}")
        return 1
    if arguments.model_only or status != 0:
        return status

    # Transistor lane in both modes with the trained codes
    begun = kit.cpu_seconds()
    try:
        outcome = lane_stage.run_modes(context, ("long", "short"), arguments.minutes)
    except (lane_stage.StageError, kit.SimulationError, OSError, ValueError) as error:
        log(f"lane stage failed: {error}")
        return 1
    status = lane_stage.report_modes(outcome)
    print(f"cpu_s_lane_modes = {kit.cpu_seconds() - begun:.1f}")
    print(f"cpu_s = {kit.cpu_seconds():.1f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
