import json
from pathlib import Path

import numpy
import pytest

from channel import elements
from model import channel, figures, link, presets, pulse
from test_model_link import duty_figures, ideal_figures

CASES = Path(__file__).parent / "cases"
STANDIN = CASES / "model_figures_tt_standin.json"
FRONT_END_AC = CASES / "front_end_ac_tt.json"
MEASURED = Path(__file__).parents[1] / "benches" / "logic" / "figures" / "tt.json"
MAIN_ONLY = presets.Taps(0, 16, 0, 0)
UI = pulse.UI_PS


def flat_table(gain=1.0, load_ohm=100.0, points=40):
    frequency = numpy.geomspace(1e6, 100e9, points)
    return {"frequency_hz": frequency.tolist(), "load_re_ohm": [load_ohm] * points, "load_im_ohm": [0.0] * points,
            "gain_re": [gain] * points, "gain_im": [0.0] * points}


# power-law remainder

def test_power_law_remainder_in_closed_form():
    exact = 2.0 * (numpy.pi ** 2 / 6 - sum(1 / n ** 2 for n in range(1, 11)))
    assert pulse.power_law_remainder(2.0, 2.0, 10) == pytest.approx(exact, rel=1e-9)
    assert pulse.power_law_remainder(-2.0, 2.0, 10) == pytest.approx(-exact, rel=1e-9)
    assert pulse.power_law_remainder(1.0, 1.5, 100) == pytest.approx(sum(n ** -1.5 for n in range(101, 10 ** 6))
                                                                       + 2 / numpy.sqrt(10 ** 6), rel=1e-4)
    assert pulse.power_law_remainder(1.0, 1.0, 100) == numpy.inf


def test_power_law_fit_recovers_amplitude_and_exponent():
    numbers = numpy.arange(40, 81)
    amplitude, exponent = pulse.power_law(numbers, -3.0 * numbers ** -1.5)
    assert amplitude == pytest.approx(-3.0, rel=1e-9)
    assert exponent == pytest.approx(1.5, rel=1e-9)


@pytest.mark.parametrize("values", [[1.0, 0.0, 0.5], [1.0, numpy.nan, 0.5], [1.0, 0.5]])
def test_power_law_fit_refuses_a_garbled_tail(values):
    with pytest.raises(pulse.PulseError):
        pulse.power_law(numpy.arange(1, len(values) + 1), values)


# continuation

def exponential_pulse(points, step_ps=1.0, main_mv=100.0, tail_mv=2.0, decay_ui=25.0):
    """A raised-cosine main cursor one UI wide at 500 ps, then a tail from 625 ps that decays exponentially."""
    time_ps = numpy.arange(points) * step_ps
    main = numpy.where(numpy.abs(time_ps - 500) < UI, main_mv * 0.5 * (1 + numpy.cos(numpy.pi * (time_ps - 500) / UI)), 0)
    tail = numpy.where(time_ps >= 625, tail_mv * numpy.exp(-(time_ps - 625) / (decay_ui * UI)), 0)
    return main + tail


def test_an_exponential_tail_is_continued_to_its_known_sum():
    window = exponential_pulse(2000)
    whole = pulse.continued(window, 1.0, 500.0, lambda points: exponential_pulse(points))
    count = whole.end_ui
    found = pulse.cursors(whole.mv, 1.0, 500.0, 1, count).sum()
    known = 2.0 / (1 - numpy.exp(-1 / 25.0))
    assert found == pytest.approx(known, abs=pulse.LEFT_SHARE * 100.0)
    assert abs(whole.remainder_mv) < pulse.LEFT_SHARE * 100.0
    assert whole.join_difference_mv == pytest.approx(0.0, abs=1e-9)
    in_window = pulse.cursors(window, 1.0, 500.0, 1, 11).sum()
    assert known - in_window > 20


def test_the_join_lands_where_window_and_cascade_agree():
    window = exponential_pulse(2000)

    def linear(offset_mv, points):
        # the cascade misses the main cursor's top by 5 mV and is off by offset_mv up to 1400 ps
        found = exponential_pulse(points) - numpy.where(numpy.arange(points) < 1400, offset_mv, 0.0)
        found[500] -= 5.0
        return found

    whole = pulse.continued(window, 1.0, 500.0, lambda points: linear(0.1, points))
    assert 1400 + UI / 2 - 1 <= whole.join_ps <= 1500
    assert whole.join_difference_mv == pytest.approx(0.0, abs=1e-9)
    assert 0.05 < whole.overlap_rms_mv < 0.1
    assert whole.mv[500] == pytest.approx(100.0)
    with pytest.raises(pulse.PulseError, match="differs from the transient window"):
        pulse.continued(window, 1.0, 500.0, lambda points: linear(0.3, points))


def test_a_tail_that_never_settles_is_an_error(monkeypatch):
    monkeypatch.setattr(pulse, "MOST_POINTS", 2 ** 17)

    def linear(points):
        time_ps = numpy.arange(points, dtype=float)
        return exponential_pulse(points) + numpy.where(time_ps > 625, 20.0 / numpy.sqrt(1 + time_ps / UI), 0.0)

    window = linear(2000)
    with pytest.raises(pulse.PulseError, match="still holds"):
        pulse.continued(window, 1.0, 500.0, linear)


@pytest.mark.parametrize("garble", ["nan", "short", "negative", "wrong_length"])
def test_a_garbled_pulse_is_refused(garble):
    window = exponential_pulse(2000)
    linear = exponential_pulse
    if garble == "nan":
        window[700] = numpy.nan
    elif garble == "short":
        window = window[:900]
    elif garble == "negative":
        window = -window
    else:
        linear = lambda points: exponential_pulse(points)[:-1]  # noqa: E731
    with pytest.raises(pulse.PulseError):
        pulse.continued(window, 1.0, 500.0, linear)


# cascade

def test_cascade_into_a_matched_load_is_half_the_ladder_s21():
    frequency = numpy.array([1e6, 1e9, 4e9, 10e9])
    ratio = pulse.pads_over_source("long", frequency, numpy.full(4, 100.0))
    assert ratio == pytest.approx(elements.ladder_s21("long", frequency) / 2, rel=1e-12)
    mismatched = pulse.pads_over_source("long", frequency, numpy.full(4, 200.0))
    assert abs(mismatched[0]) == pytest.approx(abs(ratio[0]) * 4 / 3, rel=0.01)


def test_cascade_pulse_with_a_flat_front_end_is_the_channel_pulse():
    front_end = pulse.FrontEnd(flat_table(gain=2.0))
    found = pulse.cascade_pulse(front_end, "short", 1.0, 8000)
    time_ps, expected = channel.pulse_mv("short", 1.0, 64)
    assert found[:2000] == pytest.approx(2.0 * expected[:2000], abs=1e-3 * expected.max())


def test_front_end_table_interpolates_and_stops_above_its_sweep():
    table = flat_table()
    table["gain_im"] = (0.1 * numpy.asarray(table["frequency_hz"]) / 1e9).tolist()
    front_end = pulse.FrontEnd(table)
    assert front_end.gain([0.0])[0] == pytest.approx(1.0, abs=1e-3)
    assert front_end.gain([1e9])[0] == pytest.approx(1 + 0.1j, rel=1e-3)
    assert front_end.gain([200e9])[0] == 0
    assert front_end.load([10.0])[0] == pytest.approx(100.0)


@pytest.mark.parametrize("garble", ["missing", "nan", "falling", "unequal", "few", "text", "load"])
def test_a_garbled_ac_table_is_refused(garble):
    table = flat_table()
    if garble == "missing":
        del table["gain_im"]
    elif garble == "nan":
        table["gain_re"][3] = float("nan")
    elif garble == "falling":
        table["frequency_hz"] = table["frequency_hz"][::-1]
    elif garble == "unequal":
        table["load_re_ohm"] = table["load_re_ohm"][:-1]
    elif garble == "few":
        table = {key: value[:5] for key, value in table.items()}
    elif garble == "text":
        table["gain_re"][0] = "one"
    else:
        table["load_re_ohm"][0] = -1.0
    with pytest.raises(pulse.PulseError):
        pulse.FrontEnd(table)
    raw = json.loads(STANDIN.read_text())
    raw["front_end_ac"] = {"high": table, "low": flat_table()}
    with pytest.raises(figures.FiguresError):
        figures.validate(raw)


def test_figures_without_an_ac_table_give_no_bench_figures():
    loaded = figures.load(STANDIN)
    settings = link.Settings(MAIN_ONLY)
    with pytest.raises(pulse.PulseError, match="no front-end AC table"):
        link.report(loaded, "long", settings)
    raw = json.loads(STANDIN.read_text())
    raw["front_end_ac"] = {"high": flat_table()}
    with pytest.raises(figures.FiguresError, match="missing"):
        figures.validate(raw)


def measured_with_ac():
    raw = json.loads(MEASURED.read_text())
    raw["front_end_ac"] = json.loads(FRONT_END_AC.read_text())["front_end_ac"]
    raw.update(duty_figures())
    return raw


def test_measured_ac_table_continues_the_measured_pulse():
    raw = measured_with_ac()
    model = link.Link(figures.validate(raw), "long", link.Settings(MAIN_ONLY))
    assert abs(model.whole.remainder_share) < pulse.LEFT_SHARE
    assert model.whole.overlap_rms_mv < 0.05
    assert model.pulse_ps[-1] > 10 * len(raw["pulse"]["long"]["mv"])
    assert 0.15 < model.tail_share() < 0.3


def test_an_ac_table_of_the_other_boost_does_not_join():
    raw = measured_with_ac()
    raw["front_end_ac"]["high"] = raw["front_end_ac"]["low"]
    with pytest.raises(pulse.PulseError, match="differs from the transient window"):
        link.Link(figures.validate(raw), "long", link.Settings(MAIN_ONLY))


# worst-case eye

def tail_figures(main_mv=50.0, first_mv=10.0, tail_mv=0.05, blocks=(1, -1)):
    """One-UI cursors sampled in their middle: main, first post-cursor, then blocks of 127 tail cursors."""
    raw = ideal_figures(main_mv)
    cursors = [main_mv, first_mv] + [sign * tail_mv for sign in blocks for _ in range(127)]
    shape = numpy.repeat(cursors, int(UI)).astype(float)
    for mode in ("long", "short"):
        raw["pulse"][mode] = {"step_ps": 1.0, "mv": shape.tolist()}
    return figures.validate(raw)


@pytest.mark.parametrize("blocks", [(1, -1), (-1, 1), (1, 1)])
def test_worst_eye_is_smaller_than_the_prbs7_eye_by_the_tail(blocks):
    # Each residue of PRBS7's period meets the same tail share, so the tail only moves every held value
    # alike and the PRBS7 eye stays at twice the main cursor. The worst case loses twice the tail's sum.
    model = link.Link(tail_figures(blocks=blocks), "long", link.Settings(MAIN_ONLY))
    bits = numpy.array(link.prbs7(link.PATTERN))
    assert link.eye_height(model.held(bits), bits) == pytest.approx(100.0, abs=1e-6)
    assert model.worst_eye_mv() == pytest.approx(100.0 - 2 * 254 * 0.05, abs=1e-6)


def test_worst_eye_keeps_the_carry():
    # a carry of c takes c times the held sample four bits earlier: its worst case is c of a full swing more
    loaded = tail_figures(tail_mv=0.0)
    loaded["track_hold_carry"] = 0.1
    model = link.Link(loaded, "long", link.Settings(MAIN_ONLY))
    bits = numpy.array(link.prbs7(link.PATTERN))
    assert model.worst_eye_mv() <= link.eye_height(model.held(bits), bits) + 1e-9
    assert model.worst_eye_mv() < 100.0 - 2 * 0.1 * 50.0 + 1e-6


# the cyclic sum and the random pattern

def test_cyclic_sum_folds_cursors_longer_than_the_pattern():
    loaded = tail_figures(blocks=(1, -1))
    model = link.Link(loaded, "long", link.Settings(MAIN_ONLY))
    bits = numpy.array(link.prbs7(8 * 16))[:128]
    symbols = 2 * bits - 1
    expected = numpy.zeros(len(bits))
    for cursor in range(256):
        weight = numpy.interp(62.5 + cursor * UI, model.pulse_ps, model.pulse_mv, right=0.0)
        expected += weight * numpy.roll(symbols, cursor)
    assert model.linear(bits) == pytest.approx(expected, abs=1e-9)


def test_prbs15_has_its_period_and_balance():
    bits = link.prbs15(2 * 32767)
    assert bits[:32767] == bits[32767:]
    assert sum(bits[:32767]) == 16384
    assert bits[:100] != bits[1:101]
    with pytest.raises(ValueError):
        link.prbs15(10, seed=0)


def test_report_prints_the_worse_pattern():
    loaded = tail_figures(blocks=(1, 1), tail_mv=0.12)
    settings = link.Settings(MAIN_ONLY)
    random_bits = numpy.random.default_rng(3).integers(0, 2, 4 * 1024)
    found = link.report(loaded, "long", settings, random_bits=random_bits, window_only=True)
    assert found["log10_ber"] == max(found["log10_ber_prbs7"], found["log10_ber_random"])
    assert found["log10_ber_random"] > found["log10_ber_prbs7"]
    assert found["phase_margin_early_ps"] == min(found["phase_margin_early_ps_prbs7"],
                                                 found["phase_margin_early_ps_random"])
    assert found["worst_eye_mv"] < found["eye_height_mv"]


@pytest.mark.parametrize("early, late", [(13.0, 27.0), (27.0, 13.0), (0.0, 62.0)])
def test_phase_margin_lands_on_the_last_passing_step(monkeypatch, early, late):
    # the estimate reaches 1e-12 exactly at -early and +late ps, and rises steadily beyond
    def log10_ber(self, bits, shift_ps=0.0):
        reach = early if shift_ps < 0 else late
        return -12.0 + (abs(shift_ps) - reach) / 10

    monkeypatch.setattr(link.Link, "log10_ber", log10_ber)
    model = link.Link(tail_figures(), "long", link.Settings(MAIN_ONLY))
    assert model.phase_margin(None) == (early, min(late, 62.0))
