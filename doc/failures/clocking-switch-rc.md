# Clocking: bank switches too resistive for the fast edges

The first complete qbuf run at ss_hot (benches/blocks/qbuf.py, schematic, 52/58-fin drivers and one switch fin for 1.6 fF) gave a coarse-to-fine ratio of up to 0.51 and a relative fine step of 0.61 ps, both over budget. One coarse cell moved the edge by 2.9 ps at fine code 0 with no other cells on, but by 5.4 ps at fine code 63. A sweep of one 6.87 fF capacitor behind a transmission gate showed the cause: with 7 fins it gave 61 % of the ideal capacitor's delay on a lightly loaded node and 92 % on a heavy one, because the switch's RC was a sizable part of the fast edge. We doubled the switch fins of every cell to one fin for 0.8 fF, lowered the capacitors by the added switch load and raised the drivers to 57/64 fins. The ratio at ss_hot is now 0.35 to 0.41 over the coarse settings.
