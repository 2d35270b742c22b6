# RTL: duty searches misled by the toggle clear

The first training of the four-phase loops on the stand-in lane (`python3 benches/logic/harness.py
tests/cases/logic_figures_tt.json long 8 FOLDER`, stand-in figures, model) passed, but the duty code
of Q ended at 23 with no duty error on the bench, 1.8 ps off. Its search in chop state 0 had gone
32, 16, 8, 12, 14, 15 and ended at 15, while the search in chop state 1 ended at 33, so the mean
was 24.

While DETCLR held the toggles cleared, every XOR and its complement sat at opposite rails, so each
averager ran toward the rail for the whole word. The stand-in put this at -350 mV at the
comparator. One word on the fast averager left the duty averagers near -75 mV, and the first search
decision came only four words after the toggle check, eight words after the release. Through the
two synchronizing flops it saw the averager about 4 mV below its settled value, which is 1.5 ps on a
duty pair, so the first bit went down. The later bits saw a two-pole averager that had not caught
up with the code either. In chop state 1 the same kick asked the other way, so the two searches
did not land symmetrically about the null and the mean did not cancel it.

We first kept the loop from deciding in the 12 words after a release. That fixed the codes, but each
search grew to 37 words and each tracking step to 34 words (68 ns), so a quad bench deck on
transistors would have run 400 ns or more.

The kick is now removed in the detector. Series switches between the products and the averagers open
while DETCLR is asserted and close with the retimed release, so every averager keeps its charge
through a clear. CHOP no longer inverts the products either, because only the output pairs swap at the
comparators, so a swap leaves the averagers where they were. The loop waits only for the DET pipeline
and the toggle check, with the first decision four words after the release like every later one. A
search takes 25 words with its clear and a tracking decision comes every 5 words. The stand-in
holds its averagers under DETCLR, and the whole logic bench passes on the development copy of the
figures.
