import numpy
import pytest

from model import equalizer, presets
from model.prbs import prbs7


def test_quantize_thresholds():
    samples = [-130, -100, -50, -10, 10, 50, 100, 130]
    assert list(equalizer.quantize(samples)) == [0, 1, 2, 3, 4, 5, 6, 7]
    assert list(equalizer.levels([0, 3, 4, 7])) == [-7, -1, 1, 7]


def test_ffe_tap_positions():
    # x = -1, 1, 3
    assert list(equalizer.ffe([3, 4, 5], pre=1, main=2, post=-1)) == [-1, 6, 5]
    assert list(equalizer.ffe([3, 4, 5], pre=-1, main=2, post=1)) == [-3, -2, 7]


def test_dfe_sign_of_the_tap():
    assert list(equalizer.dfe([5, -1, -1], h1=3)) == [1, 0, 1]
    assert list(equalizer.dfe([5, -1, -1], h1=-3)) == [1, 1, 1]


def test_margins_use_the_true_previous_bit():
    margin = equalizer.margins([10, -10], h1=4, bits=[1, 0], previous_bits=[0, 1])
    assert list(margin) == [14, 14]
    margin = equalizer.margins([10, -10], h1=4, bits=[1, 0], previous_bits=[1, 0])
    assert list(margin) == [6, 6]


def test_eye_center_prefers_a_wide_opening_to_a_spike():
    phases = numpy.arange(40) * presets.PHASE_STEP
    scores = numpy.zeros(40)
    scores[10:30] = 5.0
    scores[35] = 9.0
    phase, margin, index = presets.eye_center(phases, scores)
    assert margin == 5.0
    assert index in (19, 20)


def test_best_taps_cancel_a_first_post_cursor():
    bits = numpy.array([int(b) for b in "0111001011000110100111010100110" * 4])
    samples = numpy.array([0.0, 0.0, 0.1, 0.04, 0.0])
    codes = equalizer.quantize(presets.sampled(bits, samples, 2) * 1e3)
    score, taps = presets.best_taps(codes, bits)
    assert score > 0
    assert taps.h1 > 0


def test_best_taps_keep_the_slicer_for_small_cursors(monkeypatch):
    # short-mode cursors at tt, mostly clipped codes: taps would win 0.1 LSB on clipping alone
    bits = numpy.array(prbs7(254))
    samples = numpy.array([0.0, 0.0001, 0.125, 0.0048, 0.0051, 0.0032, 0.002])
    codes = equalizer.quantize(presets.sampled(bits, samples, 2) * 1e3)
    score, taps = presets.best_taps(codes, bits, three_taps=False)
    assert taps == presets.Taps(0, presets.MAIN, 0, 0)
    assert score == presets.worst_margin(codes, bits, taps)
    monkeypatch.setattr(presets, "TAP_GAIN_LSB", 0.0)
    assert presets.best_taps(codes, bits, three_taps=False)[1] != taps


def test_presets_file_round_trip(tmp_path):
    path = tmp_path / "presets.svh"
    presets.write_presets(presets.Taps(-2, 16, -3, 40), presets.Taps(0, 16, -5, 12), {"long": "run a", "short": "run b"}, path)
    assert presets.read_presets(path) == presets.Taps(-2, 16, -3, 40)
    assert presets.read_presets(path, "short") == presets.Taps(0, 16, -5, 12)
    assert presets.read_source(path, "short") == "run b"
    path.write_text("localparam signed [5:0] PRESET_LONG_PRE = 1;\n")
    with pytest.raises(ValueError):
        presets.read_presets(path)


def test_short_presets_have_no_pre_cursor(tmp_path):
    with pytest.raises(ValueError):
        presets.write_presets(presets.Taps(-2, 16, 0, 0), presets.Taps(-1, 16, 0, 0), {"long": "a", "short": "b"}, tmp_path / "p.svh")
