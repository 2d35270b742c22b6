# Clocking: toggle detector complements nulled off half a period

The first toggle detector built every complement from the same four-input XOR as its true product,
with the second toggle's two rails swapped, so both products of a pair took the same toggle on their
inner pin a. On ideal clocks at tt (schematic, nominal devices, each pair's own error at -2 and +2 ps,
20 ns runs, `ideal_clock_pairs` in `benches/blocks/quad_detector.py`) the pairs nulled at -1.66 ps
(fine), -1.42 ps (duty I) and -2.67 ps (duty Q), and the sum of each pair's two product nulls was about
twice that.

A true product rises on its pin a and falls on its pin b, while a complement wired that way falls on
pin a and rises on pin b. The difference between the two pins' delays then enters the pair's
differential instead of dropping out. Each complement now takes the phase that starts its own high
time on pin a (Ib for the I pair's XNOR, Qb for the Q pair's, and the Q product for the fine XNOR), as
the old XOR products did. The same runs then gave -0.15, +0.32 and -0.15 ps.
