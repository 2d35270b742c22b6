"""Simulator slots: a slot is held by one holder at a time, waiters get one when it is freed, and a
holder that is killed frees its slot."""

import os
import subprocess
import sys
import threading
import time

import pytest

from simulation import slots


def test_two_holders_take_different_slots(tmp_path):
    with slots.held(tmp_path, slots=2) as first, slots.held(tmp_path, slots=2) as second:
        assert {first, second} == {0, 1}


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
    assert len(started) == 1 and started[0][0] >= freed and started[0][1] == 0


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
        assert taken == [0]
    finally:
        holder.kill()
        holder.wait()


def test_no_slots_is_refused(tmp_path):
    with pytest.raises(ValueError):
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
