# Sign-off over its 75 minutes on 8 cores

Three clean-clone runs of `.ci/run` missed the 75 minutes: 102 minutes at 24b8377 (two quad cells
and a planted fault's logic bench stopped at their limits), 96 minutes at f14eac3 (the landing run)
and 77 minutes at f3e67a5, which ended SIGNOFF OPEN.

The first two were set by their longest chains. A quad cell is one ngspice process of 1,700 to 2,600
CPU-s, and at the sign-off's load of 8 to 30 it shared its core with the model stages' many decks.
The fault check then waited on a logic copy whose failing cases ran out to the partner time-out. The
fixes were a lower priority (nice 10) for the benches that run many decks side by side, so the quad
cells keep whole cores, logic cases that end at their first missed check, project tests on every
core, and a cheaper model stage.

In the third run the specification check spent about 470 CPU-minutes in 62 minutes, so it was bound
by the cores, not by a chain, and the fault check's 13.5 minutes were two waves of the model bench.
What is left is CPU: the quad cells (about 13,000 CPU-s together) and the model stage, which runs
nine times in a sign-off (model and lane benches and the model row's fault). The budget stays in
`signoff/pending` with these figures.
