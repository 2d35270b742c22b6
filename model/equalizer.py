"""The logic's equalizer, symbol by symbol: codes to odd levels, 3-tap FFE, one loop-unrolled DFE tap."""

import numpy

ADC_STEP_MV = 40.0
THRESHOLDS_MV = numpy.array([-120.0, -80.0, -40.0, 0.0, 40.0, 80.0, 120.0])


def quantize(samples_mv, thresholds_mv=THRESHOLDS_MV):
    """Flash ADC: the code is the number of comparators whose threshold the sample exceeds."""
    samples_mv = numpy.asarray(samples_mv, dtype=float)
    return numpy.sum(samples_mv[:, None] > thresholds_mv[None, :], axis=1)


def levels(codes):
    return 2 * numpy.asarray(codes, dtype=int) - 7


def ffe(codes, pre, main, post):
    x = levels(codes)
    following = numpy.concatenate((x[1:], [0]))
    previous = numpy.concatenate(([0], x[:-1]))
    return pre * following + main * x + post * previous


def dfe(y, h1, first_previous=0):
    decisions = numpy.zeros(len(y), dtype=int)
    previous = first_previous
    for n, value in enumerate(y):
        sign = 1 if previous else -1
        decisions[n] = 1 if value - h1 * sign > 0 else 0
        previous = decisions[n]
    return decisions


def margins(y, h1, bits, previous_bits):
    """Distance of each DFE input from its threshold, positive where the decision is right."""
    symbols = 2 * numpy.asarray(bits) - 1
    previous = 2 * numpy.asarray(previous_bits) - 1
    return (numpy.asarray(y, dtype=float) - h1 * previous) * symbols
