# Clocking: quad bench deck too slow to run from reset

The quad bench deck (`benches/quad.py`: both qbufs, four clkbufs with their T/H switches, the
detector and its comparator, fixed-seed mismatch, the bank codes from `quad_loop` in Icarus through
d_cosim and dac_bridge) was tried at ff_cold with +8 ps of skew, shortened to 12 ns, with the detector
trim code given as 0. The same clock path with the codes from PWL sources runs at about 30 CPU-s a
simulated ns in the detector block run. The d_cosim deck had used over 18 CPU-minutes without
finishing its 12 ns, more than three times that rate, when we stopped it. A run from reset needs
about 130 ns (two successive approximations of 48 ns at ff_cold and +8 ps, reset, and 16 cycles),
so at that rate it would take several CPU-hours.

ngspice reports that it cuts trtol to 1 when XSPICE devices are present, so we set `xtrtol=7` to keep
the analog default. The log then confirms trtol 7, but a 3 ns run still used over 7 CPU-minutes without finishing, so
that was not the cause, or not the only one. The deck differs from the block run only in the bridges:
the 2 GHz clock into adc_bridge, eight word-clock edges of reset, and 28 dac_bridge outputs behind
100 ohm, which sit at mid-rail until the logic's first word clock. The next step is a 2 ns run with
ngspice's step statistics (`rusage all`), with and without the bridges, to see whether the digital
events force the time step down.
