import numpy
import pytest

from benches import lane_windows
from benches.lane_measure import MeasurementError
from model.prbs import prbs7

LATENCY = 40


def decided_for(window, latency=LATENCY, flips=(), extra=32):
    """Decisions as the logic hands them out: decided[i] is the decision on sent bit i + latency."""
    sent = prbs7(window.start + window.sent + extra)[window.start:]
    decided = sent[latency:]
    for position in flips:
        index = position - window.start - latency
        decided[index] ^= 1
    return decided


def result_for(window, latency=LATENCY, flips=(), held=None):
    found, decisions = lane_windows.match(window, decided_for(window, latency, flips))
    sent = lane_windows.sequence(window)[window.warmup:]
    levels = held or [0.1 if bit else -0.1 for bit in sent]
    return lane_windows.DeckResult(window, found, decisions, sent, levels, 1e-12 * window.compared)


# Windows

def test_plan_gives_abutting_windows_over_one_period():
    first, second = lane_windows.plan()
    assert (first.start, first.sent, first.first, first.compared) == (0, 108, 44, 64)
    assert (second.start, second.sent, second.first, second.compared) == (64, 107, 108, 63)
    assert second.start + second.warmup == first.first + first.compared
    assert first.positions + second.positions == list(range(44, 171))


def test_second_warmup_lies_on_bits_the_first_compares():
    first, second = lane_windows.plan()
    warmup = set(range(second.start, second.first))
    assert warmup <= set(first.positions)


def test_windows_are_slices_of_one_sequence():
    whole = prbs7(300)
    for window in lane_windows.plan():
        assert lane_windows.sequence(window) == whole[window.start:window.start + window.sent]
    assert whole[:127] == whole[127:254]


# Matching one deck

def test_match_finds_the_latency_and_the_planned_bits():
    window = lane_windows.plan()[1]
    latency, decisions = lane_windows.match(window, decided_for(window, latency=38))
    assert latency == 38
    assert decisions == lane_windows.sequence(window)[window.warmup:]


def test_latency_past_the_warmup_fails():
    window = lane_windows.plan()[0]
    with pytest.raises(MeasurementError):
        lane_windows.match(window, decided_for(window, latency=window.warmup + 3))


def test_too_few_decisions_fail():
    window = lane_windows.plan()[0]
    decided = decided_for(window)
    with pytest.raises(MeasurementError):
        lane_windows.match(window, decided[:window.compared - 1])
    with pytest.raises(MeasurementError):
        lane_windows.match(window, decided[:window.sent - LATENCY - 1])
    assert len(lane_windows.match(window, decided[:window.sent - LATENCY])[1]) == window.compared


def test_all_zero_deck_fails():
    window = lane_windows.plan()[1]
    with pytest.raises(MeasurementError):
        lane_windows.match(window, [0] * 200)


def test_scrambled_deck_fails():
    window = lane_windows.plan()[0]
    generator = numpy.random.default_rng(7)
    with pytest.raises(MeasurementError):
        lane_windows.match(window, [int(bit) for bit in generator.integers(0, 2, 200)])


# Combining the decks

def test_union_covers_one_period_once():
    combined = lane_windows.combine([result_for(window) for window in lane_windows.plan()])
    assert combined["bits"] == 127
    assert combined["positions"] == list(range(44, 171))
    assert combined["errors"] == 0
    assert combined["held_bits"] == prbs7(171)[44:]
    assert combined["eye_height"] == pytest.approx(0.2)
    assert combined["energy_per_bit"] == pytest.approx(1e-12)


@pytest.mark.parametrize("deck", [0, 1])
def test_flipped_bit_in_either_deck_counts_once(deck):
    windows = lane_windows.plan()
    position = windows[deck].positions[5]
    results = [result_for(window, flips=(position,) if index == deck else ()) for index, window in enumerate(windows)]
    combined = lane_windows.combine(results)
    assert (combined["errors"], combined["bits"]) == (1, 127)


def test_eye_spans_the_seam():
    windows = lane_windows.plan()
    results = [result_for(window) for window in windows]
    seam = windows[1].positions.index(windows[1].first)
    results[1].held[seam] = 0.03 if results[1].sent[seam] else -0.03
    assert lane_windows.combine(results)["eye_height"] == pytest.approx(0.13)


def test_deck_short_of_its_plan_fails():
    results = [result_for(window) for window in lane_windows.plan()]
    results[1].decisions = results[1].decisions[:-1]
    with pytest.raises(MeasurementError):
        lane_windows.combine(results)


def test_a_missing_deck_leaves_less_than_a_period():
    with pytest.raises(MeasurementError):
        lane_windows.combine([result_for(lane_windows.plan()[0])])
    with pytest.raises(MeasurementError):
        lane_windows.combine([])


def test_overlapping_or_gapped_windows_fail():
    first, second = lane_windows.plan()
    overlapping = lane_windows.Window("second", second.start - 1, second.warmup, second.compared)
    with pytest.raises(MeasurementError):
        lane_windows.combine([result_for(first), result_for(overlapping)])
    gapped = lane_windows.Window("second", second.start + 1, second.warmup, second.compared)
    with pytest.raises(MeasurementError):
        lane_windows.combine([result_for(first), result_for(gapped)])


def test_deck_that_sent_another_window_fails():
    results = [result_for(window) for window in lane_windows.plan()]
    results[0].sent = prbs7(results[0].window.compared + 1)[1:]
    with pytest.raises(MeasurementError):
        lane_windows.combine(results)


# Run end and held values of one deck

def test_run_that_ends_early_fails():
    window = lane_windows.plan()[0]
    lane_windows.check_end(window, window.sent - 1)
    with pytest.raises(MeasurementError):
        lane_windows.check_end(window, window.sent - 2)


def test_held_values_come_in_bit_order():
    window = lane_windows.plan()[1]
    samples = [(index, index * 1e-3) for index in reversed(range(window.sent + 3))]
    held = lane_windows.held_values(window, samples)
    assert held == pytest.approx([index * 1e-3 for index in range(window.warmup, window.sent)])


def test_missing_or_doubled_samples_fail():
    window = lane_windows.plan()[0]
    samples = [(index, 0.1) for index in range(window.sent)]
    with pytest.raises(MeasurementError):
        lane_windows.held_values(window, samples[:-1])
    with pytest.raises(MeasurementError):
        lane_windows.held_values(window, samples + [(window.warmup + 2, 0.2)])


# Decks whose logic is filled ahead of them

def filled_plan():
    return lane_windows.plan(warmup=16, fill=lane_windows.FILL)


def filled_decisions(window, latency, flips=(), extra=32):
    """decided[i] is the decision on replayed bit i + latency, the fill's bits first."""
    whole = prbs7(lane_windows.PERIOD)
    bits = [whole[(window.start + index) % lane_windows.PERIOD]
            for index in range(-window.fill, window.sent + extra)]
    decided = bits[latency:]
    for position in flips:
        decided[position - (window.start - window.fill) - latency] ^= 1
    return decided


def test_filled_plan_compares_the_same_positions_as_the_plain_one():
    plain, filled = lane_windows.plan(), filled_plan()
    assert [w.positions for w in filled] == [w.positions for w in plain]
    assert [(w.start, w.sent) for w in filled] == [(28, 80), (92, 79)]
    assert [len(w.positions) for w in filled] == [64, 63]


def test_replayed_bits_run_on_through_the_fill_and_the_deck():
    for window in filled_plan():
        replayed = lane_windows.replayed(window)
        assert replayed[window.fill:] == lane_windows.sequence(window)
        assert replayed == (prbs7(254) * 2)[window.start - window.fill + 127:window.start + window.sent + 127]


@pytest.mark.parametrize("latency", [10, 36, 60])
def test_filled_deck_matches_at_its_latency_only(latency):
    window = filled_plan()[0]
    decided = filled_decisions(window, latency)
    found, decisions = lane_windows.match(window, decided)
    assert (found, decisions) == (latency, lane_windows.sequence(window)[window.warmup:])
    errors = lane_windows.latency_errors(window, decided)
    wrong = [count for index, count in enumerate(errors) if index != latency and count is not None]
    assert len(wrong) >= 20
    assert min(wrong) > window.compared // 4


def test_filled_deck_counts_a_flipped_compared_bit():
    window = filled_plan()[1]
    position = window.positions[3]
    found, decisions = lane_windows.match(window, filled_decisions(window, 40, flips=(position,)))
    sent = lane_windows.sequence(window)[window.warmup:]
    assert found == 40
    assert [index for index, (a, b) in enumerate(zip(decisions, sent)) if a != b] == [3]


def test_fill_and_warmup_decisions_never_stand_in_for_compared_ones():
    window = filled_plan()[0]
    decided = filled_decisions(window, 30)
    first = window.fill + window.warmup - 30
    scrambled = decided[:first] + [1 - bit for bit in decided[first:first + window.compared]] + decided[first + window.compared:]
    with pytest.raises(MeasurementError):
        lane_windows.match(window, scrambled)


@pytest.mark.parametrize("mode", ["long", "short"])
def test_deck_plan_compares_one_period_in_one_deck(mode):
    (window,) = lane_windows.deck_plan(mode)
    assert window.positions == list(range(44, 171))
    assert (window.warmup, window.fill) == (lane_windows.MEMORY[mode], lane_windows.FILL)
    assert window.start + window.sent == 171
    latency, decisions = lane_windows.match(window, filled_decisions(window, 40))
    sent = lane_windows.sequence(window)[window.warmup:]
    held = [0.1 if bit else -0.1 for bit in sent]
    combined = lane_windows.combine([lane_windows.DeckResult(window, latency, decisions, sent, held, 1e-12 * 127)])
    assert (combined["errors"], combined["bits"], combined["positions"]) == (0, 127, window.positions)


def test_deck_plan_fills_the_logic_ahead_of_a_memory_warmup():
    (window,) = lane_windows.deck_plan("short")
    decided = filled_decisions(window, 40)
    found, decisions = lane_windows.match(window, decided)
    assert (found, decisions) == (40, lane_windows.sequence(window)[window.warmup:])
    with pytest.raises(MeasurementError):
        lane_windows.match(window, decided[:window.fill])
