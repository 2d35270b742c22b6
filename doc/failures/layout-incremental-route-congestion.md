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
