# Clocking: quad bench measured a loop that was still walking

The first quad bench runs that finished stopped two tracking decisions after the successive
approximation, at 92.6 ns (`python3 -m benches.quad --corner ss_hot --skew-ps -8`, schematic,
fixed-seed mismatch, detector trim code -1, with the strongarm as it was before its reset
equalizer). The figure was 2.81 ps, just inside the limit, but the loop had not settled. The search
at ss_hot ended at F = 3, although the spacings show the null near F = 10 (0.42 ps a fine step
there), and tracking was still moving F up by one step a decision when the run ended. The mean
spacing deviations in the last 16 cycles were +2.12, -2.14, +2.39 and -2.36 ps. The same run at tt
(+8 ps, trim code +1) gave 0.31 ps, also with F still moving.

The search goes wrong because the averagers lag the loop's decisions. At ss_hot they need about
22 ns to settle to 1 % and a decision comes every 8 ns, so the decisions on bits 3 and 2 still saw
the averagers coming down from F = 32 and 16. Both said lower, while the spacings at F = 8 and 4
were already +0.82 and +2.5 ps on the other side of the null. Tracking then needed nine decisions
(72 ns) to come back.

The bench now stops at the first decision after the tracking has turned back once, so the last 16
cycles lie in the loop's own dither around its null. With the current strongarm the ss_hot run at
-8 ps then stopped at 156.6 ns with F = 11 and gave 0.77 ps, and the tt run at +8 ps stopped at
108.6 ns with F = 60 and gave 0.48 ps.

The stop rule hides the lag but does not remove it, and the walk back was most of the deck's length.
The loop now searches on a fast averager (DETFAST high until it tracks, slowest pole 3.9 ns at tt
against 7 ns quiet) and tracks on the quiet one. In a design run at tt, +8 ps (schematic, fixed-seed
mismatch, detector trim code 0, four reset words) the search went 32, 48, 56, 60, 62 and 61 and ended
next to the null, the tracking turned after three decisions, and the deck stopped at 84.6 ns with
0.33 ps.
