"""Insertion loss of the channel ladders at 4 GHz, in ngspice AC."""

import argparse
import tempfile

import numpy

from simulation import kit
from channel import elements, measure

NYQUIST = 4e9
LOSS_TARGET = {"long": 14.0, "short": 6.0}
LOSS_TOLERANCE = 0.5
SWEEP = "dec 50 10meg 10g"


def figures(corner, folder):
    names = list(elements.CHANNELS)
    instances = [f"channel_{name}" for name in names] + [f"channel_{name}_ladder" for name in names]
    frequency, responses = measure.simulate_s21(corner, instances, SWEEP, folder)
    whole = dict(zip(names, responses[:len(names)]))
    ladder = dict(zip(names, responses[len(names):]))

    rows = []
    for name in names:
        target = LOSS_TARGET[name]
        rows.append((f"loss_4ghz_{name}", measure.loss_at(frequency, whole[name], NYQUIST), "dB",
                     f"{target} +- {LOSS_TOLERANCE}"))
    _, direct = measure.simulate_s21(corner, instances[:len(names)], "lin 3 0 2meg", folder, name="channel_dc")
    for name, response in zip(names, direct):
        rows.append((f"loss_dc_{name}", elements.insertion_loss_db(response[0]), "dB", "0.1 to 0.5"))

    # the matched T line is a pure delay, read at the lowest frequency where the phase cannot wrap
    for name in names:
        ratio = whole[name][0] / ladder[name][0]
        delay = -numpy.angle(ratio) / (2 * numpy.pi * frequency[0])
        rows.append((f"bulk_delay_{name}", delay * 1e12, "ps", f"table {elements.bulk_delay(name) * 1e12:.3f} ps"))

    # analytic S21 of the same ladder elements, with and without the lossless line
    for name in names:
        worst = 0.0
        for spice, delay in ((whole[name], True), (ladder[name], False)):
            analytic = elements.ladder_s21(name, frequency, with_delay=delay)
            worst = max(worst, float(numpy.max(numpy.abs(spice - analytic))))
        rows.append((f"analytic_vs_spice_{name}", worst, "", "|S21 difference| < 1e-4, 10 MHz to 10 GHz"))

    # ladder against the distributed line it stands for, not a SPICE figure
    for name in names:
        difference = elements.insertion_loss_db(elements.ladder_s21(name, frequency, with_delay=True)) \
            - elements.insertion_loss_db(elements.line_s21(name, frequency))
        rows.append((f"ladder_vs_line_{name}", float(numpy.max(numpy.abs(difference))), "dB",
                     "analytic, 10 MHz to 10 GHz, none"))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", help="the channel does not change with corner")
    parser.add_argument("--folder", help="run folder, a temporary one if left out")
    arguments = parser.parse_args()
    corner = kit.corners()[arguments.corner]

    with tempfile.TemporaryDirectory(prefix="channel_loss_") as scratch:
        rows = figures(corner, arguments.folder or scratch)
    print(f"# channel_loss, ngspice AC, schematic, corner {corner.name}")
    for name, value, unit, budget in rows:
        print(f"{name} = {value:.6g} {unit}".rstrip() + f"   (budget {budget})")

    failed = [name for name, value, _, _ in rows if name.startswith("loss_4ghz")
              and abs(value - LOSS_TARGET[name.rsplit("_", 1)[1]]) > LOSS_TOLERANCE]
    failed += [name for name, value, _, _ in rows if name.startswith("analytic_vs_spice") and value > 1e-4]
    failed += [name for name, value, _, _ in rows if name.startswith("loss_dc") and not 0.1 <= value <= 0.5]
    failed += [name for name, value, _, _ in rows if name.startswith("bulk_delay")
               and abs(value - elements.bulk_delay(name.rsplit("_", 1)[1]) * 1e12) > 0.1]
    if failed:
        raise SystemExit(f"out of budget: {', '.join(failed)}")


if __name__ == "__main__":
    main()
