"""Small-signal response of the front end from its pads to a tracking hold node, with the lane's mismatch."""

import argparse
import json
import sys
from pathlib import Path

import numpy

from benches import frontend_pulse, lane_deck
from channel import measure
from simulation import kit, mismatch

BOOSTS = {"high": 1, "low": 0}
SWEEP = "dec 50 1meg 100g"
SOURCE_OHMS = 50.0


def deck(context, boost, ctle_word=0, mismatched=True, tracking=frontend_pulse.TRACKING):
    """The pulse deck's front end and slices, driven at the pads by 50 ohm a side through the board capacitors.

    The source swings 1 V differential open-circuit. The current into the pads is what the source
    resistors drop, so the pads' impedance and the hold node's transfer from the pads come from one sweep.
    """
    lines = [f"* front-end AC from the pads, boost {boost}", context.deck_head(), lane_deck.OPTIONS,
             "Vsp sp 0 dc 0 ac 0.5", "Vsn sn 0 dc 0 ac 0.5 180",
             f"Rsp sp chp {SOURCE_OHMS:g}", f"Rsn sn chn {SOURCE_OHMS:g}",
             f"Cblockp chp PADP {lane_deck.BLOCKING_CAP}", f"Cblockn chn PADN {lane_deck.BLOCKING_CAP}"]
    lines += frontend_pulse.front_end(boost, ctle_word)
    lines += frontend_pulse.slices(tracking)
    alters = mismatch.alter_lines("\n".join(lines), frontend_pulse.instances()) if mismatched else []
    lines += [".control", *alters, f"ac {SWEEP}",
              "wrdata front_end.ac v(padp)-v(padn) v(chp)-v(chn) v(hp0)-v(hn0)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def response(context, folder, boost, name):
    """One boost's table: frequency, the pads' differential impedance, and the hold node over the pads."""
    folder = Path(folder) / name
    data_file = folder / "front_end.ac"
    data_file.unlink(missing_ok=True)
    kit.run(deck(context, boost), folder, name, timeout_s=600)
    frequency, (pads, source_side, hold) = measure.read_ac(data_file, 3)
    current = (1.0 - source_side) / (2 * SOURCE_OHMS)
    if numpy.any(numpy.abs(current) == 0) or numpy.any(pads == 0):
        raise kit.SimulationError(f"{data_file}: no current into the pads or no voltage across them")
    load = pads / current
    gain = hold / pads
    return {"frequency_hz": [float(value) for value in frequency],
            "load_re_ohm": [round(float(value), 6) for value in load.real],
            "load_im_ohm": [round(float(value), 6) for value in load.imag],
            "gain_re": [round(float(value), 8) for value in gain.real],
            "gain_im": [round(float(value), 8) for value in gain.imag]}


def front_end_ac(context, folder):
    return {"front_end_ac": {boost: response(context, folder, level, f"ac_{boost}") for boost, level in BOOSTS.items()}}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", type=Path)
    arguments = parser.parse_args(argv)
    context = kit.Context.create(arguments.corner, arguments.folder)
    folder = arguments.folder or kit.ROOT / "build" / "front_end_ac" / context.run_name
    start = kit.cpu_seconds()
    found = {"source": f"schematic AC runs, python3 -m benches.frontend_ac --corner {context.corner.name}"}
    found.update(front_end_ac(context, folder))
    print(f"cpu_s_front_end_ac = {kit.cpu_seconds() - start:.1f}")
    Path(folder).mkdir(parents=True, exist_ok=True)
    (Path(folder) / "front_end_ac.json").write_text(json.dumps(found, indent=1) + "\n")
    print(f"table written to {Path(folder) / 'front_end_ac.json'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
