# Clocking: quad cells with the averager hold ran the duty loops out of range in chop state 1

With the averager hold in the detector, the plate ties in the duty banks and the logic that tracks
with a chop swap at every decision, the quad bench failed at both cells we ran, each with status 2
(duty out of range) in the search with CHOP high. Both runs are schematic with the fixed-seed
mismatch, `python3 -m benches.quad --corner CORNER --skew-ps SKEW` at commit 0c246aa.

| Cell | Trims (fine, duty I, duty Q) | Trimmed offsets | Chop state 0 search ends | Chop state 1 search ends | Failed at |
|---|---|---|---|---|---|
| ff_cold, +8 ps | −6, −13, +16 | +0.002, +0.225, −0.589 ps | F 63 (coarse move), then F 57, duty 29 and 33 | F 23, duty 0 and 63 | 158.6 ns |
| ss_hot, −8 ps | −6, −8, +11 | +0.146, +0.632, −0.568 ps | F 13, duty 25 and 35 | F 1, duty 0 and 63 | 108.6 ns |

The hold has fixed the first decision. In chop state 0 every search now starts in the sense of its
error (at ff_cold F went from 32 to 48 with the fine error at +7.5 ps), and each search ended near
its null. The T/H turn-offs of the same runs give the spacing errors below, as means over the three
nanoseconds before each instant. The fine error is the mean of the I-to-Q and Ib-to-Qb deviations.

| Cell | Time | CHOP | F, duty I, duty Q | Fine error | I-to-Ib less 250 ps | Q-to-Qb less 250 ps |
|---|---|---|---|---|---|---|
| ff_cold, +8 ps | 106 ns | 0 | 57, 29, 33 | −0.76 ps | +0.29 ps | −0.02 ps |
| ff_cold, +8 ps | 132 ns | 1 | 24, 8, 56 | +4.79 ps | +2.65 ps | −2.51 ps |
| ff_cold, +8 ps | 156 ns | 1 | 23, 1, 63 | +4.95 ps | +3.51 ps | −3.52 ps |
| ss_hot, −8 ps | 57 ns | 0 | 13, 25, 35 | −1.17 ps | +1.22 ps | −0.15 ps |
| ss_hot, −8 ps | 82 ns | 1 | 4, 4, 60 | +0.81 ps | +5.17 ps | −4.38 ps |
| ss_hot, −8 ps | 106 ns | 1 | 1, 1, 63 | +3.73 ps | +7.55 ps | −6.36 ps |

With CHOP high the duty I pair asked for a lower code at every decision of both cells, although the
I-to-Ib spacing grew to +3.5 and +7.6 ps, which asks for a higher code. Duty Q asked for a higher
code at every decision while its spacing went to −3.5 and −6.4 ps. At ss_hot the fine pair also
asked for a lower F at every decision, to +3.7 ps, and at ff_cold its search settled near a fine
error of +5 ps against −0.8 ps in chop state 0. A chop state 1 null of several ps is far beyond
twice any trimmed offset of the table above, so the chop mean cannot take it out.

## Cause

The chop swap of the outputs sits behind the followers (the slvt pass gates from sfp, sfn and the
other follower outputs to the AVG pins), so each follower pair's offset is swapped together with the
signal. The comparator trims run with CHOP low and cancel the followers' offset only in that state.
With CHOP high the comparator sees the signal and the follower offset both inverted, and the loop
inverts DET back, so the pair nulls where the signal cancels twice the follower offset. The mean of
the two chop codes keeps one follower offset.

We ran the ss_hot, −8 ps deck of the same commit again to 77 ns with the AVG pins, the toggles and
the DET outputs saved (the bench's own deck with the trims −6, −8 and +11, 979 CPU-s). The table
gives the differential at the AVG pins, the mean of the half nanosecond before each instant.

| Time | CHOP | Fine | Duty I | Duty Q | DET, DETI, DETQ |
|---|---|---|---|---|---|
| 58.5 ns, end of the chop state 0 search | 0 | −16.3 mV | −24.1 mV | +16.1 mV | 1, 0, 1 |
| 62 ns | 1 | +31.1 mV | +23.5 mV | −8.8 mV | 1, 1, 0 |
| 68 ns | 1 | +62.3 mV | +24.2 mV | −9.2 mV | 1, 1, 0 |
| 76 ns | 1 | +36.0 mV | +21.8 mV | −9.4 mV | 1, 1, 0 |

At the end of the chop state 0 search every pair sat near its null, so these readings are mostly
the followers' offsets, which the trims cancel. Once CHOP rose they changed sign, and the comparators
then saw about twice them, 48 mV on duty I (18 ps at 2.65 mV/ps) and 32 mV on duty Q (12 ps), both
far beyond the ±6 ps range, and 32 mV on the fine pair (5.7 ps). The toggles started in the designed
order after both releases (I's toggle first at 10.96 ns with CHOP low, Ib's toggle, clocked by I,
first at 60.96 ns with CHOP high).

## Fix

The detector must swap each pair ahead of its followers, between the averagers and the follower
inputs, so that only the products' and averagers' offsets move with the signal and the followers'
and comparator's offsets change sign against it, as the interface states. The tt quad sweep, where
duty I read about ±43 mV in the two chop states with the codes held, pointed the same way. This is
a change to the detector, which has not been made.
