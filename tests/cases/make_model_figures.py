"""Stand-in block figures at tt for the model's own tests, until every block run of the model bench exists."""

import argparse
import json
from pathlib import Path

import numpy

from model import figures, presets

HERE = Path(__file__).resolve().parent
SOURCE = ("stand-in written by tests/cases/make_model_figures.py: pulse responses, CTLE transfer, CTLE offset "
          "table, T/H carry and sampled-edge tables from schematic runs at tt (python3 -m benches.model_figures "
          "--corner tt), comparator and detector figures from the datasheet at tt, with comparator offsets drawn "
          "from numpy seed 7 with an assumed sigma of 15 mV")
MEASURED = ["pulses", "transfer", "ctle_offsets", "carry", "clock_path"]


def eye_center_ps(pulse, mode):
    time_s = numpy.arange(len(pulse["mv"])) * pulse["step_ps"] * 1e-12
    response = numpy.asarray(pulse["mv"]) * 1e-3
    phases, scores, _ = presets.margin_by_phase(time_s, response, taps=presets.read_presets(mode=mode))
    return round(presets.eye_center(phases, scores)[0] * 1e12, 3)


def duty_figures(generator):
    """Duty pairs at half the fine pair's gain, banks of 0.2 ps a code, comparator offsets drawn like the others."""
    codes = numpy.arange(figures.DUTY_CODES) - figures.DUTY_RESET
    return {
        "duty_gain_mv_per_ps": {"i": 3.0, "q": 3.0},
        "duty_null_ps": {"i": 0.0, "q": 0.0},
        "duty_comparator_offset_mv": {pair: round(float(generator.normal(0.0, 15.0)), 3) for pair in figures.PAIRS},
        "duty_comparator_trim_step_mv": {"i": 2.9, "q": 2.9},
        "qbuf_duty_ps": {"i": [round(-0.2 * code, 3) + 0.0 for code in codes],
                         "q": [round(-0.19 * code, 3) + 0.0 for code in codes]},
    }


def build(measured):
    generator = numpy.random.default_rng(7)
    offsets = generator.normal(0.0, 15.0, (4, 7))
    steps = generator.normal(2.7, 0.08, (4, 7))
    detector = generator.normal(0.0, 15.0)
    raw = {
        "source": SOURCE,
        "corner": "tt",
        "seed": "numpy-7",
        "wire_scale": 1.0,
        "comparator_offset_mv": offsets.round(3).tolist(),
        "comparator_trim_step_mv": steps.round(3).tolist(),
        "comparator_trim_range_mv": 84.5,
        "detector_comparator_offset_mv": round(float(detector), 3),
        "detector_comparator_trim_step_mv": 2.9,
        "detector_gain_mv_per_ps": 6.0,
        "detector_null_ps": 0.0,
    }
    raw.update(duty_figures(generator))
    for stage in MEASURED:
        raw.update(json.loads((Path(measured) / f"stage_{stage}.json").read_text()))
    raw["sample_phase_ps"] = {mode: eye_center_ps(raw["pulse"][mode], mode) for mode in ("long", "short")}
    return raw


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("measured", help="the model bench's run folder at tt, with its saved stages")
    parser.add_argument("--output", default=HERE / "model_figures_tt_standin.json")
    arguments = parser.parse_args()
    figures.save(build(arguments.measured), arguments.output)


if __name__ == "__main__":
    main()
