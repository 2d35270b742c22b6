import copy
import json
from pathlib import Path

import numpy
import pytest

from model import figures, link, presets

STANDIN = Path(__file__).parent / "cases" / "model_figures_tt_standin.json"
MAIN_ONLY = presets.Taps(0, 16, 0, 0)


def duty_figures():
    """The stand-in's duty figures, for tests that take the rest from a measured file."""
    raw = json.loads(STANDIN.read_text())
    return {key: raw[key] for key in figures.DUTY_KEYS}


def ideal_figures(top_mv, slope_mv_per_ps=0.0, carry=0.0, kick=0.0, window_ps=250.0):
    """One-UI pulse sampled in its middle, so no neighbour reaches the sample; an ideal flash."""
    raw = copy.deepcopy(json.loads(STANDIN.read_text()))
    time_ps = numpy.arange(400.0)
    shape = numpy.where(time_ps < 125, top_mv + slope_mv_per_ps * (time_ps - 62.5), 0.0)
    for mode in ("long", "short"):
        raw["pulse"][mode] = {"step_ps": 1.0, "mv": shape.tolist()}
        raw["sample_phase_ps"][mode] = 62.5
    for boost in ("high", "low"):
        raw["ctle_transfer"][boost] = {"input_mv": [-500.0, 0.0, 500.0], "output_mv": [-500.0, 0.0, 500.0]}
        raw["ctle_offset_mv"][boost] = 0.0
    raw["comparator_offset_mv"] = [[0.0] * 7 for _ in range(4)]
    raw["clock_path_skew_ps"] = [0.0] * 4
    raw["qbuf_fine_ps"] = [0.0] * 63 + [1.0]
    raw["track_hold_carry"] = carry
    raw["track_hold_kick"] = kick
    raw["track_hold_window_ps"] = window_ps
    return figures.validate(raw)


def test_gaussian_tail_at_one_in_a_trillion():
    assert link.gaussian_ber(7.03, 1.0) == pytest.approx(1.03e-12, rel=0.02)
    assert link.gaussian_ber(14.06, 2.0) == pytest.approx(1.03e-12, rel=0.02)


def test_ber_of_a_known_eye_from_noise():
    # held samples at +-14.06 mV, 2 mV rms: 7.03 sigma from the zero threshold
    model = link.Link(ideal_figures(14.06), "long", link.Settings(MAIN_ONLY))
    bits = numpy.array(link.prbs7(link.PATTERN))
    assert model.ber(bits, jitter_ps=0.0) == pytest.approx(1.03e-12, rel=0.1)
    assert model.ber(bits, noise_mv=4.0, jitter_ps=0.0) == pytest.approx(link.gaussian_ber(3.515, 1.0), rel=0.1)
    assert model.decision_distances(bits, jitter_ps=0.0).min() == pytest.approx(7.03, rel=1e-3)


def test_ber_of_a_known_eye_from_jitter():
    # 2 mV/ps at the sample, 1 ps rms and no noise: 2 mV rms again
    model = link.Link(ideal_figures(14.06, slope_mv_per_ps=2.0), "short", link.Settings(MAIN_ONLY, three_taps=False))
    bits = numpy.array(link.prbs7(link.PATTERN))
    assert model.ber(bits, noise_mv=0.0) == pytest.approx(1.03e-12, rel=0.1)
    both = model.ber(bits, noise_mv=2.0)
    assert both == pytest.approx(link.gaussian_ber(14.06, 2.0 * numpy.sqrt(2)), rel=0.1)


def test_error_probabilities_follow_the_taps():
    # one bit whose own sample sits 3 sigma above zero; the DFE tap moves its threshold
    probabilities = link.code_probabilities([-100.0, 6.0, -100.0, -100.0], [2.0] * 4, [link.equalizer.THRESHOLDS_MV] * 4)
    bits = numpy.array([0, 1, 0, 0])
    plain = link.error_probabilities(probabilities, bits, MAIN_ONLY)
    assert plain[1] == pytest.approx(link.gaussian_ber(6.0, 2.0), rel=1e-3)
    assert plain[0] < 1e-20

    # after a 0, a positive tap lowers the threshold of a 1 by a level
    helped = link.error_probabilities(probabilities, bits, presets.Taps(0, 16, 0, 20))
    hurt = link.error_probabilities(probabilities, bits, presets.Taps(0, 16, 0, -20))
    assert helped[1] == pytest.approx(link.gaussian_ber(46.0, 2.0), rel=1e-3)
    assert hurt[1] > 0.99


def test_rates_below_the_float_range_keep_their_exponent():
    probabilities = link.log_code_probabilities([0.0], [1.0], [[-120, -80, -40, 40.0, 80, 120, 160]])
    # Q(40) is about 3.7e-350
    assert probabilities[0, 4] / numpy.log(10) == pytest.approx(-349.43, abs=0.01)
    assert probabilities[0, 3] == pytest.approx(0.0, abs=1e-12)
    assert link.scientific(numpy.log10(3.07e-266)) == "3.07e-266"
    assert link.scientific(numpy.log10(9.999e-13)) == "1.00e-12"
    assert link.log10_mean(numpy.log([1e-12, 3e-12])) == pytest.approx(numpy.log10(2e-12))


def test_code_probabilities_sum_to_one_and_keep_small_tails():
    probabilities = link.code_probabilities([0.5, 300.0, -61.0], [2.0, 2.0, 2.0], [link.equalizer.THRESHOLDS_MV] * 3)
    assert probabilities.sum(axis=1) == pytest.approx([1.0, 1.0, 1.0])
    assert probabilities[0, 3] == pytest.approx(link.gaussian_ber(0.5, 2.0), rel=1e-6)
    assert probabilities[2, 1] == pytest.approx(link.gaussian_ber(19.0, 2.0), rel=1e-6)
    assert probabilities[2, 3] == pytest.approx(link.gaussian_ber(21.0, 2.0), rel=1e-6)
    assert probabilities[1, 6] == pytest.approx(link.gaussian_ber(180.0, 2.0), rel=1e-6)


def test_flash_clips_beyond_the_outer_thresholds():
    held = [-200.0, -121.0, -119.0, 0.1, 119.0, 121.0, 300.0]
    codes = link.flash_codes(held, [link.equalizer.THRESHOLDS_MV] * len(held))
    assert list(codes) == [0, 0, 1, 4, 6, 7, 7]
    bits = numpy.array(link.prbs7(link.PATTERN))
    assert set(link.Link(ideal_figures(200.0), "long", link.Settings(MAIN_ONLY)).codes(bits)) == {0, 7}
    assert set(link.Link(ideal_figures(100.0), "long", link.Settings(MAIN_ONLY)).codes(bits)) == {1, 6}


def test_bubble_correction_matches_the_capture_logic():
    decisions = numpy.array([[1, 0, 1, 0, 0, 0, 0], [1, 1, 1, 1, 0, 1, 0], [0, 1, 0, 0, 0, 0, 0]], bool)
    assert list(link.majority(decisions).sum(axis=1)) == [2, 5, 1]


def test_carry_keeps_a_share_of_the_sample_four_bits_earlier():
    fresh = numpy.array([100.0] * 4 + [0.0] * 8)
    held = link.with_carry(fresh, [(4, 0.05, fresh)])
    first = 95.0 / (1 - 0.05 ** 3)
    assert held[:4] == pytest.approx([first] * 4)
    assert held[4:8] == pytest.approx([0.05 * first] * 4)
    assert held[8:] == pytest.approx([0.05 ** 2 * first] * 4)
    with pytest.raises(ValueError):
        link.with_carry(fresh[:10], [(4, 0.05, fresh[:10])])


def test_kick_reaches_the_sample_three_bits_later():
    fresh = numpy.array([100.0] + [0.0] * 7)
    held = link.with_carry(fresh, [(3, 0.1, numpy.zeros(8))])
    first = 100.0 / (1 - 0.1 ** 8)
    # 0 -> 3 -> 6 -> 1 around the eight-bit cycle
    assert held[[0, 3, 6, 1]] == pytest.approx([first, 0.1 * first, 0.01 * first, 0.001 * first])
    assert held[5] == pytest.approx(1e-7 * first)


def test_carry_takes_off_the_front_end_output_at_the_opening():
    fresh = numpy.array([50.0] * 4 + [-50.0] * 4)
    opening = numpy.array([20.0] * 8)
    held = link.with_carry(fresh, [(4, 0.1, opening)])
    # held[0] = 50 + 0.1 (held[4] - 20) and held[4] = -50 + 0.1 (held[0] - 20)
    first = (50.0 - 2.0 + 0.1 * (-50.0 - 2.0)) / (1 - 0.01)
    assert held[0] == pytest.approx(first)
    assert held[4] == pytest.approx(-50.0 + 0.1 * (first - 20.0))


def reference_held(bits, top_mv, carry, kick):
    """Held samples of the ideal one-UI pulse, a 250 ps window, by plain iteration."""
    fresh = [top_mv * (2 * bit - 1) for bit in bits]
    held = list(fresh)
    count = len(bits)
    for _ in range(60):
        held = [fresh[n] + carry * (held[n - 4] - fresh[n - 2]) + kick * (held[n - 3] - fresh[n - 1])
                for n in range(count)]
    return numpy.array(held)


@pytest.mark.parametrize("carry, kick", [(0.05, 0.0), (0.0, 0.02), (0.03, 0.014)])
def test_held_samples_follow_carry_and_kick(carry, kick):
    # the window is two UI, so the opening for the carry lies two bits back and for the kick one
    bits = numpy.array(link.prbs7(link.PATTERN))
    model = link.Link(ideal_figures(100.0, carry=carry, kick=kick), "long", link.Settings(MAIN_ONLY))
    assert model.held(bits) == pytest.approx(reference_held(bits, 100.0, carry, kick), abs=1e-6)


def test_carry_and_kick_shrink_the_eye():
    bits = numpy.array(link.prbs7(link.PATTERN))
    clean = link.Link(ideal_figures(100.0), "long", link.Settings(MAIN_ONLY))
    carried = link.Link(ideal_figures(100.0, carry=0.05), "long", link.Settings(MAIN_ONLY))
    kicked = link.Link(ideal_figures(100.0, kick=0.02), "long", link.Settings(MAIN_ONLY))
    assert link.eye_height(clean.held(bits), bits) == pytest.approx(200.0)
    # held samples that already carry add a second-order term, within a millivolt here
    assert link.eye_height(carried.held(bits), bits) == pytest.approx(200.0 * (1 - 2 * 0.05), abs=1.0)
    # the kick opens on the previous bit, which the eye is split by, so only one of its two terms remains
    assert link.eye_height(kicked.held(bits), bits) == pytest.approx(200.0 * (1 - 0.02), abs=1.0)


def test_eye_height_takes_the_worst_previous_bit():
    bits = [0, 1, 1, 0, 0, 1, 0, 1]
    held = [-50.0, 40.0, 60.0, -70.0, -40.0, 45.0, -55.0, 50.0]
    # after a 0: ones 40, 45, 50 and zeros -40, -50; after a 1: one 60 and zeros -70, -55
    assert link.eye_height(held, bits) == pytest.approx(80.0)

    # the pattern is cyclic, so the first zero follows the last one
    held[2] = 20.0
    assert link.eye_height(held, bits) == pytest.approx(70.0)
    with pytest.raises(ValueError):
        link.eye_height([10.0, 20.0], [1, 1])


def test_bench_skew_and_fine_code_move_the_q_slices():
    loaded = ideal_figures(100.0)
    settings = link.Settings(MAIN_ONLY, bench_skew_ps=8.0)
    assert link.Link(loaded, "long", settings).instants_ps() == pytest.approx([0.0, 8.0, 0.0, 8.0])
    loaded["qbuf_fine_ps"] = list(numpy.arange(64) * 0.25)
    settings = link.Settings(MAIN_ONLY, fine=40, bench_skew_ps=8.0)
    # I on 40 is 10 ps late, Q on 23 is 5.75 ps late
    assert link.Link(loaded, "long", settings).instants_ps() == pytest.approx([0.0, 3.75, 0.0, 3.75])


def test_duty_codes_move_each_complement_against_its_own_output():
    loaded = ideal_figures(100.0)
    loaded["qbuf_duty_ps"] = {"i": [0.25 * (32 - code) for code in range(64)],
                              "q": [0.1 * (32 - code) for code in range(64)]}

    # I-to-Ib 2 ps short at D_I = 40 (I 1 ps late, Ib 1 ps early), Q-to-Qb 1 ps long at D_Q = 22
    settings = link.Settings(MAIN_ONLY, duty_i=40, duty_q=22, bench_skew_ps=8.0)
    instants = link.Link(loaded, "long", settings).instants_ps()
    assert instants == pytest.approx([0.0, 8.0 - 1.0 - 0.5, -2.0, 8.0 - 1.0 + 0.5])
    errors = link.pair_errors_ps(instants)
    assert errors["i"] == pytest.approx(-2.0) and errors["q"] == pytest.approx(1.0)
    assert errors["fine"] == pytest.approx(8.0)

    # the Q bank alone leaves slices 0 and 2 where they were
    alone = link.Link(loaded, "long", link.Settings(MAIN_ONLY, duty_q=22)).instants_ps()
    assert alone == pytest.approx([0.0, -0.5, 0.0, 0.5])
    with pytest.raises(ValueError):
        link.clock_instants_ps(loaded, 32, 4, 4, duty_i=64)


def test_path_skews_reach_the_pairs():
    loaded = ideal_figures(100.0)
    loaded["clock_path_skew_ps"] = [0.0, 1.0, -0.6, 0.4]
    errors = link.pair_errors_ps(link.clock_instants_ps(loaded, 32, 4, 4))
    assert errors == pytest.approx({"fine": (1.0 + 0.4 + 0.6) / 2, "i": -0.6, "q": -0.6})
    with pytest.raises(ValueError):
        link.pair_errors_ps([0.0, 1.0, 2.0])


def test_trims_and_ctle_code_reach_the_decisions():
    loaded = ideal_figures(30.0)
    loaded["comparator_offset_mv"][2][3] = 45.0
    bits = numpy.array(link.prbs7(link.PATTERN))
    untrimmed = link.Link(loaded, "long", link.Settings(MAIN_ONLY))
    assert numpy.sum(untrimmed.decide(bits) != bits) == numpy.sum(bits[2::4] == 1)
    trims = [[0] * 7 for _ in range(4)]
    trims[2][3] = -round(45.0 / loaded["comparator_trim_step_mv"][2][3])
    trimmed = link.Link(loaded, "long", link.Settings(MAIN_ONLY, trims=tuple(map(tuple, trims))))
    assert numpy.sum(trimmed.decide(bits) != bits) == 0

    loaded["comparator_offset_mv"][2][3] = 0.0
    loaded["ctle_offset_mv"]["high"] = -35.0
    assert numpy.sum(link.Link(loaded, "long", link.Settings(MAIN_ONLY)).decide(bits) != bits) > 0
    assert numpy.sum(link.Link(loaded, "long", link.Settings(MAIN_ONLY, ctle_word=0b001100)).decide(bits) != bits) == 0


def test_transfer_compresses_only_large_signals():
    inputs = numpy.linspace(-300, 300, 151)
    transfer = link.Transfer(inputs, 400 * numpy.tanh(0.8 * inputs / 400) + 3.0)
    assert transfer.gain == pytest.approx(0.8, rel=1e-3)
    assert transfer(10.0) == pytest.approx(10.0, rel=1e-3)
    assert transfer(200.0) == pytest.approx(400 * numpy.tanh(0.5), rel=1e-3)


def test_phase_margin_of_a_flat_pulse():
    model = link.Link(ideal_figures(100.0), "long", link.Settings(MAIN_ONLY))
    bits = numpy.array(link.prbs7(link.PATTERN))
    early, late = model.phase_margin(bits, step_ps=5.0)
    assert (early, late) == (60.0, 60.0)
    model = link.Link(ideal_figures(100.0), "long", link.Settings(MAIN_ONLY, bench_skew_ps=20.0))
    # Q slices sample 20 ps late, which eats the late side
    assert model.phase_margin(bits, step_ps=5.0) == (60.0, 40.0)
