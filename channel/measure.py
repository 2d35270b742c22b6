"""Measurements on the channel ladders."""

from pathlib import Path

import numpy

from simulation import kit

FOLDER = Path(__file__).resolve().parent


def read_ac(path, vectors):
    """wrdata of complex AC vectors: frequency, real and imaginary part, once per vector."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no AC data")
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != 3 * vectors or len(data) < 2:
        raise ValueError(f"{path}: {data.shape} values, expected {vectors} complex vectors")
    if not numpy.all(numpy.isfinite(data)):
        raise ValueError(f"{path}: holds NaN or infinity")
    frequency = data[:, 0]
    if numpy.any(data[:, 0::3] != frequency[:, None]) or numpy.any(numpy.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequency column is not shared and increasing")
    return frequency, [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(vectors)]


def loss_at(frequency, s21, at):
    """Insertion loss in dB at one frequency, interpolated linearly in dB between sweep points."""
    frequency = numpy.asarray(frequency, dtype=float)
    s21 = numpy.asarray(s21, dtype=complex)
    if frequency.shape != s21.shape or len(frequency) < 2:
        raise ValueError("frequency and S21 must be matching sweeps")
    if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(s21))) or numpy.any(s21 == 0):
        raise ValueError("S21 holds NaN, infinity or zero")
    if numpy.any(numpy.diff(frequency) <= 0):
        raise ValueError("frequency must increase")
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep")
    return float(numpy.interp(at, frequency, -20 * numpy.log10(numpy.abs(s21))))


def trapezoid_spectrum(frequency, amplitude, start, edge, top):
    """Fourier transform of a trapezoid pulse: rises from start in edge, stays for top, falls in edge."""
    frequency = numpy.asarray(frequency, dtype=float)
    width = top + edge
    center = start + edge + top / 2
    return (amplitude * width * numpy.sinc(frequency * width) * numpy.sinc(frequency * edge)
            * numpy.exp(-2j * numpy.pi * frequency * center))


def pulse_from_s21(frequency, transfer, spectrum):
    """Time response to an input spectrum through a transfer function, both on a uniform grid from 0 Hz.

    The response is periodic in 1/df, so it must have settled within that window.
    """
    frequency = numpy.asarray(frequency, dtype=float)
    product = numpy.asarray(transfer, dtype=complex) * numpy.asarray(spectrum, dtype=complex)
    if frequency.shape != product.shape or len(frequency) < 3:
        raise ValueError("frequency, transfer and spectrum must be matching sweeps")
    if not numpy.all(numpy.isfinite(product)) or not numpy.all(numpy.isfinite(frequency)):
        raise ValueError("transfer or spectrum holds NaN or infinity")
    step = frequency[1] - frequency[0]
    if frequency[0] != 0 or not numpy.allclose(numpy.diff(frequency), step, rtol=1e-9, atol=0):
        raise ValueError("frequency must be a uniform grid starting at 0 Hz")
    points = 2 * (len(frequency) - 1)
    values = numpy.fft.irfft(product, points) * points * step
    return numpy.arange(points) / (points * step), values


def deck_head(corner):
    includes = "".join(f".include {FOLDER / name}.sp\n" for name in ("long", "short"))
    return kit.header(corner) + ".param wire_scale=1\n" + includes


def s21_deck(corner, instances, sweep, data_file):
    """AC deck with every subckt between 50 ohm a side, driven by +1 V and -1 V, so S21dd = V(OUTP) - V(OUTN)."""
    lines = ["* channel S21, 50 ohm a side", deck_head(corner)]
    for index, subckt in enumerate(instances):
        lines += [f"VSP{index} sp{index} 0 dc 0 ac 1",
                  f"VSN{index} sn{index} 0 dc 0 ac 1 180",
                  f"RSP{index} sp{index} ip{index} 50",
                  f"RSN{index} sn{index} in{index} 50",
                  f"X{index} ip{index} in{index} op{index} on{index} {subckt}",
                  f"RLP{index} op{index} 0 50",
                  f"RLN{index} on{index} 0 50"]
    vectors = " ".join(f"v(op{index})-v(on{index})" for index in range(len(instances)))
    lines += [".control", f"ac {sweep}", f"wrdata {data_file} {vectors}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate_s21(corner, instances, sweep, folder, name="channel_s21"):
    folder = Path(folder)
    data_file = folder / f"{name}.ac"
    data_file.unlink(missing_ok=True)
    kit.run(s21_deck(corner, instances, sweep, data_file.name), folder, name, timeout_s=600)
    return read_ac(data_file, len(instances))


def pulse_deck(corner, subckt, amplitude, start, edge, top, stop, step, data_file):
    """Transient deck: a differential trapezoid pulse through one subckt between 50 ohm a side."""
    half = amplitude / 2
    timing = f"{start:g} {edge:g} {edge:g} {top:g} 1"
    lines = ["* channel pulse response, 50 ohm a side", deck_head(corner),
             f"VSP sp 0 pulse(0 {half:g} {timing})",
             f"VSN sn 0 pulse(0 {-half:g} {timing})",
             "RSP sp ip 50", "RSN sn in 50",
             f"X0 ip in op on {subckt}",
             "RLP op 0 50", "RLN on 0 50",
             ".control", f"tran {step:g} {stop:g} 0 {step:g}", "linearize v(op) v(on)",
             f"wrdata {data_file} v(op)-v(on)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate_pulse(corner, subckt, folder, amplitude=1.0, start=50e-12, edge=25e-12, top=100e-12,
                   stop=10e-9, step=0.5e-12, name="channel_pulse"):
    folder = Path(folder)
    data_file = folder / f"{name}.tran"
    data_file.unlink(missing_ok=True)
    kit.run(pulse_deck(corner, subckt, amplitude, start, edge, top, stop, step, data_file.name), folder, name,
            timeout_s=600)
    if not data_file.is_file():
        raise FileNotFoundError(f"{data_file}: no transient data")
    time, (voltage,) = kit.read_wrdata(data_file, 1)
    if not numpy.all(numpy.isfinite(voltage)):
        raise ValueError(f"{data_file}: holds NaN or infinity")
    return time, voltage
