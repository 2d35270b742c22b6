# Flow: the detailed router costs more than the sign-off can hold

The plan gives the flow bench 15 minutes of wall time. Its first run (logic of 6f6f1d6, 3 cores, a
machine under a load of about 9) took about 9,700 CPU-s and 73 minutes, and 7,736 CPU-s of that were
the detailed router. The global route has no overflow (17.8 % of the routing resource used), but the
router's first iteration leaves 4,685 local violations (end-of-line keep-out and spacing on M2 and
M3), and the next three iterations take most of the time to clear them.

| Attempt | Change | Result |
|---|---|---|
| 1 | 45 % utilization, placement density 0.60, 3 cores | 0 violations at the end, route stage 7,736 CPU-s and 52 minutes |
| 2 | 30 % utilization, placement density 0.45, 3 cores | first iteration 4,531 violations in 35 CPU-minutes, the same as attempt 1; stopped there |
| 3 | 45 % utilization, 8 cores on an otherwise idle machine | first iteration 4,685 violations in 35 CPU-minutes and 4.8 minutes of wall time |

The violations do not come from crowding, so a lower utilization only makes the die larger. The
router's cost follows the signal cells (17,340 after the clock tree), which grew by half when the
platform's adder map was left out to meet the word clock (see the note on the word logic's depth).

In the sign-off the bench competes with the lane and quad benches for the 8 cores, which are
already the bound, so its 150 CPU-minutes would add about 20 minutes to the specification check.
With the lane's short-mode decks the whole run would then take about 110 minutes, against the plan's
90 and close to CI's cut at 120, with the lane bench ending past its own 100-minute limit. The flow bench therefore runs outside the sign-off (`make flow`),
and its three rows stay on the pending list with the figures of its last run. A cheaper flow needs
fewer cells (the adder map back, with the equalizer's sums pipelined or split so that it meets the
word clock) or a router setting that starts from fewer pin-access violations.

## Halving the flow's CPU

The flow bench is to run inside the sign-off, among its first benches, with its CPU halved.
We first ran the unchanged bench on this machine (`python3 -m benches.flow --folder build/flow_base`,
logic of 2b8131d, 3 cores, other benches running beside it). It gave the same cells, violations and
slacks as the run in the datasheet, in 3,680 CPU-s and 1,935 s. The router's log shows where the
time goes. Its first three iterations take 9 to 16 CPU-minutes each and the later ones little. The
second iteration costs about 0.2 CPU-s and the third about 1 CPU-s for each violation it starts
from, so both fewer cells and fewer violations pay.

Synthesis-only screens of the logic picked the equalizer's form. Each is `make synth` of the flow at
one core, with the cell count from yosys. Where a screen went through placement, the slack is the
worst word-clock path into the equalizer at the slow corner, ideal clocks, placement parasitics.

| Screen | Cells after synthesis | Equalizer slack after placement | CPU |
|---|---|---|---|
| sums of shifted taps, no adder map (2b8131d) | 16,035 (equalizer 10,214 of 16,769 kept hierarchical) | | 43 s |
| sums of shifted taps, adder map | 10,402 | missed the word clock before (the note on the word logic's depth) | 26 s |
| sums, adder map, sums registered before the compares | 11,364 | 199 ps | 142 s |
| tables, no adder map | 13,866 | | 35 s |
| tables, adder map | 11,843 | 356 ps | 1,902 s with two router iterations |
| tables, adder map, abc's area script | 12,113 | | 22 s |

The registered sums add one word (16 bits) of latency, which would take the logic's 40 bits past the
lane decks' 44-bit warm-up, so every transistor lane deck would need a longer warm-up and more CPU.
The tables add no latency (a tap change reaches the decisions one word later) and keep 157 ps more
slack, for 479 more cells. We took the tables with the adder map.

The screen through two router iterations (1 thread) and a rerun of its first iteration alone (669
CPU-s) gave the violations by cell master, counted where a violation's box lies on a placed cell.
After the first iteration FAx1 (0.92 violations an instance, mostly M1 spacing inside the cell),
OA211x2 (0.73, end-of-line keep-out on M2), OA33x2, AO33x2, AO221x1, OA222x2, AND5x1, AO32x1 and
OA22x2 (0.7 to 2.5) stood out. FAx1 is the adder map's own cell, so it stays. DFFASRHQNx1 (0.48,
mostly rechecks) is the kit's only flop with an asynchronous reset. Attempt 2 keeps the other eight
out (DONT_USE_CELLS).

| Attempt | Change | Cells, synthesis and final | Violations, iterations | CPU by stage (synth, floorplan, place, cts, route, finish, check) | CPU | Wall | Setup, hold slack |
|---|---|---|---|---|---|---|---|
| 0 | none (2b8131d) | 16,035, 17,340 | 4,685, 577, 418, 16, 1, 1, 0 | 50.9, 34.1, 174.7, 87.5, 3,235.0, 95.3, 2.5 | 3,680 s | 1,935 s | 56.11, 19.71 ps |
| 1 | tables and the adder map (e48f7c2) | 11,843, 13,475 | 3,480, 452, 425, 8, 5, 5, 0 | 26.1, 29.8, 163.8, 105.2, 2,927.5, 106.6, 2.1 | 3,361 s | 1,615 s | 46.04, 18.96 ps |
| 2 | attempt 1 with eight cells kept out (442aa34) | 11,888, 13,589 | 2,621, 332, 158, 0 | 27.5, 30.1, 150.7, 114.5, 2,380.3, 109.0, 3.2 | 2,815 s | 1,267 s | 56.39, 18.54 ps |
| 3 | attempt 2 without the adder map, with AO32x2 and AO221x2 also kept out (442aa34, `flow/config.mk` changed in the run's copy) | 14,261, not reached | 3,255, stopped in the second iteration | 42.5, 35.6, 178.5, 149.5, stopped in the route stage | about 1,700 s until stopped | | |

Attempts 1 to 3 ran with `DETAILED_ROUTE_ARGS` set to the flow's own router arguments with a
violation report after every iteration (`-droute_end_iter 64 -verbose 1 -drc_report_iter_step 1`),
which routes the same way.

The tables cut the router's first iteration from 13.8 to 11.0 CPU-minutes, and the eight cells kept
out cut the violations it leaves by a quarter and the iterations after it by more. The detailed
router took 45.2, 39.9 and 30.3 CPU-minutes in attempts 0, 1 and 2. FAx1 then starts 132 of the 332
violations left after the first iteration and 81 of the 158 after the second.

Attempt 3 left out FAx1 and with it nearly all M1 spacing violations (56 against 283), but the
2,373 more cells raised the end-of-line keep-out on M2 (975 against 756) and the first iteration's
CPU (12.6 against 10.4 CPU-minutes), so we stopped it there. Attempt 2 is taken. Its 2,815 CPU-s are
23.5 % below the 3,680 CPU-s of the unchanged logic on the same machine, and half would be 1,840,
so the flow's CPU is not halved. The route stage is 85 % of what is left, and its first three
iterations cost 28 CPU-minutes between them, having shrunk far less than the violations did. A
further cut needs a smaller logic or a cheaper FAx1, which now starts about half of the violations
that the third iteration has to clear.

The taken configuration at 4f40d6e ran once more with the bench's own command (`python3 -m
benches.flow --folder build/flow_final`, no `DETAILED_ROUTE_ARGS`). It gave the same cells,
violations and slacks as attempt 2, in 2,867.7 CPU-s (synth 38.1, floorplan 37.2, place 184.0, cts
122.3, route 2,376.6, finish 107.5, check 2.0) and 1,176 s, 22.1 % below the unchanged logic.

## Global route without pin access

The stock global route stage runs the detailed router's pin access before the route, and the route
stage runs it again. `flow/pre_global_route.tcl` now leaves out the first one. One run of the flow
with it (`python3 -m benches.flow --folder build/flow_c --cores 2`, commit c0d8f0e with the hook in
place) against the flow bench of the clean-clone sign-off run of bb844f0 (3 cores, under load):

| Run | CPU by stage (synth, floorplan, place, cts, route, finish, check) | CPU | Violations by iteration | Setup, hold slack | Cells |
|---|---|---|---|---|---|
| sign-off run of bb844f0 | 37.2, 43.5, 161.2, 128.0, 2,641.3, 116.2, 1.9 | 3,129 s | 2,621, 332, 158, 0 | 56.39, 18.54 ps | 13,589 |
| no pin access in the global route | 24.9, 27.5, 114.1, 105.5, 1,909.1, 105.1, 1.9 | 2,288 s | 2,595, 296, 166, 2, 0 | 53.52, 18.58 ps | 13,591 |

The global route stage fell from 342 to 118 CPU-s and the detailed router from 33.3 to 26.3
CPU-minutes. Part of the router's saving is the quieter machine, so only the global route stage's
224 CPU-s are counted as the hook's. The route ended with no violation and the rows still hold, so
the hook is taken.
