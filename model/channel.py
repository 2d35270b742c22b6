"""The channels for plots and checks, from the element table that also generates the SPICE ladders."""

import numpy

from channel import elements, measure

NYQUIST_HZ = 4e9
UI_S = 125e-12
SYMBOL_V = 0.225
EDGE_S = 25e-12


def loss_db(mode, frequency_hz=NYQUIST_HZ):
    """Insertion loss of the mode's ladder between 50 ohm ends, in dB."""
    return elements.insertion_loss_db(elements.ladder_s21(mode, frequency_hz))


def pulse_mv(mode, step_ps=1.0, span_ui=64):
    """Differential response at the far end to one +1 symbol of the bench transmitter, without the bulk delay."""
    points = int(round(span_ui * UI_S / (step_ps * 1e-12)))
    frequency = numpy.fft.rfftfreq(points, step_ps * 1e-12)
    spectrum = measure.trapezoid_spectrum(frequency, SYMBOL_V, 0.0, EDGE_S, UI_S - EDGE_S)
    time_s, volts = measure.pulse_from_s21(frequency, elements.ladder_s21(mode, frequency), spectrum)
    return time_s * 1e12, volts * 1e3
