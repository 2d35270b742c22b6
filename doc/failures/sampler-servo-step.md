# Servo decks at a longer time step

The servo set of 29 comparators cost about 800 CPU-s a corner, against a budget of 300. Its decks ran
with a 2 ps limit on the time step. We ran slice 0's deck of the untrimmed set at tt (schematic, seed
thalweg-rx-1, code +0, eight comparators) with KLU and other limits, side by side on one busy machine,
and compared the eight DAC codes that the servo found.

| Largest step | CPU-s | Codes |
|---|---|---|
| 2 ps, without KLU | 156 | reference |
| 2 ps | 145 | equal |
| 3 ps | 94 | equal |
| 4 ps | 78 | equal |
| 6 ps | 64 | one code 1 mV higher |
| 10 ps | | stopped at 4.2 ns with "timestep too small" |
| none | 234 | equal |

Without a limit ngspice takes steps of about 10 ps and rejects many of them at the clock edges, so
that run was the slowest. A whole servo set at tt with a 5 ps limit took 7 % less CPU than with 4 ps
but moved 7 of the 29 offsets by 1 mV. The servo decks now run with KLU at a 4 ps limit, which is
verified at tt only.
