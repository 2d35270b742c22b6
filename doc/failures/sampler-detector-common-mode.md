# Sampler: detector comparator common mode taken from a comment

The servo first took the detector averagers' common mode from a comment in the detector cell, which
gave a value at tt only. At ss_hot and ff_cold the detector comparator's offset was then reported as
missing, and the model bench could not build its figures at those corners.

The servo now runs the detector cell for 24 ns with four bench clocks in exact quadrature and takes
the averagers' mean output (0.300, 0.243 and 0.340 V at tt, ss_hot and ff_cold), so every corner,
the crossed ones included, gets a measured value.
