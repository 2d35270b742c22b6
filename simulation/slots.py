"""Simulator slots: at most one simulator or router thread a core on the whole machine, whichever bench
starts it.

The sign-off runs several benches at once, and each runs its decks side by side, so without a bound
the machine held up to 40 ngspice processes on 8 cores. A deck then takes more CPU seconds for the
same work, because the processes take turns on each core and each turn starts with cold caches.
A slot is an exclusive lock on one of as many files as this process may use cores; a flow stage
takes as many slots as it runs threads. The kernel frees a lock when its holder ends, however it
ends, so a stopped bench leaves no slot taken. A slot only orders when a deck starts: no result
passes through it.

Waiters queue. Each takes a ticket and holds a lock on its own file in the queue folder while it
waits, and a waiter takes free slots only once the waiters before it have taken theirs (a waiter
that needs several slots may be passed over for RESERVE_S, then keeps freed slots until it fits).
Waiters at normal priority come before those whose priority is lowered (kit.yield_cores: the
benches that run many decks side by side), and within a priority the first to come is served
first, so the quad cells, which set the longest chain, take the next freed slot, and no bench at
lowered priority waits behind later decks of its own kind.
"""

import contextlib
import fcntl
import os
import time
from pathlib import Path

# One folder of lock files for every run by this user on the machine
FOLDER = Path("/tmp") / f"thalweg-slots-{os.getuid()}"
# A waiting deck looks for free slots this often; a deck takes tens of seconds or more.
POLL_S = 0.25
# A waiter that needs more slots than are free is passed over by those behind it for this long, and
# from then on keeps the slots that are freed until it has enough
RESERVE_S = 30.0


def count():
    """Cores this process may run on."""
    return len(os.sched_getaffinity(0))


def lowered():
    """True when this process runs at a lowered priority (a positive nice value)."""
    return os.getpriority(os.PRIO_PROCESS, 0) > 0


def _ticket(folder):
    """The next number from the folder's counter."""
    descriptor = os.open(folder / "tickets", os.O_RDWR | os.O_CREAT, 0o644)
    try:
        fcntl.flock(descriptor, fcntl.LOCK_EX)
        text = os.read(descriptor, 32).decode().strip()
        number = int(text) + 1 if text else 1
        os.lseek(descriptor, 0, os.SEEK_SET)
        os.ftruncate(descriptor, 0)
        os.write(descriptor, str(number).encode())
    finally:
        os.close(descriptor)
    return number


def _enqueue(folder, behind, needed):
    """This waiter's queue file, locked, named so that names sort in the order of service."""
    queue = folder / "queue"
    queue.mkdir(exist_ok=True)
    name = f"{int(behind)}-{_ticket(folder):012d}-{needed}-{os.getpid()}"
    # Locked before it is renamed into the queue, so no other waiter sees it unlocked
    draft = folder / f"draft-{name}"
    handle = open(draft, "w")
    fcntl.flock(handle, fcntl.LOCK_EX)
    os.rename(draft, queue / name)
    return queue / name, handle


def _needed(entry):
    """Slots that the waiter of a queue file needs, from the file's name."""
    return int(entry.name.split("-")[2])


def _waiting(queue):
    """The queue files of live waiters in the order of service; files of ended waiters are removed."""
    alive = []
    for path in sorted(queue.iterdir()):
        try:
            handle = open(path, "r")
        except FileNotFoundError:
            continue
        with handle:
            try:
                fcntl.flock(handle, fcntl.LOCK_SH | fcntl.LOCK_NB)
            except BlockingIOError:
                alive.append(path)
                continue
        # Its waiter ended without leaving the queue
        with contextlib.suppress(FileNotFoundError):
            path.unlink()
    return alive


def _free(folder, slots):
    """Locks every free slot; returns the open, locked files by slot number."""
    taken = []
    for index in range(slots):
        handle = open(folder / f"slot{index}", "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        taken.append((index, handle))
    return taken


def _left_after(ahead, free, now):
    """Free slots left to a waiter once the waiters ahead of it have taken theirs, in order. A waiter
    ahead that does not fit yet is passed over, unless it has waited RESERVE_S, when it keeps every
    freed slot until it fits, so that one that needs several slots is not passed over for good."""
    left = free
    for path in ahead:
        if _needed(path) <= left:
            left -= _needed(path)
            continue
        try:
            waited = now - path.stat().st_mtime
        except FileNotFoundError:
            continue
        if waited >= RESERVE_S:
            return 0
    return left


def _take(folder, slots, poll_s, entry):
    """Polls until this waiter fits in the free slots that the waiters before it leave."""
    needed = _needed(entry)
    while True:
        waiting = _waiting(entry.parent)
        ahead = waiting[:waiting.index(entry)] if entry in waiting else []
        free = _free(folder, slots)
        if needed <= _left_after(ahead, len(free), time.time()):
            for _, handle in free[needed:]:
                handle.close()
            return free[:needed]
        for _, handle in free:
            handle.close()
        time.sleep(poll_s)


@contextlib.contextmanager
def held(folder=FOLDER, slots=None, poll_s=POLL_S, behind=None, needed=1):
    """Waits for free slots and holds them for the block; yields the slots' numbers.

    behind: queue behind every waiter at normal priority (default: when this process's priority is
    lowered). needed: slots to hold, one a thread."""
    slots = count() if slots is None else slots
    if slots < 1:
        raise ValueError("at least one slot is needed")
    needed = min(needed, slots)
    if needed < 1:
        raise ValueError("a holder holds at least one slot")
    behind = lowered() if behind is None else behind
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    entry, handle = _enqueue(folder, behind, needed)
    try:
        taken = _take(folder, slots, poll_s, entry)
    finally:
        with contextlib.suppress(FileNotFoundError):
            entry.unlink()
        handle.close()
    try:
        yield [index for index, _ in taken]
    finally:
        for _, slot in taken:
            slot.close()
