"""Simulator slots: at most one ngspice process a core on the whole machine, whichever bench starts it.

The sign-off runs several benches at once, and each runs its decks side by side, so without a bound
the machine held up to 40 ngspice processes on 8 cores. A deck then takes more CPU seconds for the
same work, because the processes take turns on each core and each turn starts with cold caches.
A slot is an exclusive lock on one of as many files as this process may use cores. The kernel frees
the lock when its holder ends, however it ends, so a stopped bench leaves no slot taken. A slot only
orders when a deck starts: no result passes through it.

Benches that lowered their priority (kit.yield_cores) also wait behind waiters that did not: while a
process at normal priority waits for a slot, it holds a shared lock on a marker file, and a process at
lowered priority takes no freed slot while that marker is held. The quad cells, which set the longest
chain, so take the next slot that a lane or model deck frees.
"""

import contextlib
import fcntl
import os
import time
from pathlib import Path

# One folder of lock files for every run by this user on the machine
FOLDER = Path("/tmp") / f"thalweg-slots-{os.getuid()}"
# A waiting deck looks for a free slot this often; a deck takes tens of seconds or more.
POLL_S = 0.25


MARKER = "waiting-at-normal-priority"


def count():
    """Cores this process may run on."""
    return len(os.sched_getaffinity(0))


def lowered():
    """True when this process runs at a lowered priority (a positive nice value)."""
    return os.getpriority(os.PRIO_PROCESS, 0) > 0


def _normal_priority_waiting(folder):
    """True while some process at normal priority waits for a slot."""
    with open(folder / MARKER, "a") as marker:
        try:
            fcntl.flock(marker, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            return True
    return False


@contextlib.contextmanager
def held(folder=FOLDER, slots=None, poll_s=POLL_S, behind=None):
    """Waits for a free slot and holds it for the block; yields the slot's number.

    behind: wait while a process at normal priority waits (default: when this process's priority
    is lowered)."""
    slots = count() if slots is None else slots
    if slots < 1:
        raise ValueError("at least one slot is needed")
    behind = lowered() if behind is None else behind
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with contextlib.ExitStack() as waiting:
        if not behind:
            marker = waiting.enter_context(open(folder / MARKER, "a"))
            fcntl.flock(marker, fcntl.LOCK_SH)
        index, handle = _take(folder, slots, poll_s, behind)
    try:
        yield index
    finally:
        handle.close()


def _take(folder, slots, poll_s, behind):
    """Polls until a slot is free and returns its number and open, locked file."""
    while True:
        if behind and _normal_priority_waiting(folder):
            time.sleep(poll_s)
            continue
        for index in range(slots):
            handle = open(folder / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            return index, handle
        time.sleep(poll_s)
