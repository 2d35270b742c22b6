"""Long-mode equalizer presets at one corner from the front end's pulse response, written into the logic."""

import argparse
import sys

import numpy

from benches import frontend_pulse
from model import presets
from simulation import kit


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--behavioural", action="store_true")
    parser.add_argument("--write", action="store_true", help="write the long-mode presets into the logic")
    arguments = parser.parse_args(argv)
    cells = kit.ROOT / "lane" / ("behavioural" if arguments.behavioural else "")
    context = kit.Context.create(arguments.corner, kit.ROOT / "build" / "presets" / arguments.corner, cell_folder=cells)
    time, response = frontend_pulse.pulse_response(context)
    taps, phase, margin = presets.choose(time, response)
    main_cursor = numpy.interp(phase, time, response) * 1e3
    print(f"main_cursor_mv = {main_cursor:.1f}")
    print(f"sample_phase_ps = {phase * 1e12:.1f}")
    print(f"taps: pre {taps.pre} main {taps.main} post {taps.post} h1 {taps.h1}, worst margin {margin:.2f} LSB")
    if arguments.write:
        kind = "behavioural cells" if arguments.behavioural else "schematic"
        presets.write_presets(taps, f"{kind}, long channel, high boost, corner {arguments.corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
