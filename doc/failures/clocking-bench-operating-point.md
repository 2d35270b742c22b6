# Clocking: clkbuf bench with real comparators found no operating point

With the real track_hold and seven strongarm cells as its load, the clkbuf bench failed at the initial operating point ("timestep too small", trouble with node inp). At t = 0 the bench clock is low, so CKCMP is high and every comparator is evaluating, with all four inputs at the same common mode. Each comparator's latch then sits at its balance point, and Newton could not leave it. The bench now drives the track-and-hold inputs 20 mV apart and ties the hold nodes to them through 1 Gohm, which keeps the operating point defined while the switch is open. The capacitor loads of the first version had hidden this. At ff_cold the operating point with the real loads still fails, now with a singular-matrix warning at a comparator's CAL complement node (xcmp3.calb), so that corner of the clkbuf block run is open.
