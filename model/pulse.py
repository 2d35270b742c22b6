"""The whole pulse response at the hold node: the transient window, continued by the linear cascade."""

import dataclasses

import numpy
from scipy import special

from channel import elements, measure
from model import channel

UI_PS = 125.0
SOURCE_OHMS = elements.PORT_OHMS
# The bench transmitter drives 0.225 V a side into 100 ohm, so each symbol is 0.45 V open-circuit.
OPEN_CIRCUIT_V = 2 * channel.SYMBOL_V
LEFT_SHARE = 0.005
# The transient and the cascade meet within 0.02 % of the main cursor rms when both come from one
# corner and boost, and 0.2 to 0.7 % apart when the AC table is another corner's or boost's.
AGREEMENT_SHARE = 0.001
JOIN_AFTER_UI = 4
FIRST_POINTS = 2 ** 16
MOST_POINTS = 2 ** 21
STOP_STEP_UI = 4


class PulseError(ValueError):
    pass


class FrontEnd:
    """The pads' differential load and the hold node over the pads, from one boost's AC table."""

    def __init__(self, table):
        try:
            frequency = numpy.asarray(table["frequency_hz"], dtype=float)
            load = numpy.asarray(table["load_re_ohm"], dtype=float) + 1j * numpy.asarray(table["load_im_ohm"], dtype=float)
            gain = numpy.asarray(table["gain_re"], dtype=float) + 1j * numpy.asarray(table["gain_im"], dtype=float)
        except (KeyError, TypeError, ValueError) as error:
            raise PulseError(f"the front end's AC table is incomplete or garbled: {error}") from error
        if frequency.ndim != 1 or len(frequency) < 10 or not frequency.shape == load.shape == gain.shape:
            raise PulseError("the front end's AC table needs at least 10 points and equal columns")
        if not (numpy.all(numpy.isfinite(frequency)) and numpy.all(numpy.isfinite(load))
                and numpy.all(numpy.isfinite(gain))):
            raise PulseError("the front end's AC table holds NaN or infinity")
        if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
            raise PulseError("the front end's AC frequencies must be positive and rise")
        if numpy.any(load.real <= 0):
            raise PulseError("the pads' load must have a positive real part")
        self.frequency, self.top = frequency, frequency[-1]
        self.log_magnitude = {"load": numpy.log(numpy.abs(load)), "gain": numpy.log(numpy.abs(gain))}
        self.phase = {"load": numpy.unwrap(numpy.angle(load)), "gain": numpy.unwrap(numpy.angle(gain))}

    def _at(self, name, frequency):
        # Below the sweep we keep the lowest point's magnitude and take its phase linearly to 0 at DC.
        frequency = numpy.asarray(frequency, dtype=float)
        low = self.frequency[0]
        magnitude = numpy.exp(numpy.interp(frequency, self.frequency, self.log_magnitude[name]))
        phase = numpy.where(frequency < low, self.phase[name][0] * frequency / low,
                            numpy.interp(frequency, self.frequency, self.phase[name]))
        return magnitude * numpy.exp(1j * phase)

    def load(self, frequency):
        return self._at("load", frequency)

    def gain(self, frequency):
        """The hold node over the pads, zero above the sweep, where the symbol has no energy left."""
        frequency = numpy.asarray(frequency, dtype=float)
        return numpy.where(frequency <= self.top, self._at("gain", frequency), 0.0)


def pads_over_source(mode, frequency, load_ohm):
    """Differential pad voltage over the transmitter's open-circuit voltage through the mode's ladder.

    Each side is a half-circuit: 50 ohm, one side of the ladder, and half the pads' differential load.
    """
    abcd = elements.ladder_abcd(mode, frequency)
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    half = numpy.asarray(load_ohm) / 2
    return half / (a * half + b + SOURCE_OHMS * (c * half + d))


def cascade_pulse(front_end, mode, step_ps, points):
    """Hold-node response in mV to one +1 symbol of the bench transmitter, linear, without the bulk delay."""
    frequency = numpy.fft.rfftfreq(points, step_ps * 1e-12)
    inside = frequency <= front_end.top
    transfer = numpy.zeros(len(frequency), dtype=complex)
    transfer[inside] = front_end.gain(frequency[inside]) * pads_over_source(
        mode, frequency[inside], front_end.load(frequency[inside]))
    spectrum = measure.trapezoid_spectrum(frequency, OPEN_CIRCUIT_V, 0.0, channel.EDGE_S, channel.UI_S - channel.EDGE_S)
    _, volts = measure.pulse_from_s21(frequency, transfer, spectrum)
    return volts * 1e3


def cursors(mv, step_ps, phase_ps, first, last):
    """Cursors first to last after the main one, read at the sampling phase."""
    times = phase_ps + numpy.arange(first, last + 1) * UI_PS
    return numpy.interp(times, numpy.arange(len(mv)) * step_ps, mv, right=numpy.nan)


def power_law(numbers, values):
    """Amplitude and exponent of a n^-p through the tail's cursors, fitted in log-log.

    The sign is the last cursor's. A tail that changes sign is fitted on its magnitude, which bounds
    what is left from above.
    """
    numbers, values = numpy.asarray(numbers, dtype=float), numpy.asarray(values, dtype=float)
    if len(numbers) < 3 or not numpy.all(numpy.isfinite(values)) or numpy.any(values == 0):
        raise PulseError("the tail needs at least three finite, nonzero cursors to fit")
    slope, intercept = numpy.polyfit(numpy.log(numbers), numpy.log(numpy.abs(values)), 1)
    return float(numpy.sign(values[-1]) * numpy.exp(intercept)), float(-slope)


def power_law_remainder(amplitude, exponent, last):
    """Sum of a n^-p over every n after last, in closed form (the Hurwitz zeta function)."""
    if exponent <= 1:
        return numpy.copysign(numpy.inf, amplitude)
    return float(amplitude * special.zeta(exponent, last + 1))


def join_index(window_mv, linear_mv, step_ps, phase_ps):
    """Where the transient window hands over to the linear cascade, and how well they agree there.

    We look from four UI after the main cursor to half a UI before the window's end, and take the
    point where the two differ least, averaged over one UI, so a single crossing of the curves does
    not count as agreement.
    """
    first = int(round((phase_ps + JOIN_AFTER_UI * UI_PS) / step_ps))
    last = len(window_mv) - int(round(UI_PS / 2 / step_ps))
    width = int(round(UI_PS / step_ps))
    if last - first < width:
        raise PulseError(f"the transient window ends {len(window_mv) * step_ps:.0f} ps after the pulse's start, "
                         f"too soon after the main cursor at {phase_ps:.0f} ps to join the linear cascade")
    difference = numpy.asarray(window_mv, dtype=float) - linear_mv[:len(window_mv)]
    smooth = numpy.convolve(numpy.abs(difference), numpy.ones(width) / width, mode="same")
    index = first + int(numpy.argmin(smooth[first:last]))
    overlap = difference[first:last]
    return index, float(smooth[index]), float(numpy.sqrt(numpy.mean(overlap ** 2)))


@dataclasses.dataclass(frozen=True)
class WholePulse:
    mv: numpy.ndarray
    step_ps: float
    main_mv: float
    join_ps: float
    join_difference_mv: float
    overlap_rms_mv: float
    end_ui: int
    exponent: float
    remainder_mv: float

    @property
    def remainder_share(self):
        return self.remainder_mv / self.main_mv


def stop_cursor(linear_mv, step_ps, phase_ps, main_mv, start_ui, limit_ui):
    """The first cursor after which the fitted power law leaves under LEFT_SHARE of the main cursor.

    Returns (cursor, exponent, remainder_mv), or None when no cursor up to limit_ui qualifies.
    """
    for last in range(max(2 * start_ui, 8), limit_ui + 1, STOP_STEP_UI):
        numbers = numpy.arange(last // 2, last + 1)
        amplitude, exponent = power_law(numbers, cursors(linear_mv, step_ps, phase_ps, last // 2, last))
        left = power_law_remainder(amplitude, exponent, last)
        if abs(left) < LEFT_SHARE * abs(main_mv):
            return last, exponent, left
    return None


def continued(window_mv, step_ps, phase_ps, linear):
    """The window continued past its end by linear(points), a linear response on the window's grid.

    linear is called with ever longer spans, each twice the last, until the fitted tail beyond the
    last kept cursor stays under LEFT_SHARE of the main cursor within a quarter of the span.
    """
    window_mv = numpy.asarray(window_mv, dtype=float)
    if window_mv.ndim != 1 or len(window_mv) < 16 or not numpy.all(numpy.isfinite(window_mv)):
        raise PulseError("the transient pulse must be at least 16 finite values")
    main_mv = float(numpy.interp(phase_ps, numpy.arange(len(window_mv)) * step_ps, window_mv))
    if main_mv <= 0:
        raise PulseError(f"the main cursor is {main_mv:.3g} mV, not positive")
    points = FIRST_POINTS
    while points <= MOST_POINTS:
        linear_mv = numpy.asarray(linear(points), dtype=float)
        if linear_mv.shape != (points,) or not numpy.all(numpy.isfinite(linear_mv)):
            raise PulseError(f"the linear cascade gave {linear_mv.shape} values, expected {points} finite ones")
        index, difference, rms = join_index(window_mv, linear_mv, step_ps, phase_ps)
        if rms > AGREEMENT_SHARE * main_mv:
            raise PulseError(f"the linear cascade differs from the transient window by {rms:.3f} mV rms past the "
                             f"main cursor of {main_mv:.1f} mV, more than {AGREEMENT_SHARE:.1%} of it")
        join_ui = int(numpy.ceil((index * step_ps - phase_ps) / UI_PS))
        found = stop_cursor(linear_mv, step_ps, phase_ps, main_mv, join_ui, int(points * step_ps / UI_PS) // 4)
        if found is not None:
            last, exponent, left = found
            end = int(numpy.ceil((phase_ps + (last + 1) * UI_PS) / step_ps))
            whole = numpy.concatenate([window_mv[:index], linear_mv[index:end]])
            return WholePulse(whole, step_ps, main_mv, index * step_ps, difference, rms, last, exponent, left)
        points *= 2
    raise PulseError(f"the tail still holds over {LEFT_SHARE:.1%} of the main cursor "
                     f"{MOST_POINTS * step_ps / 4 / UI_PS:.0f} UI after it")


def whole_pulse(window, phase_ps, table, mode):
    """The mode's whole pulse from its transient window and its boost's AC table."""
    front_end = FrontEnd(table)
    step_ps = window["step_ps"]
    return continued(window["mv"], step_ps, phase_ps, lambda points: cascade_pulse(front_end, mode, step_ps, points))
