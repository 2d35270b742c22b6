import numpy
import pytest

from benches import lane_measure
from benches.lane_measure import MeasurementError
from model.prbs import prbs7


def test_crossings_of_a_sine():
    time = numpy.linspace(0, 2e-9, 20001)
    wave = numpy.sin(2 * numpy.pi * 1e9 * time + 0.3)
    rising = lane_measure.crossings(time, wave, 0.0, rising=True)
    falling = lane_measure.crossings(time, wave, 0.0, rising=False)
    first_rise = (1 - 0.3 / (2 * numpy.pi)) * 1e-9
    assert rising[0] == pytest.approx(first_rise, abs=0.05e-12)
    assert falling[0] == pytest.approx(first_rise - 0.5e-9, abs=0.05e-12)
    assert numpy.diff(rising) == pytest.approx([1e-9], abs=0.05e-12)


def test_crossings_reject_garbage():
    with pytest.raises(MeasurementError):
        lane_measure.crossings([0, 1, 2], [0, numpy.nan, 1], 0.5, rising=True)
    with pytest.raises(MeasurementError):
        lane_measure.crossings([], [], 0.5, rising=True)


def test_digital_events_order_bits_and_times():
    time = numpy.arange(0, 1001) * 1e-12
    def ramp(start):
        return numpy.clip((time - start) / 2e-12, 0.0, 1.0)

    first = ramp(100e-12)
    second = ramp(300e-12) - ramp(600e-12)
    events, initial = lane_measure.digital_events(time, [first, second], 0.5)
    assert initial == 0
    assert events == [(101, 0b01), (301, 0b11), (601, 0b01)]


def test_digital_events_reject_unequal_lengths():
    with pytest.raises(MeasurementError):
        lane_measure.digital_events(numpy.arange(10), [numpy.zeros(9)], 0.5)
    with pytest.raises(MeasurementError):
        lane_measure.digital_events(numpy.arange(10), [], 0.5)


def test_extend_clocks_repeats_the_last_period():
    events = [(0, 0b0101), (100, 0b0110), (250, 0b1010), (400, 0b1001)]
    extended = lane_measure.extend_clocks(events, 300, 2, clock_mask=0b0011)
    assert extended[:4] == events
    # last period (100, 400]: clocks 10 at +0 (250 -> 150 ps in), 01 at 300 ps in; other bits held at 10xx
    assert extended[4:] == [(550, 0b1010), (700, 0b1001), (850, 0b1010), (1000, 0b1001)]
    with pytest.raises(MeasurementError):
        lane_measure.extend_clocks([], 300, 2, 0b11)


def test_compare_finds_latency_and_counts_errors():
    sent = prbs7(300)
    decided = list(sent[10:150])
    assert lane_measure.compare_bits(decided, sent, 100) == (0, 140, 10)
    for index in (3, 50, 120):
        decided[index] ^= 1
    assert lane_measure.compare_bits(decided, sent, 100) == (3, 140, 10)


def test_dead_lane_counts_errors():
    sent = prbs7(300)
    for stuck in (0, 1):
        errors, bits, _ = lane_measure.compare_bits([stuck] * 140, sent, 100)
        assert bits == 140 and errors > 50
    inverted = [1 - bit for bit in sent[10:150]]
    assert lane_measure.compare_bits(inverted, sent, 100)[0] > 30


def test_compare_rejects_bad_input():
    sent = prbs7(200)
    with pytest.raises(MeasurementError):
        lane_measure.compare_bits([], sent, 10)
    with pytest.raises(MeasurementError):
        lane_measure.compare_bits([0, 2, 1], sent, 10)
    with pytest.raises(MeasurementError):
        lane_measure.compare_bits(sent[:150], sent, 100)


def test_eye_height_by_previous_bit():
    bits = numpy.array([0, 1, 1, 0, 0, 1, 0, 1, 1, 0])
    held = numpy.array([-0.1, 0.09, 0.15, -0.02, -0.12, 0.08, -0.03, 0.07, 0.14, -0.04])
    # after a 0: ones 0.09, 0.08, 0.07 and zeros -0.12 -> 0.19
    # after a 1: ones 0.15, 0.14 and zeros -0.02, -0.03, -0.04 -> 0.16
    assert lane_measure.eye_height(held, bits) == pytest.approx(0.16)
    swapped = held.copy()
    swapped[[3, 6, 9]] = [-0.08, -0.09, -0.10]
    swapped[4] = -0.01
    # after a 0 now: ones 0.07, zeros -0.01 -> 0.08; after a 1: 0.14 - (-0.08) = 0.22
    assert lane_measure.eye_height(swapped, bits) == pytest.approx(0.08)


def test_closed_eye_is_negative_and_missing_groups_fail():
    bits = numpy.array([0, 1, 0, 1, 1, 0, 0, 1])
    held = numpy.array([-0.1, 0.05, 0.12, 0.1, 0.1, -0.1, -0.1, 0.1])
    assert lane_measure.eye_height(held, bits) < 0
    with pytest.raises(MeasurementError):
        lane_measure.eye_height(numpy.array([0.1, 0.1, 0.1]), numpy.array([1, 1, 1]))
    with pytest.raises(MeasurementError):
        lane_measure.eye_height(held[:-1], bits)


def test_supply_energy():
    time = numpy.linspace(0, 20e-9, 2001)
    current = numpy.full_like(time, 1e-3)
    assert lane_measure.supply_energy(time, current, 0.7, 5e-9, 15e-9) == pytest.approx(7e-12, rel=1e-6)
    ramp = time / 20e-9 * 2e-3
    # 0.7 V times the mean of a ramp from 0.5 mA to 1.5 mA over 10 ns
    assert lane_measure.supply_energy(time, ramp, 0.7, 5e-9, 15e-9) == pytest.approx(7e-12, rel=1e-6)
    assert lane_measure.supply_energy(time, ramp, 0.7, 0, 5e-9) == pytest.approx(0.7 * 0.25e-3 * 5e-9, rel=1e-6)


def test_supply_energy_rejects_bad_windows():
    time = numpy.linspace(0, 20e-9, 101)
    with pytest.raises(MeasurementError):
        lane_measure.supply_energy(time, numpy.ones(101), 0.7, 5e-9, 25e-9)
    with pytest.raises(MeasurementError):
        lane_measure.supply_energy(time, numpy.full(101, numpy.nan), 0.7, 5e-9, 15e-9)


def test_eye_error_is_relative_to_the_transistor_eye():
    assert lane_measure.eye_error_pct(180.0, 200.0) == pytest.approx(10.0)
    assert lane_measure.eye_error_pct(200.0, 180.0) == pytest.approx(100 * 20 / 180)
    assert lane_measure.eye_error_pct(220.0, 200.0) == pytest.approx(10.0)
    assert lane_measure.eye_error_pct(400.0, 200.0) == pytest.approx(100.0)
    assert lane_measure.eye_error_pct(numpy.float64(100.0), 200.0) == pytest.approx(50.0)


@pytest.mark.parametrize("model, transistor", [(None, 200.0), (180.0, numpy.nan), ("180", 200.0), (180.0, 0.0),
                                               (180.0, -20.0), (True, 200.0)])
def test_eye_error_rejects_garbage_and_a_closed_eye(model, transistor):
    with pytest.raises(MeasurementError):
        lane_measure.eye_error_pct(model, transistor)


def firing_case(firing_delay=20e-12):
    """Switch opens at 100 and 600 ps; the held value steps to 80 and -60 mV, and the comparators pull it
    20 % towards zero 15 ps after their clock starts."""
    time = numpy.arange(0, 1001) * 1e-12
    switch = numpy.where((time < 100e-12) | ((time > 350e-12) & (time < 600e-12)), 0.7, 0.0)
    firing = numpy.where(((time > 100e-12 + firing_delay) & (time < 350e-12)) | (time > 600e-12 + firing_delay), 0.7, 0.0)
    held = numpy.where(time < 600e-12, 0.08, -0.06)
    for edge in (100e-12, 600e-12):
        late = (time > edge + firing_delay + 15e-12) & (time < edge + 250e-12)
        held[late] *= 0.8
    return time, switch, firing, held


def test_held_at_firing_reads_before_the_kickback():
    time, switch, firing, held = firing_case()
    edges, values = lane_measure.held_at_firing(time, switch, firing, held, 0.7, 100e-12)
    assert edges == pytest.approx([100e-12, 600e-12], abs=1e-12)
    assert values == pytest.approx([0.08, -0.06])


def test_held_at_firing_leaves_out_an_edge_at_the_end_of_the_run():
    time, switch, firing, held = firing_case(firing_delay=20e-12)
    firing[time > 550e-12] = 0.0
    cut = time < 650e-12
    edges, values = lane_measure.held_at_firing(time[cut], switch[cut], firing[cut], held[cut], 0.7, 100e-12)
    assert edges == pytest.approx([100e-12], abs=1e-12) and values == pytest.approx([0.08])


def test_held_at_firing_rejects_a_late_or_inverted_comparator_clock():
    time, switch, firing, held = firing_case(firing_delay=150e-12)
    with pytest.raises(MeasurementError):
        lane_measure.held_at_firing(time, switch, firing, held, 0.7, 100e-12)
    time, switch, firing, held = firing_case()
    with pytest.raises(MeasurementError):
        lane_measure.held_at_firing(time, switch, 0.7 - firing, held, 0.7, 100e-12)
    with pytest.raises(MeasurementError):
        lane_measure.held_at_firing(time, switch, firing[:-1], held, 0.7, 100e-12)


# Lead ahead of the run

def run_clocks(end_ps, first_fall_ps=300, ui_ps=125):
    """Four clocks, k falling at first_fall_ps + k UI each period, with every comparator bit low."""
    events, state = [], None
    for moment in range(0, end_ps, 5):
        value = sum(1 << k for k in range(4) if (moment - first_fall_ps - k * ui_ps) % (4 * ui_ps) >= 2 * ui_ps)
        if value != state:
            events.append((moment, value))
            state = value
    return events


def test_lead_repeats_the_clocks_and_places_each_word_in_its_slice():
    events = run_clocks(4000)
    pivot = 1300 - 62
    words = [index % 128 for index in range(8)]
    filled, shift = lane_measure.filled_events(events, pivot, 125, words)
    assert shift == 1000 - pivot
    assert filled[0][0] == 0 and all(a[0] < b[0] for a, b in zip(filled, filled[1:]))

    def value_at(moment):
        return [value for when, value in filled if when <= moment][-1]

    # clocks of the lead are the run's, moved by whole periods
    for moment in range(0, 1000, 25):
        assert value_at(moment) & 0xF == value_at(moment + 1000) & 0xF
    # word i sits in slice i % 4 from 1.5 UI after its UI begins until the next word of that slice
    for index, word in enumerate(words[:-1]):
        moment = int(round((index + 1.5) * 125)) + 10
        assert (value_at(moment) >> (4 + 7 * (index % 4))) & 0x7F == word
    # the last word falls after the pivot and is left to the run
    assert value_at(1000 + 200) >> 4 == 0
    assert [(moment - shift, value) for moment, value in filled if moment > 1000] == [e for e in events if e[0] > pivot]


def test_lead_needs_running_clocks_and_whole_periods():
    events = run_clocks(4000)
    with pytest.raises(MeasurementError):
        lane_measure.filled_events(events, 1238, 125, [1] * 6)
    stopped = [event for event in events if event[0] < 1500] + [(1500, 0)]
    with pytest.raises(MeasurementError):
        lane_measure.filled_events(stopped, 1238, 125, [1] * 8)
    shifted = [(moment + (40 if moment > 1900 else 0), value) for moment, value in events]
    with pytest.raises(MeasurementError):
        lane_measure.filled_events(shifted, 1238, 125, [1] * 8)


def test_lead_takes_clocks_that_cross_within_a_picosecond():
    # clock 2 rises and clock 0 falls 1 ps apart in one period and at the same picosecond in the next,
    # as the lane's clocks did in a short-mode run at tt
    apart = [(42, 6), (166, 14), (167, 12), (291, 13), (292, 9), (418, 3)]
    together = [(42, 6), (166, 14), (167, 12), (292, 9), (418, 3)]
    events = [(0, 3)]
    for period in range(8):
        events += [(period * 500 + offset, value) for offset, value in (apart if period % 2 else together)]
    filled, shift = lane_measure.filled_events(events, 1500, 125, [0] * 8)
    assert shift == -500
    lead = [(moment, value & 0xF) for moment, value in filled if moment < 1000]
    assert (291, 13) in lead and (292, 9) in lead and (791, 13) in lead
