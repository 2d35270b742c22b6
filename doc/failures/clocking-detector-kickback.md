# Clocking: comparator kickback as detector ripple

The first block run of the detector at tt (`python3 -m benches.blocks.quad_detector --corner tt`,
schematic, nominal devices, before the output capacitors) gave 1.8 mV peak to peak at the comparator
inputs and 0.33 mV differential on the last averager node, after taking out the settling slope,
against 0.2 mV. A 4 GHz square wave through the three averager poles should leave about 0.05 mV there.
The spectrum showed lines at 2, 4, 6 and 8 GHz, and the single-ended node carried 4 mV at 2 GHz, so
the ripple was the detector comparator kicking its inputs once a decision and the kick reaching the
14 fF last averager capacitor through the output switch. We put 20 fF on each comparator input, behind
the switches, which take most of the kick before it reaches the averager. At ss_hot the same run then
gave 0.06 mV differential on the last averager node and 0.17 to 0.19 mV at the comparator inputs.
