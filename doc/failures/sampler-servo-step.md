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
that run was the slowest. The servo decks now run with KLU at a 4 ps limit. The codes were compared
at tt only, and whole sets at ff_cold and ss_hot ran through with the earlier worst offsets.

Three attempts at the whole untrimmed set at tt, each against the earlier decks' 876 CPU-s on the
same busy machine:

| Attempt | CPU-s | Against the earlier decks |
|---|---|---|
| CTLE at its operating point, KLU at 4 ps, 8-bit and 7-bit windows, decks that end after the last decision | 376 | offsets within 1 mV (26 of 29 equal), steps within 0.05 mV |
| the same at a 5 ps limit | 350 | 7 of 29 offsets 1 mV off, not kept |
| the same at 4 ps inside the model bench, with four other stages running | 465 | |

The budget of 300 CPU-s for the set is not met. Scaled by the ratio to the earlier decks (0.43), the
sign-off's earlier 778 to 858 CPU-s would become about 335 to 370. A 6-bit window for the range end
(±32 mV) was not tried, because the ranges reach 98 mV at tt and span 62.5 to 120.5 mV at ff_cold.
