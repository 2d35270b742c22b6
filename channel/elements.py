"""RLGC element table of the channels and the ladders built from it."""

import dataclasses
import functools
import math

import numpy
import scipy.optimize

PORT_OHMS = 50.0
SECTION_DELAY = 4e-12
LOSS_GROUP = 3


@dataclasses.dataclass(frozen=True)
class Segment:
    r_dc: float          # ohm/m
    skin: float          # ohm/(m sqrt(Hz)), R = r_dc + skin * sqrt(f) at high frequency
    inductance: float    # H/m, external
    capacitance: float   # F/m, high-frequency value
    loss_tangent: float


# Odd mode, one side of the pair, 50 ohm. The skin coefficients are set for 6.0 dB (short) and
# 14.0 dB (long) at 4 GHz. They come out about twice smooth copper on the trace, for roughness,
# and three times on the twinax, for proximity to the other wire and the shield.
SEGMENTS = {
    # 20 um x 15 um build-up line, Dk 3.4
    "package": Segment(r_dc=57.0, skin=1.3e-2, inductance=307e-9, capacitance=123e-12, loss_tangent=0.012),
    # 3 mil half-ounce stripline in FR4, Dk 4.0
    "trace": Segment(r_dc=13.5, skin=6.83e-3, inductance=334e-9, capacitance=133e-12, loss_tangent=0.022),
    # 30 AWG silver-plated pair in foamed PE, Dk 1.6
    "twinax": Segment(r_dc=0.34, skin=9.64e-4, inductance=211e-9, capacitance=84.4e-12, loss_tangent=5e-4),
}

# Pieces from the transmitter end to the receiver pads as (segment, length in m, ladder sections).
# The long channel has a host board trace at each end of the cable.
CHANNELS = {
    "short": (("trace", 0.10, 30), ("package", 0.006, 9)),
    "long": (("trace", 0.05, 15), ("twinax", 1.0, 60), ("trace", 0.10, 30), ("package", 0.006, 9)),
}

# Skin branches: parallel R-L pairs in series. Dielectric branches: series R-C pairs in shunt.
SKIN_CORNERS = numpy.geomspace(10e6, 100e9, 6)
DIELECTRIC_CORNERS = numpy.geomspace(10e6, 100e9, 5)
FIT_BAND = numpy.geomspace(50e6, 20e9, 120)


@functools.cache
def skin_weights():
    """Branch k takes R_k = w_k * skin * sqrt(f_k) per metre, so that the chain follows skin * sqrt(f) * (1 + j)."""
    ratio = 1j * FIT_BAND[:, None] / SKIN_CORNERS[None, :]
    branches = numpy.sqrt(SKIN_CORNERS)[None, :] * ratio / (1 + ratio)
    target = (1 + 1j) * numpy.sqrt(FIT_BAND)
    rows = numpy.vstack([branches.real / target.real[:, None], branches.imag / target.imag[:, None]])
    weights, _ = scipy.optimize.nnls(rows, numpy.ones(len(rows)))
    return weights


@functools.cache
def dielectric_weights():
    """Branch k takes C_k = w_k * C * tan(delta), so that the branches give G = 2 pi f C tan(delta)."""
    s = 2j * math.pi * FIT_BAND[:, None]
    branches = s / (1 + s / (2 * math.pi * DIELECTRIC_CORNERS[None, :]))
    rows = branches.real / (2 * math.pi * FIT_BAND[:, None])
    weights, _ = scipy.optimize.nnls(rows, numpy.ones(len(rows)))
    return weights


def per_metre(segment):
    """Ladder element values for one metre of line, before compression."""
    skin_r = skin_weights() * segment.skin * numpy.sqrt(SKIN_CORNERS)
    dielectric_c = dielectric_weights() * segment.capacitance * segment.loss_tangent
    return {
        "r_dc": segment.r_dc,
        "inductance": segment.inductance,
        "capacitance": segment.capacitance,
        "skin_r": skin_r,
        "skin_l": skin_r / (2 * math.pi * SKIN_CORNERS),
        "dielectric_c": dielectric_c,
        "dielectric_r": 1 / (2 * math.pi * DIELECTRIC_CORNERS * dielectric_c),
    }


def line_delay(segment, length):
    return length * math.sqrt(segment.inductance * segment.capacitance)


def section_values(segment, length, sections):
    """Element values of one group of LOSS_GROUP sections, and the delay the ladder leaves out."""
    delay = line_delay(segment, length)
    compression = delay / (sections * SECTION_DELAY)
    if compression < 1:
        raise ValueError(f"{sections} sections of {SECTION_DELAY:g} s are longer than the {delay:g} s line")
    if sections % LOSS_GROUP:
        raise ValueError(f"{sections} sections do not make whole groups of {LOSS_GROUP}")

    # The skin and dielectric branches of a whole group sit in its middle section. The plain L-C
    # sections around them hold the delay, and the loss branches, which cost the most unknowns,
    # are placed once a group.
    values = {key: value * length * LOSS_GROUP / sections for key, value in per_metre(segment).items()}

    # We divide L and C by the compression so that every section holds SECTION_DELAY and no more.
    # R and G stay as they are, so the loss stays, and the lossless line behind the ladder
    # restores the delay taken out.
    values["inductance"] = segment.inductance * length / sections / compression
    values["capacitance"] = segment.capacitance * length / sections / compression
    values["dielectric_r"] = 1 / (2 * math.pi * DIELECTRIC_CORNERS * values["dielectric_c"])
    values["removed_delay"] = delay - sections * SECTION_DELAY
    return values


def series_impedance(values, frequency):
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)[:, None]
    skin = s * values["skin_l"] * values["skin_r"] / (values["skin_r"] + s * values["skin_l"])
    return values["r_dc"] + s[:, 0] * values["inductance"] + skin.sum(axis=1)


def shunt_admittance(values, frequency):
    s = 2j * math.pi * numpy.asarray(frequency, dtype=float)[:, None]
    dielectric = s * values["dielectric_c"] / (1 + s * values["dielectric_c"] * values["dielectric_r"])
    return s[:, 0] * values["capacitance"] + dielectric.sum(axis=1)


def ladders(name):
    """(group values, group count) for every piece of a channel, transmitter end first."""
    return [(section_values(SEGMENTS[segment], length, sections), sections // LOSS_GROUP)
            for segment, length, sections in CHANNELS[name]]


def bulk_delay(name):
    return sum(values["removed_delay"] for values, _ in ladders(name))


def group_layout():
    """Which sections of a group carry the loss branches (True) and which are plain L-C."""
    middle = (LOSS_GROUP - 1) // 2
    return [index == middle for index in range(LOSS_GROUP)]


def _chain(count):
    return numpy.tile(numpy.eye(2, dtype=complex), (count, 1, 1))


def _s21(abcd):
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    return 2 / (a + b / PORT_OHMS + c * PORT_OHMS + d)


def _section_abcd(values, frequency, lossy):
    if not lossy:
        values = {"r_dc": 0.0, "inductance": values["inductance"], "capacitance": values["capacitance"],
                  "skin_r": numpy.zeros(0), "skin_l": numpy.zeros(0),
                  "dielectric_r": numpy.zeros(0), "dielectric_c": numpy.zeros(0)}
    series = _chain(len(frequency))
    series[:, 0, 1] = series_impedance(values, frequency)
    shunt = _chain(len(frequency))
    shunt[:, 1, 0] = shunt_admittance(values, frequency)
    return series @ shunt


def ladder_abcd(name, frequency):
    """ABCD matrix of one side of the ladder, without the bulk delay, one 2 x 2 matrix a frequency."""
    frequency = numpy.atleast_1d(numpy.asarray(frequency, dtype=float))
    abcd = _chain(len(frequency))
    for values, groups in ladders(name):
        group = _chain(len(frequency))
        for lossy in group_layout():
            group = group @ _section_abcd(values, frequency, lossy)
        for _ in range(groups):
            abcd = abcd @ group
    return abcd


def ladder_s21(name, frequency, with_delay=False):
    """Differential S21 of the ladder, 50 ohm source and load a side, optionally with the bulk delay."""
    frequency = numpy.atleast_1d(numpy.asarray(frequency, dtype=float))
    s21 = _s21(ladder_abcd(name, frequency))
    if with_delay:
        s21 = s21 * numpy.exp(-2j * math.pi * frequency * bulk_delay(name))
    return s21


def line_s21(name, frequency):
    """S21 of distributed lines with the same impedance per metre, to judge the ladder by (f > 0)."""
    frequency = numpy.atleast_1d(numpy.asarray(frequency, dtype=float))
    if numpy.any(frequency <= 0):
        raise ValueError("the distributed line needs frequencies above 0 Hz")
    abcd = _chain(len(frequency))
    for segment, length, _ in CHANNELS[name]:
        values = per_metre(SEGMENTS[segment])
        impedance = series_impedance(values, frequency)
        admittance = shunt_admittance(values, frequency)
        gamma = numpy.sqrt(impedance * admittance) * length
        characteristic = numpy.sqrt(impedance / admittance)
        step = numpy.empty((len(frequency), 2, 2), dtype=complex)
        step[:, 0, 0] = step[:, 1, 1] = numpy.cosh(gamma)
        step[:, 0, 1] = characteristic * numpy.sinh(gamma)
        step[:, 1, 0] = numpy.sinh(gamma) / characteristic
        abcd = abcd @ step
    return _s21(abcd)


def insertion_loss_db(s21):
    return -20 * numpy.log10(numpy.abs(s21))
