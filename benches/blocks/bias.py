"""Block run of the bias cell: the reference current, the share that the supply resistor carries, and its supply sensitivity."""

import argparse
import sys

from simulation import kit

SUPPLY_STEP = 0.05
CELLS = ["bias"]


class MeasurementError(ValueError):
    pass


def deck(context):
    vdd = context.corner.vdd
    res_scale = context.corner.param("res_scale")
    lines = ["bias supply sensitivity", context.deck_head(), "Vdd VDD 0 {vdd}", "Xbias NBIAS VDD 0 bias",
             f".dc Vdd {vdd * (1 - SUPPLY_STEP):.5f} {vdd * (1 + SUPPLY_STEP):.5f} {vdd * SUPPLY_STEP:.5f}",
             ".control", "run",
             f"let total = v(xbias.diode_low) / {3.4e3 * res_scale:g}",
             f"let resistor = (v(vdd) - v(nbias)) / {18e3 * res_scale:g}",
             "print total resistor",
             ".endc"]
    return "\n".join(lines) + "\n"


def parse(log):
    """(total, resistor) current pairs in amperes, one a supply point, low supply first."""
    rows = []
    for line in log.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].isdigit():
            try:
                rows.append((float(fields[2]), float(fields[3])))
            except ValueError as error:
                raise MeasurementError(f"unreadable row: {line!r}") from error
    if len(rows) != 3:
        raise MeasurementError(f"expected three supply points, found {len(rows)}")
    return rows


def sensitivity(rows, step=SUPPLY_STEP):
    """Share of the nominal current from the supply resistor, and the current's change in percent per
    percent of supply, from the points at (1 - step), 1 and (1 + step) times VDD."""
    (low, _), (nominal, through_resistor), (high, _) = rows
    if not nominal > 0 or not low > 0 or not high > 0:
        raise MeasurementError(f"bias currents must be positive, got {low}, {nominal}, {high}")
    return through_resistor / nominal, (high - low) / nominal / (2 * step)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args(argv)
    context = kit.Context.create(arguments.corner, cells=CELLS)
    folder = context.folder / "bias"
    rows = parse(kit.run(deck(context), folder, "bias_supply", timeout_s=600))
    share, per_percent = sensitivity(rows)
    print(f"corner = {context.corner.name}")
    print(f"bias_current_ua = {rows[1][0] * 1e6:.2f}")
    print(f"resistor_share_pct = {share * 100:.1f}")
    print(f"supply_sensitivity = {per_percent:.2f}")
    print(f"current_change_pct_over_5pct_supply = {per_percent * SUPPLY_STEP * 100:.1f}")
    print(f"cpu_s = {kit.cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
