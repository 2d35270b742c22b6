# Trimmed offset still over the limit after the reset fix

With the equalized reset (see the note on the incomplete reset), `python3 -m benches.offset --corner ss_hot --parallel 2` left 13.36 mV after trim (slice 1, comparator 6, code +19), against the specification's 12 mV. Before trim the worst was 55.36 mV, the least range toward the needed sign rose from 68.0 to 81.0 mV, and 26 of the 28 comparators ended within 5 mV of their taps. The CTLE offset went from −8.48 mV to −0.06 mV at code +2. The bench took 892 CPU-s.

The two misses were not a bent code law this time. Comparators 3, 5 and 6 of slice 1 all ended on DAC code 255, one step below the middle. That is the pattern of a search whose first decision said "above" and whose eight later ones all said "below", so the threshold lies somewhere above the last probe and the search never went there. Comparator 6 read 119.5 mV at +19, where its line through +0 (77.5 mV) and +31 (167.5 mV) predicts 132.7 mV, right on its 132.9 mV tap. The first decision of a deck came about 1.2 ns after the operating point and one firing after the code was applied, while the floated home plates of the set bits were still charging toward their running level (about 3 ns at ss_hot in the saved transient), so that decision was more than 13 mV off. The servo now fires four times before every search, so the first decision of a deck comes about 2.7 ns after the operating point and the ±31 search also waits for its newly floated plates. We tried six firings first, but that made the bench's decks 16.6 ns long, and the rerun stopped at 15.85 ns (see the note on the servo's long decks).

With four firings the same command left 4.21 mV at ss_hot (1151 CPU-s), and `--corner tt` and `--corner ff_cold` left 3.20 mV (1048 CPU-s) and 11.11 mV (967 CPU-s). The before-trim figures did not move (55.36, 42.20 and 41.89 mV), nor did the CTLE's (−8.48 to −0.06, −6.81 to −2.16 and −4.74 to +0.29 mV at high boost).
