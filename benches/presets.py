"""Equalizer presets of one channel mode from the front end's pulse response, written into the logic."""

import argparse
import sys

import numpy

from benches import frontend_pulse
from model import presets
from simulation import kit

MODES = {"long": ("channel_long_ladder", 1, "long channel, high boost"),
         "short": ("channel_short_ladder", 0, "short channel, low boost")}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--mode", choices=sorted(MODES), default="long")
    parser.add_argument("--pulse", help="a saved pulse response (.npz with time and response) instead of a run")
    parser.add_argument("--write", action="store_true", help="write this mode's presets into the logic")
    arguments = parser.parse_args(argv)
    channel, boost, description = MODES[arguments.mode]

    if arguments.pulse:
        saved = numpy.load(arguments.pulse)
        time_s, response = saved["time"], saved["response"]
    else:
        folder = kit.ROOT / "build" / "presets" / arguments.corner
        context = kit.Context.create(arguments.corner, folder)
        time_s, response = frontend_pulse.pulse_response(context, channel, boost, name=f"pulse_{arguments.mode}")

    taps, phase, margin = presets.choose(time_s, response, three_taps=arguments.mode == "long")
    main_cursor = numpy.interp(phase, time_s, response) * 1e3
    print(f"main_cursor_mv = {main_cursor:.1f}")
    samples, main_index = presets.cursors(time_s, response, phase, first=-1, last=4)
    beside = " ".join(f"{index - main_index:+d}:{value * 1e3:.1f}" for index, value in enumerate(samples)
                      if index != main_index)
    print(f"cursors_mv = {beside}")
    print(f"sample_phase_ps = {phase * 1e12:.1f}")
    print(f"taps: pre {taps.pre} main {taps.main} post {taps.post} h1 {taps.h1}, worst margin {margin:.2f} LSB")

    if arguments.write:
        chosen = {"long": presets.read_presets(mode="long"), arguments.mode: taps}
        sources = {"long": presets.read_source(mode="long") or "schematic pulse response, long channel, high boost, corner tt"}
        sources[arguments.mode] = f"schematic pulse response, {description}, corner {arguments.corner}"
        if arguments.mode == "long":
            try:
                chosen["short"] = presets.read_presets(mode="short")
                sources["short"] = presets.read_source(mode="short")
            except ValueError as error:
                raise SystemExit(f"short-mode presets missing ({error}); run this command with --mode short first")
        presets.write_presets(chosen["long"], chosen["short"], sources)
    print(f"cpu_s = {kit.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
