# Clocking: first quad cell with the duty loops ran duty I out of range

The first quad cell on the four-phase detector (`python3 -m benches.quad --corner ff_cold --skew-ps 8
--jobs 2`, schematic, fixed-seed mismatch, commit 3f4d4e5 with the gain decks at 16 ns) trimmed all
three detector comparators and then failed at 108.6 ns with status 2 (duty out of range). The trims
were fine −6, duty I −13 and duty Q +16, and the offsets left after them were +0.002, +0.376 and
−0.675 ps.

The code trace and the T/H turn-offs of the same run show what the loops did. The mean deviations
are over the three nanoseconds before each instant.

| Time | F | Duty I | Duty Q | CHOP | I-to-Ib less 250 ps | Q-to-Qb less 250 ps | Fine error |
|---|---|---|---|---|---|---|---|
| 17 ns | 32 | 32 | 32 | 0 | +0.01 ps | +0.13 ps | +7.55 ps |
| 57 ns | 31 | 15 | 31 | 0 | +1.85 ps | +0.22 ps | +7.89 ps |
| 107 ns | 32 | 0 | 31 | 1 | +3.55 ps | +0.22 ps | +8.24 ps |

Two things went wrong. First, the first decision after each release asked for less delay on every
pair in both chop states (F, duty I and duty Q all went from 32 to 16), although the fine error was
+7.5 ps and the duty errors near zero. Every later decision of the fine pair and of the duty Q pair
had the right sense, so the F search ended at 31 instead of running to 63 and moving a coarse cell,
and duty Q came back to 31. Second, with CHOP high the duty I pair asked for less delay on all six
decisions while its spacing was 2 to 3.5 ps long, so it ran to code 0. With CHOP low its last three
decisions had the right sense.

We have not found the cause. The first point suggests that the decision four words after a release
does not yet see the held averagers, and the second that the duty I pair does not turn its sense
with CHOP as the fine and duty Q pairs do, or carries an offset of several ps in that state. The
next runs are the detector block run of the duty I pair on ideal clocks with CHOP high at ±2 ps, and
the quad deck with the three comparator inputs saved over the first release.
