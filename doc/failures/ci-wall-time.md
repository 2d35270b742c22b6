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
| 6 | Simulator slots: at most one ngspice process a core on the whole machine, whichever bench starts it, with the benches at lowered priority waiting behind the quad cells | 16 copies of the detector-comparator block run at tt at once (`scripts/load_cpu.py`): 1,469 CPU-s in all without slots, 1,157 with them, one copy alone 66; wall time 189 s against 183. Taken; in queue order, with the flow's stages on a slot a thread, the sign-off here took 616.0 CPU-minutes against 655.7 with slots taken by polling (below) |

Taking out what was added (flow 2,807, layout bench 691 and layout fault 1,001 CPU-s, 75 CPU-minutes)
and putting back the lane decks' saving leaves about 350 CPU-minutes for the benches of the run
before, so the whole run took about 1.19 times that. The benches that did not change cost about 30 %
more CPU here than in the review's run of b21901f (277 CPU-minutes in all), the model bench for
example 669 to 717 CPU-s against 522 to 550, because more processes shared the cores. The budget is
missed, and it stays in `signoff/pending` with this figure. The cuts still in view are a quad cell
with fewer or shorter decisions and a cheaper model stage, which the model and lane benches and the
model row's fault each run at every corner.

## On a slower machine

This session's machine (8 cores, AMD EPYC, no SMT) runs the same decks slower than the machine of
a0abc22's run. The quad cell's side decks at tt, run alone one after another (`PYTHONPATH=. python3
scripts/quad_side_decks.py tt build/side_tt`), took 293.5 CPU-s here against 190.9 there (clock pin
4.0 against 2.5, gain decks 34.8 against 22.4, followers and trim 254.7 against 166.0), so this
machine takes about 1.54 times the CPU seconds for the same ngspice work. The flow took 5,641 CPU-s
here against 2,807, about 2.0 times.

Two clean-clone runs of `.ci/run` were made here, each under `time` with an empty HOME:

| Run | Wall | User and system time | Specification check | Fault check | Verdict |
|---|---|---|---|---|---|
| b9b47f3 (slots taken by polling) | 90.4 min | 655.7 CPU-min | 4,324 s, 27 of 28 (the offset bench at ff_cold stopped at its 30 minutes) | 975 s, 5 of 5 | SIGNOFF FAIL |
| f9963c8 (slots in queue order, flow stages on a slot a thread) | 85.9 min | 616.0 CPU-min | 4,338 s, 28 of 28 | 695 s, 5 of 5 | SIGNOFF PASS |

The first run's failure and its fix are in doc/failures/ci-slot-starvation.md. Bench by bench, the
second run against the first (CPU-s on this machine; figures by corner or cell):

| Bench | b9b47f3 | f9963c8 |
|---|---|---|
| quad cells | 1,534 to 2,375, 11,631 in all | 1,426 to 2,148, 11,008 in all |
| lane | 2,811 to 3,224, 9,065 in all | 2,920 to 3,189, 9,097 in all |
| model | 1,004 to 1,111 | 924 to 1,166 |
| offset | 551 and 575 (ff_cold stopped) | 572 to 617 |
| flow | 5,810 | 5,641 |
| layout, and its fault copy | 893, 1,463 | 692, 1,004 |
| strongarm, and its fault copies | 249 to 270, 258 to 280 | 218 to 228, 191 to 208 |
| model in the CTLE fault | 965 to 1,062 | 696 to 742 |

The budget compares a whole run with the flow, the layout bench and its fault inside against the
same benches without them on the same machine. No run of the earlier benches was made here, so the
earlier run's CPU is carried over by the side decks' factor: the benches of a0abc22's run without
the flow, the layout bench and its fault, with 3 ps lane decks, took about 350 CPU-minutes there, and
1.54 times that is about 541 CPU-minutes here. Counted bench by bench instead, with the benches whose
code did not change counted as before, the run of f9963c8 less its flow, layout bench and layout
fault (122.3 CPU-minutes) and less its lane benches (151.6), plus a0abc22's lane benches scaled by
1.54 with the 3 ps decks' cost put back (about 199), gives the same 541. The whole run thus took
about 1.14 times that (616.0 against 541), against a budget of 0.8 and never more than 1.0 times.
Scaled the same way, the review's run of b21901f (277 CPU-minutes) would be about 427 CPU-minutes
here, and 616.0 is 1.44 times that. Both figures are estimates through the side decks' factor, not a
measured run of the earlier benches on this machine.

The run ended within the 90 minutes here, but only with 4 minutes to spare: the specification check
is bound by the cores (about 7.7 cores busy on average), so its length here is about the CPU over 8.
The budget stays missed after these six recorded attempts, with this figure in `signoff/pending`.
What remains is where the CPU is: the quad cells (183 CPU-minutes here), the model stage that the
model and lane benches and the CTLE fault each run at every corner (about 150), and the flow's
detailed router (80).

## Over 90 minutes on a rerun

Two clean-clone runs of `.ci/run` at 094e305, whose benches are those of 83be9e8, were made one after
the other on the machine of f9963c8's run, each under `time` with an empty HOME and nothing else of
the project running:

| Run | Wall | User and system time | Specification check | Fault check | Verdict |
|---|---|---|---|---|---|
| first | 92.8 min | 651.7 CPU-min | 4,560 s, 28 of 28 | 879 s, 5 of 5 | SIGNOFF PASS |
| second | 81.1 min | 578.9 CPU-min | 3,971 s, 28 of 28 | 780 s, 5 of 5 | SIGNOFF PASS |

The first run missed the 90 minutes. The same decks cost 13 % more CPU in it, and because the
specification check is bound by the cores (about 7.5 busy on average in the second run) its length
follows the CPU. The first run's bench logs were not kept, so the benches that cost more are not
known, and the cause of the machine's slower run is not found. The second run's benches, against
f9963c8's (CPU-s):

| Bench | f9963c8 | 094e305, second run |
|---|---|---|
| quad cells | 1,426 to 2,148, 11,008 in all | 1,327 to 2,068, 10,253 in all |
| lane | 2,920 to 3,189, 9,097 in all | 2,580 to 2,775, 8,024 in all |
| model | 924 to 1,166 | 926 to 982 |
| offset | 572 to 617 | 461 to 558 |
| flow | 5,641 | 5,275 |
| layout, and its fault copy | 692, 1,004 | 708, 1,159 |
| strongarm, and its fault copies | 218 to 228, 191 to 208 | 221 to 267, 220 to 223 |
| model in the CTLE fault | 696 to 742 | 763 to 866 |

No fix is taken. Read between the two runs, a run on this machine ends within the 90 minutes only
while it spends less than about 630 CPU-minutes, so the margin comes from the cuts named above: the
quad cells (171 CPU-minutes in the second run), the model stage at every corner of the model and
lane benches and the CTLE fault (about 140) and the flow's detailed router (75).
