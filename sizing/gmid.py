"""gm/ID tables of the six ASAP7 flavours, one fin each, swept in ngspice."""

import argparse
import csv
from pathlib import Path

import numpy

from simulation import kit

FLAVOURS = ["nmos_rvt", "nmos_lvt", "nmos_slvt", "pmos_rvt", "pmos_lvt", "pmos_slvt"]
DRAIN_VOLTAGES = [0.15, 0.25, 0.35]
COLUMNS = ["vgs", "id_per_fin", "gm_id", "gm_gds", "ft_proxy_ghz"]
DEFAULT_OUT = kit.ROOT / "build" / "sizing"


def sweep_deck(corner, flavour, vds):
    sign = -1 if flavour.startswith("pmos") else 1
    return (f"gm/ID sweep {flavour} vds={vds}\n" + kit.header(corner) + f"""
VG g 0 0
VD d 0 {sign * vds}
N1 d g 0 0 {flavour} l=20n nfin=1 asej={{1*1.19e-15}} adej={{1*1.19e-15}} psej={{1*27e-9+88e-9}} pdej={{1*27e-9+88e-9}}
.control
save @n1[ids] @n1[gm] @n1[gds] @n1[cgg]
dc VG 0 {sign * corner.vdd} {sign * 0.005}
wrdata sweep.txt @n1[ids] @n1[gm] @n1[gds] @n1[cgg]
.endc
""")


def table(corner, flavour, vds, folder):
    """Rows of (vgs, id per fin, gm/ID, gm/gds, gm/(2 pi Cgg) in GHz), magnitudes only."""
    name = f"{flavour}_{int(round(vds * 1000))}"
    kit.run(sweep_deck(corner, flavour, vds), folder, name, timeout_s=120)
    sweep = Path(folder) / "sweep.txt"
    vgs, (ids, gm, gds, cgg) = kit.read_wrdata(sweep, 4)
    sweep.unlink()
    ids, gm, gds, cgg = (numpy.abs(values) for values in (ids, gm, gds, cgg))
    if len(vgs) < 10 or not numpy.all(numpy.isfinite(ids)) or ids.max() <= 0:
        raise kit.SimulationError(f"{name}: sweep returned no usable current")
    tiny = 1e-30
    return numpy.column_stack([numpy.abs(vgs), ids, gm / (ids + tiny), gm / (gds + tiny),
                               gm / (2 * numpy.pi * (cgg + tiny)) / 1e9])


def write_csv(path, rows):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([f"{value:.6g}" for value in row])


def read_csv(path):
    """The table as a dict of numpy columns; raises on a missing file or a wrong header."""
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != COLUMNS:
            raise ValueError(f"{path}: header {header}, expected {COLUMNS}")
        rows = [[float(value) for value in row] for row in reader]
    if not rows:
        raise ValueError(f"{path}: no rows")
    data = numpy.array(rows)
    return {name: data[:, index] for index, name in enumerate(COLUMNS)}


def table_path(out, corner_name, flavour, vds):
    return Path(out) / corner_name / f"{flavour}_vds{int(round(vds * 1000))}.csv"


def at_gm_id(data, target):
    """Interpolate every column at a gm/ID target on the strong-inversion side of the peak."""
    gm_id = data["gm_id"]
    top = int(numpy.argmax(gm_id))
    falling = gm_id[top:]
    if target > falling[0] or target < falling[-1]:
        raise ValueError(f"gm/ID {target} outside the table ({falling[-1]:.1f} to {falling[0]:.1f})")
    order = numpy.argsort(falling)
    return {name: float(numpy.interp(target, falling[order], values[top:][order]))
            for name, values in data.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt", choices=sorted(kit.corners()))
    parser.add_argument("--out", default=str(DEFAULT_OUT))
    parser.add_argument("--runs", default=str(kit.ROOT / "build" / "runs" / "gmid"))
    arguments = parser.parse_args()
    corner = kit.corners()[arguments.corner]
    Path(arguments.out, corner.name).mkdir(parents=True, exist_ok=True)

    print(f"corner {corner.name}: per fin at gm/ID = 10 and 15, |VDS| = 0.25 V")
    for flavour in FLAVOURS:
        for vds in DRAIN_VOLTAGES:
            rows = table(corner, flavour, vds, arguments.runs)
            write_csv(table_path(arguments.out, corner.name, flavour, vds), rows)
            if vds != 0.25:
                continue
            data = read_csv(table_path(arguments.out, corner.name, flavour, vds))
            for target in (10, 15):
                point = at_gm_id(data, target)
                print(f"{flavour:10s} gm/ID {target:2d}: VGS {point['vgs']:.3f} V  ID {point['id_per_fin'] * 1e6:6.2f} uA"
                      f"  gm/gds {point['gm_gds']:5.1f}  ft {point['ft_proxy_ghz']:5.0f} GHz")


if __name__ == "__main__":
    main()
