# KLU: no operating point for the T/H carry deck on other seeds at ff_cold

With seed `thalweg-rx-8` at ff_cold the T/H carry deck's operating point failed under
`.option rshunt=1e9 klu`. ngspice reported a singular matrix inside comparator xc3_0 and at internal
nodes of xc3_3, xc3_5 and xc1_0, dynamic and true gmin stepping failed, source stepping failed, and
the transient fallback stopped with "timestep too small" at the first point. The model stage then had
no carry figures, so neither the model nor the lane bench gave a figure. The failed operating point
cost 42 CPU-s. The same deck converges on the default solver after one dynamic gmin pass (34 CPU-s
for the operating point alone). Seed `thalweg-rx-3` fails the same way at ff_cold.

We have not found the exact cause. In the default solver's operating point several comparators of
that seed sit with their latch nodes near mid-rail (xc3_0 at 0.35 and 0.33 V at ff_cold), where the
regenerative pair can leave the matrix with a nearly zero pivot, and we take that to be where KLU's
pivoting stops. Decks cut down to one, two or three slices with the front end, or to four slices
without it, converged under KLU in 0.1 to 13 CPU-s each, except the one of slices 1 to 3, whose
operating point ran past its 300 s time-out. Only the whole carry deck failed (43 CPU-s), so the
project test below runs that deck.

`kit.run` now runs such a deck again when its operating point fails under KLU. An op run on the
default solver, with the deck's mismatch alters, writes every node voltage (`wrnodev`), and the deck
runs again under KLU with those voltages as nodesets. If the operating point still fails there, the
deck runs without KLU from the same nodesets. The first log is kept as `NAME_klu.log`, and the bench
prints a line naming the deck and the way it took. Only a failed operating point takes this way, so a
deck that converges under KLU runs as before and costs nothing more. A deck whose operating point
hangs rather than fails is still stopped by its time-out.

The carry deck alone (`benches.blocks.track_hold.carry`, schematic, at a load of about 8 on the 8
cores). The rx-8 row was a script around that function at commit ff933ac, and the model bench on that
seed at the same commit gave the same three figures in a carry stage of 131 CPU-s. The tt rows were a
script at the same commit, and `python3 -m benches.klu_restart --corner tt --transient` at commit
bfb302d printed the same figures again (167 CPU-s for both carry runs):

| Run | Carry, kick, window | CPU |
|---|---|---|
| thalweg-rx-8, ff_cold, as the benches run it | 1.45e-5, 8.93e-4, 232.63 ps | 120 s (failed KLU operating point 42, default-solver op 34, KLU run from the nodesets 44) |
| thalweg-rx-1, tt, KLU as before | 1.7839e-4, 3.8797e-3, 226.2727 ps | 61 s |
| thalweg-rx-1, tt, forced through the default-solver op and nodesets | 1.7846e-4, 3.8797e-3, 226.2729 ps | 82 s |

From the nodesets the KLU operating point of the rx-8 deck converged in 0.7 CPU-s. Forced through
the restart on the named seed, the carry deck gives the same figures to 0.05 %, so the restart costs
a deck the default solver's op, 21 CPU-s on this one at tt and 34 at ff_cold, plus the failed KLU
attempt. In the five-seed model runs of the datasheet the carry stage took 139 CPU-s on thalweg-rx-3
at ff_cold, against 81 to 93 on the other seeds there.

`python3 -m benches.klu_restart --corner tt --transient` repeats the comparison on the named seed.
It runs the carry deck both ways, compares the lane deck's operating point both ways, and runs the
6 ns lane deck of the solver comparison with the lane's mismatch both ways side by side, comparing
clock and comparator edges and held values after the first bench clock edge as `make klu-check` does.
At tt on the named seed (commit bfb302d) the carry figures are those of the table above, and outside
the 28 data comparators and the detector comparator the two operating points of the lane agree within
0.034 mV on 1,483 nodes. The comparators' latches power up either way (147 of their 1,421 nodes move,
by up to 0.7 V). In the 6 ns lane deck run both ways, the clock and comparator edges after the first
bench clock edge agree within 0.044 ps and the held values within 0.0001 mV (649 CPU-s for the whole
comparison, 431 of them for the two lane decks side by side), so the power-up states do not reach the
figures.

The lane deck's operating point itself (long channel, control pins at their reset levels, the lane's
mismatch) converged under KLU without the restart at tt, ss_hot and ff_cold on thalweg-rx-1 to
thalweg-rx-5 and thalweg-rx-8, in 8 to 35 CPU-s each (`python3 -m benches.klu_restart --corner CORNER
--lane-seeds SEED ...` at commit 50f5dd2). The lane bench itself was not run on those seeds.

Nodesets on the latch and switched nodes alone were not tried, since the restart covers every deck
that uses KLU without naming its nodes. `tests/test_klu_operating_point.py` runs the carry deck's
operating point on thalweg-rx-8 at ff_cold through `kit.run` (about 85 s). The same deck through
`kit.run` as it stood before the restart fails with the error above.
