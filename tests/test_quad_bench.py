import argparse

import numpy
import pytest

from benches import quad
from benches.blocks.qbuf import MeasurementError

PS = 1e-12
UI = 125 * PS


def turn_offs(periods, offsets):
    return [numpy.array([300 * PS + n * 4 * UI + k * UI + offsets[k] for n in range(periods)]) for k in range(4)]


def test_trim_words_round_trip_with_sign_bit_for_positive():
    assert quad.trim_word(5) == 0b100101
    assert quad.trim_word(-5) == 0b000101
    assert quad.trim_word(0) == 0
    for code in range(-31, 32):
        assert quad.trim_code(quad.trim_word(code)) == code
    with pytest.raises(ValueError):
        quad.trim_word(32)
    with pytest.raises(ValueError):
        quad.trim_code(64)


def test_error_is_the_worst_spacing_in_either_direction():
    late_q = turn_offs(20, (0, 2.5 * PS, 0, 0))
    early_ib = turn_offs(20, (0, 0, -1.0 * PS, 0))
    assert quad.error_ps(late_q)[0] == pytest.approx(2.5)
    assert quad.error_ps(early_ib)[0] == pytest.approx(1.0)
    assert quad.error_ps(turn_offs(20, (0, 0, 0, 3 * PS)))[0] == pytest.approx(3.0)


def test_error_needs_sixteen_cycles():
    with pytest.raises(MeasurementError):
        quad.error_ps(turn_offs(10, (0, 0, 0, 0)))


def test_code_log_reads_every_change_and_fails_on_none():
    log = ("noise\nquad_bench codes at 2000 ps fine 32 coarse_i 4 coarse_q 4 failed 0\n"
           "quad_bench codes at 18000 ps fine 48 coarse_i 4 coarse_q 4 failed 0\n")
    rows = quad.code_log(log)
    assert rows[-1] == (pytest.approx(18e-9), 48, 4, 4, 0)
    with pytest.raises(quad.QuadError):
        quad.code_log("ngspice said nothing")


def test_rising_charge_of_a_known_capacitor():
    time_axis = numpy.arange(0, 1001) * PS
    vdd = 0.7
    clock = vdd * numpy.clip((time_axis - 500 * PS) / (30 * PS), 0, 1)
    capacitance = 2e-15
    current = capacitance * numpy.gradient(clock, time_axis)
    assert quad.rising_charge_ff(time_axis, clock, current, vdd) == pytest.approx(2.0, rel=0.02)
    with pytest.raises(MeasurementError):
        quad.rising_charge_ff(time_axis, numpy.zeros_like(time_axis), current, vdd)


def test_skew_from_option_then_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SKEW_PS", raising=False)
    assert quad.skew_from(argparse.Namespace(skew_ps=-8.0)) == -8.0
    with pytest.raises(quad.QuadError):
        quad.skew_from(argparse.Namespace(skew_ps=None))
    monkeypatch.setenv("SIGNOFF_SKEW_PS", "8")
    assert quad.skew_from(argparse.Namespace(skew_ps=None)) == 8.0
