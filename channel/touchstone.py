"""Touchstone files of both channels from ngspice AC, single-ended and differential, with scikit-rf."""

import argparse
from pathlib import Path

import numpy

from channel import elements, measure
from simulation import kit

PORTS = ("INP", "INN", "OUTP", "OUTN")
# a uniform grid from 0 Hz, so a pulse can be taken straight from the files
SWEEP = "lin 801 0 40g"
NYQUIST_HZ = 4e9


def s4p_deck(corner, name, sweep, data_file):
    """Four copies of the channel, 50 ohm on every port, copy j driven at port j by 1 V open-circuit."""
    lines = [f"* channel {name}, single-ended S-parameters, 50 ohm ports", measure.deck_head(corner)]
    for copy in range(len(PORTS)):
        nodes = [f"c{copy}_{port.lower()}" for port in PORTS]
        for index, node in enumerate(nodes):
            if index == copy:
                lines += [f"V{copy} c{copy}_source 0 dc 0 ac 1", f"R{copy}_{index} c{copy}_source {node} 50"]
            else:
                lines.append(f"R{copy}_{index} {node} 0 50")
        lines.append(f"X{copy} {' '.join(nodes)} channel_{name}")
    vectors = " ".join(f"v(c{copy}_{port.lower()})" for copy in range(len(PORTS)) for port in PORTS)
    lines += [".control", f"ac {sweep}", f"wrdata {data_file} {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def single_ended(frequency, voltages):
    """S[f, i, j] from the port voltages of the copy driven at port j: S_ij = 2 V_i - 1 where i = j."""
    count = len(PORTS)
    s = numpy.empty((len(frequency), count, count), dtype=complex)
    for column in range(count):
        for row in range(count):
            s[:, row, column] = 2 * voltages[column * count + row] - (row == column)
    return s


def simulate(corner, name, folder, sweep=SWEEP):
    """The channel's 4-port network, ports INP, INN, OUTP, OUTN, as a scikit-rf Network."""
    import skrf

    folder = Path(folder)
    data_file = folder / f"channel_{name}_s4p.ac"
    data_file.unlink(missing_ok=True)
    kit.run(s4p_deck(corner, name, sweep, data_file.name), folder, f"channel_{name}_s4p", timeout_s=600)
    frequency, voltages = measure.read_ac(data_file, len(PORTS) ** 2)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=single_ended(frequency, voltages),
                        z0=50, name=f"channel_{name}")


def differential(network):
    """SDD of a 4-port whose ports 0 and 1 are the input pair and 2 and 3 the output pair."""
    import skrf

    mixed = network.copy()
    mixed.se2gmm(p=2)
    return skrf.Network(frequency=mixed.frequency, s=mixed.s[:, :2, :2], z0=mixed.z0[:, :2],
                        name=f"{network.name}_sdd")


def loss_db(network, frequency_hz=NYQUIST_HZ):
    """Insertion loss of SDD21 at one frequency, interpolated linearly in dB."""
    return float(numpy.interp(frequency_hz, network.f, -20 * numpy.log10(numpy.abs(network.s[:, 1, 0]))))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=kit.ROOT / "build" / "touchstone")
    arguments = parser.parse_args(argv)
    corner = kit.corners()["tt"]
    for name in elements.CHANNELS:
        network = simulate(corner, name, arguments.folder)
        sdd = differential(network)
        network.write_touchstone(str(arguments.folder / f"channel_{name}"))
        sdd.write_touchstone(str(arguments.folder / f"channel_{name}_sdd"))
        print(f"loss_4ghz_{name} = {loss_db(sdd):.3f}")
    print(f"touchstone files written to {arguments.folder}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
