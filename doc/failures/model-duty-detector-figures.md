# Model: the duty pairs' detector figures at ss_hot and their null under chop

The model bench at ss_hot stopped in its detector stage once the detector had its duty pairs
(`python3 -m benches.run_lane --model-only --corner ss_hot`, schematic, fixed-seed mismatch, commit
b22546f and again at a2279c3). The stage gave "the settling fit ended at the grid's edge, 19.95 ns".
Every other stage of the same run finished.

The failing wave is the duty I comparator input on ideal clocks, in both runs (−2 and +2 ps). It was
still moving from −42.6 to −36.8 mV between 8 and 20 ns, so the fit of a single pole over that window
wants a time constant past the 20 ns end of its grid. The duty Q comparator input and both duty
averagers fitted at 14 to 17.5 ns and the fine pair at 7 ns. At tt the same stage passed in 267 CPU-s
with 2.79 and 2.80 mV/ps for the duty pairs.

The detector stage belongs to the detector's block run, so it is not changed here. Either the ideal-clock
decks run longer for the duty pairs (each takes about a minute), or the duty followers start near their
settled level, so that the fit sees only the averagers' own settling.

The same tt run gave duty nulls of +3.94 ps (I) and +4.54 ps (Q) on the clock path, against +0.78 and
−0.35 ps for the detector alone on ideal clocks. With CHOP high the same two runs gave +4.16 and +4.82 ps
on the clock path and +1.04 and −0.12 ps on ideal clocks (a study script in the build folder that calls
the block run's own functions, 537 CPU-s), so the chop mean does not take the difference out. The model
nulls each duty pair at these figures. Its nearest codes were D_I = 5 and D_Q = 2, three and two codes
from the bank's end, and the logic's training on the stand-in ended in both modes with "quadrature, duty
out of range", so the lane bench stopped before its transistor decks. The lane stage run alone on those
codes (`python3 -m benches.lane_stage --corner tt --mode both`) put the four spacings at 125.1, 129.1,
125.7 and 120.1 ps, so the transistors agree with the model's duty figures within 0.3 ps, and a loop
closed on these nulls would leave Qb to I 4.9 ps short.

The clock-path run lasts 12 ns and starts the averagers at the ideal-clock nulls, while the duty averagers
settle with 14 to 17.5 ns at tt. The same run taken to 32 ns (CHOP low, same study script, 685 CPU-s with
its ideal-clock runs) read the nulls below at the end of each window, so the 4 ps is the run's start still
decaying and not a null of the loop. The fine pair's null moves too.

| End of the read window | Fine | Duty I | Duty Q |
|---|---|---|---|
| 12 ns | +0.25 ps | +3.94 ps | +4.54 ps |
| 20 ns | −0.74 ps | +1.47 ps | +1.07 ps |
| 26 ns | −0.87 ps | +1.04 ps | +0.46 ps |
| 32 ns | −0.90 ps | +0.91 ps | +0.29 ps |

The detector's block run has to read its nulls on a settled clock path (a longer run, or a fit of the
settling as the ideal-clock runs have) before the model can train the duty codes on them.

The note "Clocking: detector figures read before the averagers settled" gives the settled figures and
how the block run now reads them.
