# Clocking: quad cell with the duty loops over 1.5 times its CPU

A quad cell must stay within 1.5 times the CPU of the cell before the duty loops, on the same
machine. We ran the ff_cold, +8 ps cell before and after on one 8-core machine shared with other
runs, with `--jobs 2` (schematic, fixed-seed mismatch). The old cell is d8cdc42. The new one is
3f4d4e5 with its gain decks at 16 ns, and its loop failed at 108.6 ns (see the note on the first
quad cell with the duty loops), so its quad deck is shorter than a complete one. The bench then
stopped before it printed its CPU, so the new cell's stage figures come from the wall time of each
ngspice run. Each is one single-threaded process, and in the old run the quad deck's wall time
(827 s) and CPU (823 s) agreed.

| Stage | Before (d8cdc42) | After (3f4d4e5) |
|---|---|---|
| clock pin, gain and trim decks | 238.6 CPU-s, trim deck 177 s of wall time | about 790 CPU-s, trim deck 655 s of wall time |
| quad deck | 823.2 CPU-s, 128.6 ns | about 1,342 CPU-s, 108.6 ns to the failure |
| quad deck a simulated ns | 6.40 CPU-s, 544 time points | 12.4 CPU-s, 545 time points |
| cell | 1,062.0 CPU-s, 1,029 s of wall time | over 2,100 CPU-s, about 2,040 s of wall time to the failure |

The budget is 1,593 CPU-s, and the new cell passed it before its loop had finished its second
search. The step sets the time points as before, so the deck's cost a point has doubled. It carries
three detector comparators instead of one, the detector's four toggles, the duty banks, and eight
bridged inputs and 63 outputs for the logic. The trim deck trims three comparators together on
their own comparator clocks, so it is as long as before (394.6 ns), but it costs 3.7 times as much.

A complete cell needs more decisions than the old one. With 25-word searches and 5-word tracking
decisions, a cell that moves one coarse cell (as ff_cold at +8 ps does) searches three times, about
150 ns, and tracking stops after at least four stepping decisions, about 80 ns. At 12.4 CPU-s a ns
that is about 3,000 CPU-s for the quad deck and 3,800 for the cell, 2.4 times the budget.

## Cuts tried

| Change | Effect | Taken |
|---|---|---|
| gain decks stopped at 12 ns instead of 16 | 60 instead of 88 CPU-s at ff_cold, gains within 1.1 % (fine), 1.5 % and 2.8 % (duty) | yes |
| gain decks stopped at 8 ns | 40 CPU-s, gains up to 7 % low | no |

These runs used `quad.pair_gains` at ff_cold on commit 3f4d4e5. The 2.5 ps quad deck step was
rejected earlier because it changed tracking decisions, and it would save at most 17 % here. The
cuts that could close the gap are fewer decisions on transistors (fewer trim trials in the trim
deck, a shorter hold after each release) and a cheaper deck a point. Neither has been tried.

## With the averager hold and the plate ties

The ff_cold, +8 ps cell of commit 0c246aa (the same command, `--jobs 2`, with the sign-off and other
runs on the machine and a load of about 9 on its 8 cores) again failed in its chop state 1 search
(see the note on the duty loops out of range in chop state 1). The bench printed its CPU by stage
before it raised.

| Stage | Before (d8cdc42) | After (0c246aa) | Ratio |
|---|---|---|---|
| clock pin, gain and trim decks | 238.6 CPU-s | 952.6 CPU-s | 4.0 |
| quad deck | 823.2 CPU-s, 128.6 ns | 2,411.7 CPU-s, 158.6 ns to the failure | 2.9 |
| quad deck a simulated ns | 6.40 CPU-s | 15.2 CPU-s | 2.4 |
| cell | 1,062.0 CPU-s, 1,029 s of wall time | 3,364.3 CPU-s, 3,485 s of wall time | 3.2 |

The cell used twice its budget of 1,593 CPU-s before its loops had acquired. The ss_hot, −8 ps cell
of the same commit (`--jobs 1`) took 825.2 CPU-s of small decks and 1,478.1 of quad deck to its
failure at 108.6 ns (13.6 a simulated ns), 2,303.4 CPU-s and 3,059 s of wall time in all.
