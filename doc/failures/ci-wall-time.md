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

## With the flow and the layout fault inside

The sign-off now runs the flow bench, the layout bench and the layout fault, and the budget became a
whole run's CPU of at most 0.8 times that of the same benches without them on the same machine, never
above 1.0 times. The clean-clone `.ci/run` of a0abc22 on 8 cores ended SIGNOFF PASS in 56.4 minutes
(project tests 1.8 minutes, specification check 2,651 s, fault check 626 s), with `time` giving
407.3 minutes of user and 9.3 of system time. The lane benches were the longest chain at 44 minutes,
and the load reached 40 while the model stages of the lane and model benches ran beside the quad
cells and the flow.

| Attempt | Change | CPU |
|---|---|---|
| 1 | The equalizer's FFE products from one eight-entry table a tap, the platform's adder map back, and eight cells that start most pin-access violations kept out of the flow | flow 3,680 to 2,868 CPU-s alone on this machine, 2,807 in the sign-off (doc/failures/flow-detailed-route-cost.md) |
| 2 | The lane's PRBS decks at a maximum step of 5 ps, then 4 ps | 5 ps missed the eye criterion at ss_hot by 0.34 mV; 4 ps is taken and saves about 11 % of each deck, about 10 CPU-minutes a sign-off (doc/failures/lane-deck-step.md) |
| 3 | A deck warm-up of the channel's memory with the logic's pipeline filled in the replay | the long channel's tail needs 39 of the 44 bits, so long-mode decks saved nothing measurable and short-mode decks 3 to 7 %; not taken |
| 4 | The global route stage without the detailed router's pin access, which the route stage runs itself, in the flow and the layout bench | alone on this machine: flow 3,129 to 2,288 CPU-s (224 of them counted as the hook's), layout bench 590 to 403, its fault copy 1,003 to 698 (doc/failures/flow-detailed-route-cost.md, doc/failures/layout-incremental-route-congestion.md) |
| 5 | One lane deck a mode over the whole period after the channel's memory, the logic filled in the replay, instead of two decks a mode | held values within 0.87 mV rms, the eye within 0.81 mV, no bit error, energy within 0.03 %; 909 to 957 CPU-s of decks a corner against 1,567 to 1,742, about 37 CPU-minutes a sign-off (doc/failures/lane-deck-step.md) |
| 6 | Simulator slots: at most one ngspice process a core on the whole machine, whichever bench starts it, with the benches at lowered priority waiting behind the quad cells | 16 copies of the detector-comparator block run at tt at once (`scripts/load_cpu.py`): 1,469 CPU-s in all without slots, 1,157 with them, one copy alone 66; wall time 189 s against 183 |

Taking out what was added (flow 2,807, layout bench 691 and layout fault 1,001 CPU-s, 75 CPU-minutes)
and putting back the lane decks' saving leaves about 350 CPU-minutes for the benches of the run
before, so the whole run took about 1.19 times that. The benches that did not change cost about 30 %
more CPU here than in the review's run of b21901f (277 CPU-minutes in all), the model bench for
example 669 to 717 CPU-s against 522 to 550, because more processes shared the cores. The budget is
missed, and it stays in `signoff/pending` with this figure. The cuts still in view are a quad cell
with fewer or shorter decisions and a cheaper model stage, which the model and lane benches and the
model row's fault each run at every corner.
