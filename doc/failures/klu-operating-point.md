# KLU: no operating point for the T/H carry deck on seed thalweg-rx-8 at ff_cold

With seed `thalweg-rx-8` at ff_cold the T/H carry deck's operating point failed under
`.option rshunt=1e9 klu`. ngspice reported a singular matrix inside comparator xc3_0 (and at
internal nodes of xc3_3, xc3_5 and xc1_0), dynamic and true gmin stepping failed, source stepping
failed and the transient fallback stopped with "timestep too small" at the first point. The model
stage then had no carry figures, so neither the model nor the lane bench gave a figure. The failed
operating point cost 42 CPU-s. The same deck converges on the default solver after one dynamic gmin
pass (34 CPU-s for the operating point alone).

The default solver's operating point shows the cause. Several comparators of that seed sit with
their latch halfway (xc3_0 at 0.35 and 0.33 V on its two latch nodes at ff_cold), where the
regenerative pair gives the matrix a nearly zero pivot. The default solver's pivoting gets through
it and KLU's does not.

`kit.run` now runs such a deck again when its operating point fails under KLU. An op run on the
default solver, with the deck's mismatch alters, writes every node voltage (`wrnodev`), and the deck
runs again under KLU with those voltages as nodesets. If the operating point still fails there, the
deck runs without KLU from the same nodesets. The first log is kept as `NAME_klu.log` and the bench
prints a line naming the deck and the way it took. Only a failed operating point takes this way, so
a deck that converges under KLU runs exactly as before and costs nothing more.

Reproduced and fixed on the carry deck alone (`benches.blocks.track_hold.carry`, schematic, commit
ff933ac, nothing else running on the two cores given):

| Run | Carry, kick, window | CPU |
|---|---|---|
| thalweg-rx-8, ff_cold, as the benches run it | 1.45e-5, 8.93e-4, 232.63 ps | 120 s (failed KLU operating point 42, default-solver op 34, KLU run from the nodesets 44) |
| thalweg-rx-1, tt, KLU as before | 1.7839e-4, 3.8797e-3, 226.2727 ps | 61 s |
| thalweg-rx-1, tt, forced through the default-solver op and nodesets | 1.7846e-4, 3.8797e-3, 226.2729 ps | 82 s |

Started from the nodesets, the KLU operating point of the rx-8 deck converged in 0.7 CPU-s. Forced
through the same way on the named seed, the carry deck gives the same figures to 0.05 %, and the
restart costs that deck 21 CPU-s. On the named seed no deck of the model stage restarts, so its
figures are those of the direct run (the tt model bench below gave ber_long 1.64e-392 and ber_short
3.21e-567, as in the datasheet).

Nodesets on the latch and switched nodes alone were not tried, since the restart covers every deck
that uses KLU without naming its nodes.
