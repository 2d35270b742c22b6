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

The same tt run also shows a second point for the model. Its duty nulls are +3.94 ps (I) and +4.54 ps (Q),
read on the clock path at CHOP low only. The loop holds the mean of the codes found in both chop states,
and the detector's own offsets (toggles, gates, followers and comparator) change sign with CHOP, so that
part of the null cancels in the loop. The model
takes `duty_null_ps` as a null that the loop keeps, so with a CHOP-low reading the trained duty codes
put each spacing about 4 ps from where the transistor loop would put it. The null the model needs is
the mean of the two chop states' nulls.
