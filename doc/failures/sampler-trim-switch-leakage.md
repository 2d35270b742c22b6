# Trim plate switches leak at ss_hot, and rvt switches overshoot the step budget

A floated trim capacitor is meant to leave its integration node. At ss_hot the slvt switches on the bottom plates leak 28 nA a fin with 0.4 V across them (gate at VDD, from a DC run of one device), so a floated bit-4 home plate, held by two 63-fin devices, takes back about 3.5 µA during the integration. That is enough to return a good share of its swing within a decision, so the bit is worth less than its capacitor, by an amount that depends on each switch's threshold draw and on the waveform. rvt devices leak 0.88 nA a fin under the same bias and carry 25 % less current when on.

We tried rvt devices for every plate and sign switch, together with 4-fin reset devices (see the note on the incomplete reset). The servo sweep of slice 1 at ss_hot then gave a clean law (worst comparator 2.8 mV from its line through +0 and ±31, against 8.9 mV before). But `python3 -m benches.blocks.strongarm --cells` on that copy gave a range of ±98.0 mV and a largest step of 3.40 mV at ss_hot, against the 3 mV budget, and ±74.7 mV at ff_cold, against 75 mV. The leakage had been taking about 9 % of the trim gain at ss_hot only, which narrowed the spread of the trim gain over the corners. Without it the spread is 1.31, wider than the 1.24 that the two budgets leave, so no scaling of the bank meets both.

We kept the slvt switches and fixed the reset instead, which on its own made the law straight enough at small codes. A bank whose gain does not rise with temperature would be needed before the leakage can be removed as well.
