# Clocking: the duty trim tunes rising edges more than falling ones

With the duty bank sized for about ±7 ps at ss_hot, the block run moves the OUTP-against-OUTN skew of
the rising edges by more than that of the falling edges over the whole code range, and the falling-edge
steps are largest at the ends of the range (schematic, nominal devices,
`python3 -m benches.blocks.qbuf --corner C --duty`).

| Figure | tt | ss_hot | ff_cold | Budget |
|---|---|---|---|---|
| Rise and fall tuning mismatch | 23.3 % | 34.2 % | 11.3 % | at most 5 % |
| Worst falling-edge step | 0.222 ps | 0.358 ps | 0.150 ps | at most 0.3 ps at ss_hot |

At ss_hot the steps above 0.3 ps lie at codes 0 to 2, 5 to 6 and 57 to 63, where the spacing has
already moved by more than 5.8 ps. Every step from code 6 to code 57 is at most 0.30 ps.

The edge table points at the keepers between the chains. At D = 63 on ss_hot the loaded P chain's
output rises at 68.0 ps and falls at 67.5 ps, close together, while the unloaded N chain rises at
57.9 ps but falls at 60.5 ps. The fast chain's falling output is held back more than its rising one.
Its mid node then rises through the restoring PMOS against the keeper's NMOS, and falls through the
restoring NMOS against the keeper's PMOS, and the two fights are not equal. The gap grows toward
ss_hot, as the NMOS-to-PMOS strength ratio does. The same pull compresses the falling-edge move near
D = 32 more than at the ends, which gives the large end steps.

This is not fixed. The bank cannot correct it, because every cell loads its tuned node for both edges,
and moving weight from one tuned node to the other shifts the balance by under 20 % (from bit 0 of the
first bank, which sat on one node only) and differently at each corner. A fix has to balance the keepers against the restoring stages (or remove them, now that
the duty trim holds the two chains apart), and that moves the fine bank and the duty spread, so the
qbuf, duty and quad runs must be repeated with it.
