# RTL: duty searches misled by the toggle clear

The first training of the four-phase loops on the stand-in lane (`python3 benches/logic/harness.py
tests/cases/logic_figures_tt.json long 8 FOLDER`, stand-in figures, model) passed, but the duty code
of Q ended at 23 with no duty error on the bench, 1.8 ps off. Its search in chop state 0 had gone
32, 16, 8, 12, 14, 15 and ended at 15, while the search in chop state 1 ended at 33, so the mean
was 24.

While DETCLR holds the toggles cleared, every XOR and its complement sit at opposite rails, so each
averager runs toward the rail for the whole word. The stand-in puts this at -350 mV at the
comparator. One word on the fast averager left the duty averagers near -75 mV, and the first search
decision came only four words after the toggle check, eight words after the release. Through the
two synchronizing flops it saw the averager about 4 mV below its settled value, which is 1.5 ps on a
duty pair, so the first bit went down. The later bits saw a two-pole averager that had not caught
up with the code either. In chop state 1 the same kick asks the other way, so the two searches
did not land symmetrically about the null and the mean did not cancel it.

The loop now takes no decision in the 12 words after a release (the toggle check stays at word 3),
so the first search decision sees DET from at least 10 words after the release, about six time
constants of the fast averager. Tracking decisions fall 16 words after the release that follows
each chop swap. The same training then ended with the duty codes at 33 and 32 and the whole logic
bench passed on the development copy of the figures. Each search in a chop state now takes 37 words
instead of 29.

The kick comes from the detector itself. Holding the averagers (or their inputs at the common mode)
while DETCLR is asserted would remove it and let the loop wait less.
