# Sign-off: an offset bench starved of simulator slots

## What failed

The clean-clone `.ci/run` of b9b47f3 on this 8-core machine (`time`: 90.4 minutes, 638.0 minutes of
user and 17.7 of system time) ended SIGNOFF FAIL. The specification check passed 27 of its 28
items; `comparator_offset` had no value at ff_cold, because the offset bench there had not finished
after its 30 minutes and the sign-off stopped it. The fault check caught 5 of 5 faults.

## Cause

b9b47f3 put every ngspice run under a simulator slot, at most one a core on the machine, taken by
polling: whichever waiter polled first after a slot came free took it, and the benches at lowered
priority (model, lane and offset) waited while any bench at normal priority waited. The offset bench
runs its servo decks a few at a time, while each lane and model bench at lowered priority had many
decks waiting at once, so the offset bench at ff_cold won few of the slots that its class was left.
It started 37 minutes in and ran 30 minutes without ending; the one at ss_hot took 27.5 minutes for
575 CPU-s. The time-outs were also set on a faster machine: the same benches here took about 1.5 to
2 times the CPU seconds of the clean-clone run of a0abc22 (quad cells 1,534 to 2,375 CPU-s against
750 to 1,272, the flow 5,810 against 2,807, a lane model stage 1,025 to 1,125 against 598 to 642).

## Fix

Waiters now queue (`simulation/slots.py`): each takes a ticket, waiters at normal priority come
before those at lowered priority, and within a priority the first to come is served first, so no
bench waits behind later decks of its own kind. The flow's and the layout bench's stages also take
a slot for each thread they run, so the router no longer shares cores with eight ngspice processes.
Every time-out in `signoff/thalweg.toml` and the flow's and layout bench's own were set again at
twice the slowest run of b9b47f3 (offset: twice the 30 minutes at which it was stopped). The project
tests show queue order, priority, a killed waiter leaving the queue and a holder of two slots.

## Result

The clean-clone `.ci/run` of f9963c8 ended SIGNOFF PASS in 85.9 minutes (28 of 28 items, 5 of 5
faults). The offset benches started 26 to 34 minutes in and ended after 38 to 46 minutes, each
still waiting behind the decks that the lane and model benches had queued before it; the time-out is
now twice the slowest of them. They waited, but none was passed over by later decks.
