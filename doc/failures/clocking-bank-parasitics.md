# Clocking: switch and wire capacitance upset the binary bank

The first fine bank used capacitors of 2^bit units (0.2 fF a unit) behind switches of half as many fins as the weight. At tt the least bit moved the edge by 0.26 ps and bit 5 by 5.4 ps, so the least bit was worth 1.6 units (exploratory ngspice runs, schematic). Each switch adds its own capacitance when it turns on and its switch node carries 0.15 fF of wire, which is most of a small bit. We now size each capacitor as its share of the weight less that wire and switch load, and put bit 0 on one tuned node only. Because the switch load is transistor capacitance and the capacitor is scaled by cap_scale, the balance still moves with corner, so the final values were trimmed at ss_hot, where the fine step is tightest. In one intermediate version bit 1 sat on one node only, and its rise and fall tuning then differed by about 15 % in the opposite sense to bit 0, which made the rising-edge step at the 31 to 32 carry negative (-0.02 ps at ss_hot, benches/blocks/qbuf.py). Bit 1 is back on both nodes.
