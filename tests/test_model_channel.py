import numpy
import pytest

from model import channel


@pytest.mark.parametrize("mode, loss", [("long", 14.0), ("short", 6.0)])
def test_loss_at_nyquist(mode, loss):
    assert channel.loss_db(mode)[0] == pytest.approx(loss, abs=0.5)


@pytest.mark.parametrize("mode", ["long", "short"])
def test_pulse_keeps_the_symbol_area(mode):
    # a 225 mV symbol of one UI, less the channel's DC loss
    time_ps, pulse_mv = channel.pulse_mv(mode)
    area_ui = pulse_mv.sum() * (time_ps[1] - time_ps[0]) / 125.0
    dc_gain = 10 ** (-channel.loss_db(mode, 1e6)[0] / 20)
    assert area_ui == pytest.approx(225.0 * dc_gain, rel=0.01)


def test_long_pulse_is_lower_and_later():
    long_ps, long_mv = channel.pulse_mv("long")
    short_ps, short_mv = channel.pulse_mv("short")
    assert long_mv.max() < 0.7 * short_mv.max()
    assert long_ps[numpy.argmax(long_mv)] > short_ps[numpy.argmax(short_mv)]
