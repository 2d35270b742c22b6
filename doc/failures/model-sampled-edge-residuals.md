# Sampled-edge table: fit residuals that could no longer fail

To make the model stage cheaper, the sampled-edge schedule dropped fine code 31 and coarse cells 2
and 6, leaving exactly as many settings as each law has terms: the single bits and code 63 for the
fine bank's bit weights and compression, and 0, 4 and 8 cells for the coarse quadratic. Each fit then
passes through every point it was given, so `fit_residual_ps` and `coarse_fit_residual_ps` printed
zero whatever the deck did, and a test asserted that zero.

The dropped settings were checked once on recorded waveforms of the sign-off run of 24b8377 (the
curves moved by at most 0.011 ps fine and 0.068 ps coarse), and the block run no longer prints the
two residuals. The Q buffer's residual against the I buffer's curve at the same fine codes
(`q_buffer_residual_ps`) is the figure that can still show the fine law failing.
