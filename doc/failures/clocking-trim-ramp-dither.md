# Clocking: the trimmed-offset ramp dithered at ss_hot

The quad bench at ss_hot, −8 ps, stopped after its detector trim deck with "the decisions on the ramp
turn more than once" (`python3 -m benches.quad --corner ss_hot --skew-ps -8`, schematic, fixed-seed
mismatch). After the trim the deck ramps the comparator's inputs by 0.2 mV a decision, and the
measurement took the offset from the single turn from low to high decisions.

The decisions at −1.47, −1.27 and −1.07 mV read high, low and high. At ss_hot the comparator takes
about 148 ps at 1 mV, and within a step or two of its threshold the latch's memory of the previous
decision decides, so the turn is a narrow band, not an edge. The measurement now takes the middle of
the band from the first high to the last low decision (−1.37 mV here, about −0.25 ps) and fails when
the band is wider than 1 mV, five steps of the ramp. A known-answer test drives a 0.7 mV dither and a
3 mV one, which must fail.
