# Trim steps grew toward the top of the code range

With one sign switch shared by all extra capacitors of a side, the LSB moved the threshold by 2.4 mV at code +1 but by 3.4 mV between codes +30 and +31 (tt, schematic, exploratory bisection). The residue of an unused extra capacitor depended on whether the shared node was tied to VDD and on how many other bits pulled current through it, so the bits did not add. Changing the home-to-extra capacitor ratio hardly moved this curvature, which pointed at the coupling rather than at the comparator. We gave every bit its own sign switch. The curvature then followed the home-to-extra ratio as expected (a ratio of 0.4 compressed the top steps to half), and a ratio of 1.45 brings the steps at the bottom and the top of the range to within about 10 % of each other.
