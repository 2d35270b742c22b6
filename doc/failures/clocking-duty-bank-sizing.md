# Clocking: the first duty bank reached half its range

The first duty bank was sized from the fine bank's step, so that one code moved OUTP by about 0.1 ps
and OUTN by the same amount the other way. Bit 0 sat on the second tuned node only and its cell was a
1-fin switch with no capacitor. At ss_hot the T/H turn-off spacing moved by 2.9 ps late and 3.2 ps
early (schematic, `python3 -m benches.blocks.qbuf --corner ss_hot --duty`), half of what we sized for.

The cause is the pair of weak cross-coupled inverters between the two chains. When both chains take
the same load, as with the fine bank, the keepers see no difference and do nothing. A duty code loads
one chain and unloads the other, and the keepers pull the two edges back together, so each fF is worth
about half as much as in the fine bank. The pull is strongest near D = 32, where the two edges cross
closest, so the falling-edge steps there were 0.07 ps against 0.11 ps at the ends.

We now size the bank from the measured bit weights rather than from the fine bank. Every cell is about
2.3 times heavier, which also lets bit 0 sit on both tuned nodes with a 1-fin switch and no capacitor,
so its rising and falling edges tune alike.
