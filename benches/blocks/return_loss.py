"""Runs benches/return_loss.sp at a corner, as the sign-off tool does, or with a plain load in place of the receiver."""

import argparse
import re
from pathlib import Path

from simulation import kit

DECK = kit.ROOT / "benches" / "return_loss.sp"
CELLS = ["rx_term", "bias", "ctle"]
RECEIVER = re.compile(r"^\* receiver front end.*?(?=^\* reflection coefficient)", re.MULTILINE | re.DOTALL)


def deck_text(corner, load_ohms=None, deck=DECK, head=None):
    """Title line, then models and cells (head, or the corner's), then the deck's own lines.

    With load_ohms the receiver block is swapped for a differential resistor, to check the extraction."""
    title, body = Path(deck).read_text().split("\n", 1)
    if load_ohms is not None:
        body, count = RECEIVER.subn(f"Rload padp padn {load_ohms}\nRbias_p padp 0 1g\nRbias_n padn 0 1g\n\n", body)
        if count != 1:
            raise ValueError(f"{deck}: receiver block not found")
    return f"{title}\n{head or kit.header(corner) + kit.cell_netlist(CELLS)}{body}"


def worst_db(corner, folder, load_ohms=None, head=None):
    name = "return_loss" if load_ohms is None else f"return_loss_{load_ohms}"
    log = kit.run(deck_text(corner, load_ohms, head=head), folder, name, 300, ["worst_db"])
    return kit.measures(log)["worst_db"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default=None, choices=sorted(kit.corners(crossed=True)))
    parser.add_argument("--folder", default=None)
    arguments = parser.parse_args()
    context = kit.Context.create(arguments.corner, arguments.folder, cells=CELLS)
    folder = context.folder if context.from_signoff else Path(arguments.folder or kit.ROOT / "build" / "runs" / context.corner.name / "return_loss")
    print(f"corner {context.corner.name}, schematic, long-channel mode, budget at least 12 dB from 10 MHz to 4 GHz")
    print(f"worst_db = {worst_db(context.corner, folder, head=context.header + context.netlist):.2f}")
    print(f"cpu_s = {kit.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
