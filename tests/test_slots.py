"""Simulator slots: a slot is held by one holder at a time, waiters get one when it is freed, in the
order they came within a priority, and a holder or waiter that is killed frees its place."""

import os
import subprocess
import sys
import threading
import time

import pytest

from simulation import slots


def test_two_holders_take_different_slots(tmp_path):
    with slots.held(tmp_path, slots=2) as first, slots.held(tmp_path, slots=2) as second:
        assert sorted(first + second) == [0, 1]


def test_a_waiter_starts_only_when_a_slot_is_freed(tmp_path):
    started = []

    def waiter():
        with slots.held(tmp_path, slots=1, poll_s=0.01) as index:
            started.append((time.monotonic(), index))

    with slots.held(tmp_path, slots=1):
        thread = threading.Thread(target=waiter)
        thread.start()
        time.sleep(0.3)
        assert not started
        freed = time.monotonic()
    thread.join(timeout=5)
    assert len(started) == 1 and started[0][0] >= freed and started[0][1] == [0]


def test_a_killed_holder_frees_its_slot(tmp_path):
    code = (f"from simulation import slots\nimport time\n"
            f"with slots.held({str(tmp_path)!r}, slots=1):\n    print('held', flush=True)\n    time.sleep(60)\n")
    holder = subprocess.Popen([sys.executable, "-c", code], stdout=subprocess.PIPE, text=True)
    try:
        assert holder.stdout.readline().strip() == "held"
        taken = []
        thread = threading.Thread(target=lambda: taken.append(slots.held(tmp_path, slots=1, poll_s=0.01).__enter__()))
        thread.start()
        thread.join(timeout=0.3)
        assert not taken
        holder.kill()
        holder.wait()
        thread.join(timeout=5)
        assert taken == [[0]]
    finally:
        holder.kill()
        holder.wait()


def test_no_slots_is_refused(tmp_path):
    with pytest.raises(ValueError, match="at least one slot is needed"):
        with slots.held(tmp_path, slots=0):
            pass


def test_a_waiter_at_lowered_priority_waits_behind_one_at_normal_priority(tmp_path):
    order = []

    def waiter(name, behind):
        with slots.held(tmp_path, slots=1, poll_s=0.01, behind=behind):
            order.append(name)
            time.sleep(0.2)

    with slots.held(tmp_path, slots=1, behind=False):
        lowered = threading.Thread(target=waiter, args=("lowered", True))
        lowered.start()
        time.sleep(0.1)
        normal = threading.Thread(target=waiter, args=("normal", False))
        normal.start()
        time.sleep(0.2)
        assert not order
    lowered.join(timeout=5)
    normal.join(timeout=5)
    assert order == ["normal", "lowered"]


def test_the_benches_priority_is_read_from_the_process():
    assert slots.lowered() is (os.getpriority(os.PRIO_PROCESS, 0) > 0)
    code = "import os\nos.nice(3)\nfrom simulation import slots\nprint(slots.lowered())"
    done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True, check=True)
    assert done.stdout.strip() == "True"


def test_waiters_at_one_priority_start_in_the_order_they_came(tmp_path):
    order = []

    def waiter(name):
        with slots.held(tmp_path, slots=1, poll_s=0.01, behind=True):
            order.append(name)
            time.sleep(0.05)

    with slots.held(tmp_path, slots=1, behind=True):
        threads = []
        for name in ("first", "second", "third"):
            threads.append(threading.Thread(target=waiter, args=(name,)))
            threads[-1].start()
            time.sleep(0.1)
    for thread in threads:
        thread.join(timeout=5)
    assert order == ["first", "second", "third"]


def test_a_killed_waiter_leaves_the_queue(tmp_path):
    code = (f"from simulation import slots\n"
            f"with slots.held({str(tmp_path)!r}, slots=1):\n    pass\n")
    with slots.held(tmp_path, slots=1):
        waiter = subprocess.Popen([sys.executable, "-c", code])
        time.sleep(1.0)
        assert len(list((tmp_path / "queue").iterdir())) == 1
        waiter.kill()
        waiter.wait()
    taken = []
    thread = threading.Thread(target=lambda: taken.append(slots.held(tmp_path, slots=1, poll_s=0.01).__enter__()))
    thread.start()
    thread.join(timeout=5)
    assert taken == [[0]]


def test_a_holder_of_two_slots_waits_for_two(tmp_path):
    started = []

    def waiter():
        with slots.held(tmp_path, slots=3, poll_s=0.01, needed=2) as taken:
            started.append(taken)

    with slots.held(tmp_path, slots=3, needed=2):
        thread = threading.Thread(target=waiter)
        thread.start()
        time.sleep(0.3)
        assert not started
    thread.join(timeout=5)
    assert len(started) == 1 and len(started[0]) == 2


def test_a_waiter_for_two_slots_is_passed_over_then_keeps_the_freed_slots(tmp_path, monkeypatch):
    started = []

    def waiter(name, needed):
        with slots.held(tmp_path, slots=2, poll_s=0.01, needed=needed):
            started.append(name)
            time.sleep(0.3)

    monkeypatch.setattr(slots, "RESERVE_S", 0.5)
    with slots.held(tmp_path, slots=2):
        pair = threading.Thread(target=waiter, args=("pair", 2))
        pair.start()
        time.sleep(0.1)
        single = threading.Thread(target=waiter, args=("single", 1))
        single.start()
        time.sleep(0.1)
        # One slot is free: the single waiter passes the pair, which has not waited RESERVE_S yet
        assert started == ["single"]
        time.sleep(0.6)
        late = threading.Thread(target=waiter, args=("late", 1))
        late.start()
        time.sleep(0.2)
        # The single waiter is done and its slot is free, but the pair now keeps it
        assert started == ["single"]
    for thread in (pair, single, late):
        thread.join(timeout=5)
    assert started == ["single", "pair", "late"]
