"""Compares the lane stage's figures of two runs on the same model stage, bit by bit, while designing."""

import argparse
import json
import sys
from pathlib import Path

import numpy

MODES = ("long", "short")

# a cheaper deck is taken only within these of the decks it replaces
HELD_RMS_MV = 1.0
EYE_MV = 1.0
ENERGY_SHARE = 0.01


class CompareError(ValueError):
    pass


def load(folder, mode):
    path = Path(folder) / f"lane_{mode}" / "lane_summary.json"
    if not path.is_file():
        raise CompareError(f"{path}: no lane summary")
    figures = json.loads(path.read_text())
    missing = [key for key in ("errors", "bits", "eye_height_mv", "energy_pj_per_bit", "held_positions", "held_mv", "held_bits", "cpu_s_by_stage")
               if key not in figures]
    if missing:
        raise CompareError(f"{path}: no {', '.join(missing)}")
    return figures


def compare(reference, candidate):
    """Differences of one mode's figures; raises when the two runs did not compare the same bits."""
    if reference.get("corner") != candidate.get("corner"):
        raise CompareError(f"corners {reference.get('corner')} and {candidate.get('corner')} differ")
    if reference["held_positions"] != candidate["held_positions"] or reference["held_bits"] != candidate["held_bits"]:
        raise CompareError("the runs compared different positions or bits")
    difference = numpy.array(candidate["held_mv"], dtype=float) - numpy.array(reference["held_mv"], dtype=float)
    if difference.size == 0 or not numpy.all(numpy.isfinite(difference)):
        raise CompareError("no finite held values to compare")
    found = {"errors": (reference["errors"], candidate["errors"]), "bits": (reference["bits"], candidate["bits"]),
             "eye_mv": (reference["eye_height_mv"], candidate["eye_height_mv"]),
             "energy_pj": (reference["energy_pj_per_bit"], candidate["energy_pj_per_bit"]),
             "held_rms_mv": float(numpy.sqrt(numpy.mean(difference ** 2))),
             "held_largest_mv": float(numpy.abs(difference).max()),
             "cpu_s": ({k: v for k, v in reference["cpu_s_by_stage"].items() if k.startswith("transient")},
                       {k: v for k, v in candidate["cpu_s_by_stage"].items() if k.startswith("transient")})}
    found["equal"] = (found["errors"][0] == found["errors"][1] and found["bits"][0] == found["bits"][1]
                      and abs(found["eye_mv"][1] - found["eye_mv"][0]) <= EYE_MV and found["held_rms_mv"] <= HELD_RMS_MV
                      and abs(found["energy_pj"][1] - found["energy_pj"][0]) <= ENERGY_SHARE * abs(found["energy_pj"][0]))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("reference", type=Path, help="run folder of the decks to be replaced")
    parser.add_argument("candidate", type=Path, help="run folder of the cheaper decks")
    parser.add_argument("--modes", default=",".join(MODES))
    arguments = parser.parse_args(argv)
    status = 0
    for mode in arguments.modes.split(","):
        try:
            found = compare(load(arguments.reference, mode), load(arguments.candidate, mode))
        except (CompareError, OSError, ValueError) as error:
            print(f"{mode}: {error}")
            status = 1
            continue
        (errors, bits, eye, energy) = found["errors"], found["bits"], found["eye_mv"], found["energy_pj"]
        print(f"{mode}: errors {errors[0]} in {bits[0]} and {errors[1]} in {bits[1]}, eye {eye[0]:.2f} and {eye[1]:.2f} mV, "
              f"held {found['held_rms_mv']:.2f} mV rms, largest {found['held_largest_mv']:.2f} mV, "
              f"energy {energy[0]:.4f} and {energy[1]:.4f} pJ a bit, "
              f"{'equal' if found['equal'] else 'NOT equal'}")
        for name, cpu in zip(("reference", "candidate"), found["cpu_s"]):
            print(f"{mode}: {name} " + ", ".join(f"cpu_s_{key} = {value:.1f}" for key, value in cpu.items()))
        status |= 0 if found["equal"] else 1
    return status


if __name__ == "__main__":
    sys.exit(main())
