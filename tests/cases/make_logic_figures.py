"""Writes stand-in block figures for the unit tests of the logic bench's stand-in lane.

The numbers follow the datasheet's nominal block figures at each corner, with offsets drawn
from fixed seeds and made-up pulse shapes, so they are test inputs and not measurements.
"""

import math
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import figures as block_figures  # noqa: E402

HERE = Path(__file__).resolve().parent

# Trim step, relative fine range, T/H carry, kick and window, and CTLE DAC step at each corner
CORNERS = {
    "tt": {"trim_step": 2.86, "fine_range": 16.6, "carry": 0.017, "kick": 0.0039, "window": 226.3, "dac_step": 2.97,
           "seed": 11},
    "ss_hot": {"trim_step": 2.93, "fine_range": 26.3, "carry": 0.051, "kick": 0.0144, "window": 217.8,
               "dac_step": 2.87, "seed": 12},
    "ff_cold": {"trim_step": 2.47, "fine_range": 10.8, "carry": 0.0034, "kick": 0.0013, "window": 232.0,
                "dac_step": 3.14, "seed": 13},
}
COARSE_RATIO = 0.40


def pulse(main_mv, pre_mv, post_mv, step_ps=5.0):
    """A smooth pulse with its peak at 250 ps and the given cursors 125 ps either side."""
    times = numpy.arange(0.0, 1000.0 + step_ps, step_ps)
    shape = numpy.exp(-0.5 * ((times - 250.0) / 50.0) ** 2) * main_mv
    tail = numpy.where(times > 250.0, post_mv * numpy.exp(-(times - 375.0).clip(0) / 100.0), 0.0)
    shape += tail * numpy.clip((times - 250.0) / 125.0, 0, 1)
    lead = numpy.where(times < 250.0, pre_mv * numpy.clip(times / 125.0, 0, 1), 0.0)
    return {"step_ps": step_ps, "mv": [round(float(value), 3) for value in shape + lead]}


def figures(corner):
    spec = CORNERS[corner]
    draw = numpy.random.default_rng(spec["seed"])
    offsets = numpy.clip(draw.normal(0.0, 15.0, (4, 7)), -60.0, 60.0)
    steps = spec["trim_step"] * (1.0 + 0.04 * draw.standard_normal((4, 7)))

    # Quadrature buffers, one buffer's delay against its own code
    one_buffer = spec["fine_range"] / 2
    codes = numpy.arange(64) / 63
    fine = one_buffer * codes * (1.0 - 0.15 * (1.0 - codes))
    coarse = COARSE_RATIO * spec["fine_range"] / 2 * numpy.arange(9)

    def dac(step, spread):
        bits = [step * 2 ** bit * (1.0 + spread[bit]) for bit in range(5)]
        return [round(float(value), 3) for value in bits]

    return {
        "corner": corner,
        "seed": "stand-in, written by tests/cases/make_logic_figures.py",
        "wire_scale": 1.0,
        "comparator_offset_mv": numpy.round(offsets, 2).tolist(),
        "comparator_trim_step_mv": numpy.round(steps, 3).tolist(),
        "comparator_trim_range_mv": round(31 * spec["trim_step"], 2),
        "detector_comparator_offset_mv": round(float(draw.normal(0.0, 15.0)), 2),
        "detector_comparator_trim_step_mv": spec["trim_step"],
        "ctle_offset_mv": {"high": round(float(draw.normal(0.0, 25.0)), 2), "low": round(float(draw.normal(0.0, 12.0)), 2)},
        "ctle_dac_mv": {boost: {"bits": dac(spec["dac_step"], draw.normal(0.0, 0.05, 5)),
                                "bits_negative": [-value for value in dac(spec["dac_step"], draw.normal(0.0, 0.05, 5))]}
                        for boost in ("high", "low")},
        "detector_gain_mv_per_ps": 5.0,
        "detector_null_ps": 0.2,
        "qbuf_fine_ps": [round(float(value), 4) for value in fine],
        "qbuf_coarse_ps": [round(float(value), 4) for value in coarse],
        "clock_path_skew_ps": [0.0, 0.4, -0.3, 0.2],
        "track_hold_carry": spec["carry"],
        "track_hold_kick": spec["kick"],
        "track_hold_window_ps": spec["window"],
        "pulse": {"long": pulse(110.0, 12.0, 25.0), "short": pulse(100.0, 5.0, 15.0)},
        "ctle_transfer": {boost: {"input_mv": list(range(-400, 401, 20)),
                                  "output_mv": [round(gain * 350.0 * math.tanh(value / 350.0), 3)
                                                for value in range(-400, 401, 20)]}
                          for boost, gain in (("high", 1.0), ("low", 1.0))},
        "sample_phase_ps": {"long": 250.0, "short": 250.0},
        "source": f"stand-in written by tests/cases/make_logic_figures.py for {corner}, not a measurement",
        **duty_figures(spec["seed"]),
    }


def duty_figures(seed):
    """Duty pairs and banks: 2.6 mV/ps, nulls at 0 ps, 0.2 ps a code, and comparator offsets drawn like the
    detector comparator's from a generator of their own, so the other figures keep their values."""
    draw = numpy.random.default_rng(seed + 100)
    bank = [round(-0.2 * (code - 32), 4) for code in range(64)]
    return {"duty_gain_mv_per_ps": {"i": 2.6, "q": 2.6},
            "duty_null_ps": {"i": 0.0, "q": 0.0},
            "qbuf_duty_ps": {"i": bank, "q": list(bank)},
            "duty_comparator_offset_mv": {name: round(float(draw.normal(0.0, 15.0)), 2) for name in ("i", "q")}}


def main():
    for corner in CORNERS:
        path = HERE / f"logic_figures_{corner}.json"
        block_figures.save(figures(corner), path)
        print(f"wrote {path.name}")


if __name__ == "__main__":
    main()
