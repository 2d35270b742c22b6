# Trim code law broken by an incomplete reset at ss_hot

At ss_hot the trim did not move the comparators along the straight line through their thresholds at +0 and ±31, which is the law the trim runs on. A servo sweep of slice 1 at 14 codes (+0, −0, ±1, ±2, ±4, ±8, ±16, ±31, all seven comparators, schematic, fixed seed, one deck of 14 searches) showed single codes doing nothing or far too much. Comparator 4 moved +8 mV at +1, +11 mV at +2, +16 mV at +4 and +19 mV at +8, and comparator 6 did not move at −2 and −4 and then moved −12 mV at −8. The worst comparator lay 8.9 mV from its line (comparator 6 at −4), and every comparator of the slice lay at least 5 mV from it somewhere.

A transient of slice 0 with its nodes saved showed why. The two 2-fin reset devices recharge DP and DN with a time constant of about 70 ps at ss_hot, so after 250 ps of reset the nodes sit about 30 mV below VDD, and they differ by up to 12 mV in the direction of the last decision and of the input. A comparator whose integration starts from that imbalance leans toward its previous answer. A successive approximation on such a comparator settles on sticky thresholds that depend on the path of its decisions, so the bench servo and trim_fsm both see a law that is not the comparator's. The same run showed a second, smaller effect. The floated trim plates charge above VDD through the leakage of their slvt switches and need about 3 ns to settle, so a search that starts 600 ps into a deck sees a slightly different comparator. Slice 0, comparator 6 switched at 143.5 mV at +0 in the first search of its deck, and at 154.5 mV at both −0 and +1 in the two searches after it. The nominal gap between the two signs is about 2 mV, so most of the 11 mV came from the state of the deck and not from the code.

We added a 1-fin PMOS between DP and DN, driven by CLK, which makes the two nodes equal during reset. Doubling the reset devices to 4 fins also fixed the law, but it raised the delay at 1 mV to 150.1 ps at ss_hot, because the nodes then start the integration from a higher level. The equalizer takes a little of the trim gain, so every trim capacitor went up by 1.5 % (home-to-extra ratio kept). With the equalizer the same sweep of slice 1 gave +3 mV at +1, −1 to −2 mV at −1 and +6 mV at +2 on every comparator. That deck stopped at its sixth search (see the note on the servo's long decks), so the larger codes come from the offset bench.

`python3 -m benches.blocks.strongarm` on the changed cell gave, at ss_hot, a delay of 144.8 ps at 1 mV (137.1 ps before), a largest step of 2.93 mV and a range of ±90.5 mV. At ff_cold it gave a range of ±76.4 mV and a largest step of 2.39 mV. The energy a decision is 10.6 fJ at ss_hot.
