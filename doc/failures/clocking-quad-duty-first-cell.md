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

The first point comes from the clear. A 22 ns run of the same deck with the comparator inputs saved
(`quad.quad_deck` of commit 44be314 with the run's trims, the limit at 22 ns and `v(avgfp)-v(avgfn)`
and the other two pairs saved) shows the fast averagers pulled
hard negative while DETCLR is asserted, although the logic expects them held there. Just before the
clear (8.5 ns) the fine pair sat at +50 mV. One word into the clear it was at −155 mV and at the
release −226 mV, with duty I at −217 mV and duty Q at −108 mV. The fine pair was still at −103 mV at
18.5 ns, where the first decision falls, and it crossed zero only after 22 ns. So the first decision
of every search reads the clear and not the spacing. The detector must hold its averagers (or at
least the fast ones) while DETCLR is asserted, as the logic assumes, or the logic must wait until
they have recovered.

We have not found the cause of the second point. The duty I pair may not turn its sense with CHOP as
the fine and duty Q pairs do, or it may carry an offset of several ps in that state. Its comparator
input also moved from −4 to −42 mV in the 8 ns before the first clear, while the I-to-Ib spacing was
within 0.05 ps of 250 ps, and duty Q moved to +36 mV. The next run is the detector block run of each
duty pair on ideal clocks with CHOP high and low at ±2 ps.

The quad sweep at tt and wire scale 1 (`python3 -m benches.quad_sweep --corner tt --wire-scale 1 --jobs 2`,
commit ceaa87e, schematic, 929 CPU-s) points the same way. Its detector runs hold the codes for
12 ns, started from the detector's ideal-clock line, and their comparator inputs still moved by about
2 mV in the last nanosecond. With CHOP high the three inputs were the negatives of those with CHOP
low to within 0.4 mV (fine +13.50 against −13.09 mV, duty I +43.58 against −43.28 mV, duty Q −3.92
against +4.19 mV). So here CHOP turned the averagers' and followers' offsets together with the
signal, while the interface has them change sign against it, and the mean of the two chop codes
cannot cancel them. With the followers' offset taken out, duty I still read −15.5 mV at an I-to-Ib
error of −1.45 ps, a null of about +5.7 ps against a duty range of ±5 ps at tt, and the RTL loop
closed on these tables ran duty I out of range (status 2) at all eleven skews.
