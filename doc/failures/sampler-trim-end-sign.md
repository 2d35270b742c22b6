# Range end measured on the wrong side and in the wrong state at ff_cold

After the reset and settling fixes, `python3 -m benches.offset --corner ff_cold --parallel 2` still left 11.11 mV (slice 0, comparator 5 at code −15, 967 CPU-s), close to the specification's 12 mV, and ten comparators ended 5 to 11 mV below their taps, all at negative codes. A code-law sweep of slice 0 at ff_cold (`python3 -m benches.servo --corner ff_cold --law +0,-0,+1,-1,+2,-2,+4,-4,+8,-8,+16,-16,+31,-31 --slices 0`, 1092 CPU-s) found every comparator within 2.2 mV of its line, so the law itself was straight. Two things in the bench made the trim's line wrong.

The ±31 search ran second in the same deck as the +0 search, so its code was applied in mid-deck, while the trimmed search applies its code at the operating point. At ff_cold nothing restores a floated plate within a deck, and a negative code applied in mid-deck moved the threshold about a quarter less than the same code applied from the start (slice 0, comparator 5: −37 mV at −16 in the sweep, −46 mV at −15 in the trimmed search). The end search now has a deck of its own, with its code from the operating point on.

That rerun (1109 CPU-s) brought 26 of the 28 comparators within 3.1 mV of their taps but still left 11.09 mV on slice 0, comparator 0. Its sign had been taken from the nominal threshold, as the servo's own ~31 entry does. At ff_cold the taps sit 27 % wider than nominal, so comparator 0 (−124.5 mV at +0, tap −152.4 mV) lay below its nominal −120 mV but 27.9 mV above its tap, and the bench measured its positive end while the trim needed the negative one. The end code is now chosen from the comparator's own tap, and `summarize` checks the sign against the tap.

With both changes `python3 -m benches.offset --corner ff_cold --parallel 1` left 3.91 mV (1185 CPU-s, every comparator within 3.91 mV of its tap, least range toward the needed sign 63.0 mV), and `--corner ss_hot --parallel 1` left 4.21 mV (1276 CPU-s), with the same codes as before at ss_hot. `--corner tt --parallel 2` left 3.20 mV (1104 CPU-s). The before-trim and CTLE figures did not move.
