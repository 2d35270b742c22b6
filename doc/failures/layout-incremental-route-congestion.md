# Layout bench: the global route stage did not end under overflow

The layout bench must end normally when the global route overflows, so that the overflow is a
figure and the layout fault counts. The first version passed `-allow_congestion` through
GLOBAL_ROUTE_ARGS and kept the rest of the flow's global route stage. On the logic itself it ended
normally (overflow 0, 620 CPU-s), but on the copy with the layout fault (layer adjustment 0.75) the
stage never finished. The first route of every attempt ended with an overflow of 197.

| Attempt | Change | Result | CPU |
|---|---|---|---|
| 1 | `-allow_congestion` in GLOBAL_ROUTE_ARGS, the flow's timing repair after the route kept (commit 648bc24) | the incremental route after the design repair ran without a message until the bench's time-out stopped the stage at 1,485 s | 382 s before the stage, about 1,110 s in it by its 16th minute (from `ps`) |
| 2 | outside the bench, on the clock tree's database of the logic, layer adjustment 0.75 and 3 congestion iterations: one full route, then an empty incremental route | the full route took 10 s (overflow 1,640). The empty incremental route took 110 s and stopped with GRT-0116, because the stock script gives `-allow_congestion` to its first route only | about 120 s |
| 3 | no repair after the route (SKIP_INCREMENTAL_REPAIR), and a hook that adds `-allow_congestion` to every `global_route` call (commit 4281942) | the empty incremental route of the power-recovery step ended, but the parasitics estimate after it stopped with EST-0005 (no global route) | about 1,000 s |
| 4 | the hook leaves out the empty incremental start and end instead (commit d5c04d9) | the estimate right after the route worked, but the one after the antenna repair stopped with EST-0005 again | about 910 s |
| 5 | no antenna repair after the route (SKIP_ANTENNA_REPAIR, commit 8cf15a7) | the bench ended normally in 725 s with an overflow of 197, 27.31 ps of setup slack and −13.25 ps of hold slack | 1,007 s |

Under overflow the incremental router takes in the nets that cross an overflowed gcell as well as
the changed ones and searches again. An empty incremental route cost more than a full route in
attempt 2, and the flow's stage holds three of them. The bench therefore reads the slack with the
global route's parasitics on the layout as the clock tree's repair left it, and not after a further
repair as the flow's own global route stage does. The antenna repair places nothing here, because
the platform has no diode cell.

## The global route stage's CPU

In the clean-clone sign-off run of bb844f0 the bench took 590 CPU-s (global route stage 274) and the
fault's copy 1,003 CPU-s (global route stage 601). About 190 CPU-s of each global route stage were the
stock script's `pin_access`, which serves only the detailed router. The bench never routes in detail,
so the global route hook now replaces it (`flow/pre_global_route.tcl`). Each run below is
`python3 -m benches.layout` at 2 threads on an otherwise quiet machine, the fault on a patched copy.

| Attempt | Run | Overflow | Setup, hold slack (slow) | Setup, hold slack (fast) | CPU by stage (synth, floorplan, place, cts, grt) | CPU |
|---|---|---|---|---|---|---|
| before | logic, sign-off run of bb844f0 | 0 | 16.55, 20.02 ps | 85.26, 19.76 ps | 27.9, 31.2, 133.2, 124.5, 273.5 | 590 s |
| before | fault copy, same run | 142 | 21.73, −16.77 ps | 85.70, −7.35 ps | 33.6, 40.5, 188.8, 139.2, 601.1 | 1,003 s |
| 6, no pin access | logic (bb844f0 with the hook) | 0 | 15.06, 17.63 ps | 85.35, 19.25 ps | 27.6, 30.1, 121.4, 149.3, 75.0 | 403 s |
| 6, no pin access | fault copy (bb844f0 with the hook) | 29 | −310.61, −13.19 ps | 85.88, −33.06 ps | 27.6, 31.2, 150.1, 115.2, 373.6 | 698 s |
| 7, 10 congestion iterations | logic (c0d8f0e, `flow/layout.mk` changed in the copy, 1 thread) | 0 | 15.06, 17.63 ps | 85.35, 19.25 ps | 25.4, 26.7, 81.5, 72.1, 53.2 | 259 s |

The clock tree's database was the same in both runs of the logic, so only the route moved. Without
the pin access the router's wirelength fell from 65,724 to 65,295 µm and the slacks moved by up to
2.4 ps. The fault's copy still ended normally with its overflow failing, but the overflow fell from
142 to 29 and the copy's global route itself took 175 s, three rounds of 30 congestion iterations.
Attempt 6 ran with the same stub written in `flow/layout_congestion.tcl` itself, before it was moved
to its own file in 27a1b0c. Attempt 6 is taken.

Attempt 7 gave the logic's figures unchanged, but its run on the fault's copy was not made, so it is
not taken and the bench keeps 30 iterations.
