import numpy
import pytest

from benches import lane_warmup


def single_cursor(distance, mv=10.0, length=200):
    cursors = numpy.zeros(length)
    cursors[0], cursors[distance] = 100.0, mv
    return cursors


def test_a_warmup_past_the_last_cursor_moves_nothing():
    assert numpy.all(lane_warmup.held_change(single_cursor(30), 30) == 0)
    change = lane_warmup.held_change(single_cursor(30), 29)
    assert numpy.count_nonzero(change) == 2 and numpy.abs(change).max() == pytest.approx(10.0)


def test_shortest_warmup_stops_at_the_first_miss_from_above():
    assert lane_warmup.shortest(single_cursor(30)) == 30
    assert lane_warmup.shortest(single_cursor(30, mv=1.0)) < 30
    assert lane_warmup.shortest(single_cursor(43)) == 43


def test_one_large_change_is_enough_to_keep_a_bit():
    # 1.5 mV on two of 127 bits is 0.19 mV rms, so only the largest change keeps bit 29 in the warm-up
    assert lane_warmup.shortest(single_cursor(30, mv=1.5)) == 30
    assert lane_warmup.shortest(single_cursor(30, mv=1.5), largest_mv=2.0) < 30
