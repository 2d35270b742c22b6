# Offset servo hung or lost its outputs in d_cosim

The first servo had one output vector of 15 bits a comparator, 105 bits for a slice. With Icarus behind d_cosim the transient never left time zero. A second version with one port a channel ran, but its DAC bits never changed in ngspice. The Icarus shim passes each port as one 32-bit VPI vector, so a wider port hangs the run. It also lists the output ports in their declared order, each most significant bit first, and we had reversed the whole list, so every bit landed on another channel's node. The servo now has one 15-bit output port a channel (eight ports, unused ones on spare nodes) and the deck lists them in declared order. A run with nominal devices at tt then found the seven thresholds of a slice within 1.5 mV of nominal, with steps of 2.65 to 2.71 mV.

Two more traps of the shim are handled in the servo: every input starts at 0, so the clock's first falling edge comes at time zero (the servo spends its settling cycle on it), and d_cosim's default output delay is 1 ns, which the deck sets to 1 ps.

The first trimmed set then put one comparator (slice 1, +120 mV) 22 mV from its tap at code +15, where the code law predicted about 1 mV. The trim and DAC bits leave their operating-point values at time zero, and the first firing came at 130 ps, before the trim switches had settled, so the first decision of that search came out wrong and no later bit could undo it. The bench clock now makes its first firing at about 630 ps, and the same comparator then landed 1.2 mV from its tap (tt, 110 CPU-s rerun of slice 1).
