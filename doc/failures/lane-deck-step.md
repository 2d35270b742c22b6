# Lane transient decks: a coarser step and a shorter warm-up

The lane's PRBS decks cost about 400 CPU-s each at the 3 ps maximum step that the model stage's
pulse and T/H carry decks also use, and a sign-off runs twelve of them. We tried two cuts, each
judged against the 3 ps decks with the 44-bit warm-up on the same model stage: a coarser step for
the PRBS decks alone, and a warm-up no longer than the channel's memory. A cut is taken only where
both modes at tt, ss_hot and ff_cold keep their errors and bits, their held values within 1 mV rms
and their eyes within 1 mV.

## How the runs were made

Each corner's model stage ran once at 2b8131d (`python3 -m benches.run_lane --corner C --model-only
--folder build/runs/C --workers 3 --servo-parallel 3`, 468, 486 and 511 CPU-s at tt, ss_hot and
ff_cold), and every deck below ran on that stage's summary. The 3 ps decks ran on a copy of 2b8131d
(`python3 -m benches.lane_stage --corner C --mode M --folder build/runs/C/ref --summary
build/runs/C/model/model_summary.json`). The other decks ran with the lane stage of 382d2b0, from
the working copy before it was committed, one mode and one deck at a time (`--workers 1`), with
`--max-step-ps 5` or `4`, and with `--memory-warmup` for the short warm-up. `python3 -m benches.lane_compare REF NEW`
compared the held values position by position. Everything is schematic.

The machine carried a load of 8 to 10 on its 8 cores from other work, which moves a deck's CPU by
about 10 % between runs. The accepted time points (the rows of each deck's waveform table) do not
depend on the load, so they are given beside the CPU.

## A coarser step

An earlier trial at tt, in which one step constant set the PRBS decks, the clock alignment deck and
the model stage's decks alike, moved no eye by more than 0.3 mV at 5 ps but was not taken. Now the
PRBS decks have a step of their own, so the clock alignment deck and the model stage's decks stay at
3 ps and the slices are aligned exactly as in the 3 ps decks.

At 5 ps the long mode at ss_hot missed the eye criterion, so the 5 ps runs stopped there.

| Corner | Mode | Errors in bits, 3 ps and 5 ps | Eye, 3 ps and 5 ps | Held difference, rms and largest | CPU a deck, 3 ps | CPU a deck, 5 ps | Time points a deck, 3 ps and 5 ps |
|---|---|---|---|---|---|---|---|
| tt | long | 0 in 127, 0 in 127 | 206.73, 206.51 mV | 0.60, 1.15 mV | 393, 390 s | 284, 306 s | 5821 and 5775, 3944 and 3910 |
| tt | short | 0 in 127, 0 in 127 | 228.57, 228.84 mV | 0.16, 0.30 mV | 388, 389 s | 278, 296 s | 5676 and 5639, 3893 and 3877 |
| ss_hot | long | 0 in 127, 0 in 127 | 206.43, 205.08 mV | 0.58, 1.00 mV | 394, 403 s | 283, 317 s | 5914 and 5896, 3932 and 3918 |

At ss_hot the eye closed by 1.34 mV. Its two bounding samples both moved toward each other, the
weakest one after a zero (bit 147) by 0.50 mV and the strongest zero after a zero (bit 92) by
0.85 mV, so an eye can move by twice a held value's error.

At 4 ps every corner and mode met the criterion.

| Corner | Mode | Errors in bits, 3 ps and 4 ps | Eye, 3 ps and 4 ps | Held difference, rms and largest | CPU a deck, 3 ps | CPU a deck, 4 ps | Time points a deck, 3 ps and 4 ps |
|---|---|---|---|---|---|---|---|
| tt | long | 0 in 127, 0 in 127 | 206.73, 206.75 mV | 0.30, 0.59 mV | 393, 390 s | 373, 371 s | 5821 and 5775, 4627 and 4596 |
| tt | short | 0 in 127, 0 in 127 | 228.57, 228.76 mV | 0.09, 0.19 mV | 388, 389 s | 374, 375 s | 5676 and 5639, 4519 and 4488 |
| ss_hot | long | 0 in 127, 0 in 127 | 206.43, 205.66 mV | 0.28, 0.52 mV | 394, 403 s | 360, 340 s | 5914 and 5896, 4576 and 4544 |
| ss_hot | short | 0 in 127, 0 in 127 | 241.98, 242.11 mV | 0.10, 0.20 mV | 424, 433 s | 326, 345 s | 5773 and 5755, 4520 and 4489 |
| ff_cold | long | 0 in 127, 0 in 127 | 169.85, 169.84 mV | 0.19, 0.43 mV | 450, 444 s | 387, 392 s | 5808 and 5771, 4569 and 4537 |
| ff_cold | short | 0 in 127, 0 in 127 | 191.02, 190.89 mV | 0.12, 0.38 mV | 438, 432 s | 375, 419 s | 5679 and 5633, 4461 and 4429 |

The 4 ps step is taken. It keeps the held values within 0.31 mV rms, the eyes within 0.8 mV and the
errors and bits at every corner in both modes, with 77 to 80 % of the 3 ps decks' time points and
78 to 96 % of their CPU.

## A shorter warm-up

The 44-bit warm-up was set by the logic, whose first decision falls about 40 bits after reset, and
not by the channel. With `--memory-warmup` the replay starts the logic on 64 bits of the sequence
ahead of the deck (clean comparator codes on clock periods copied from the run), so that the logic
is deciding before the deck's first bit and the deck needs to send only what the channel and front
end remember. The latency is still searched, each latency judged on the compared bits alone, and a
test shows that every wrong latency leaves more than a quarter of them wrong.

That length comes from the model's whole pulse at the hold node (`python3 -m benches.lane_warmup
build/runs/C/model/model_summary.json`). For each warm-up we summed the cursors of the bits that a
44-bit deck sends and a shorter one does not, at every compared position of both windows, and took
the shortest warm-up from which no longer one moves a held value by more than 1 mV or all of them by
more than 0.5 mV rms. The rest of the criterion is left to the step. It gave 39 bits in long mode at
every corner, and 28 bits in short mode (27 at ff_cold). The long channel's skin-effect tail is the
reason. Past 39 UI it still holds 12 to 14 mV of cursors, and PRBS7 lets some warm-ups cancel
part of it, so the change does not fall steadily (at tt in long mode, 0.78 mV rms at 16 bits and
1.34 mV rms at 20).

| Corner, step | Mode | Errors in bits | Eye, 3 ps and 44 bits against the short warm-up | Held difference, rms and largest | CPU a deck | Time points a deck |
|---|---|---|---|---|---|---|
| tt, 5 ps | long, 39 bits | 0 in 127 | 206.73, 206.27 mV | 0.78, 1.83 mV | 277, 264 s | 3778, 3744 |
| tt, 5 ps | short, 28 bits | 0 in 127 | 228.57, 228.83 mV | 0.28, 0.81 mV | 276, 283 s | 3370, 3309 |
| ss_hot, 4 ps | long, 39 bits | 0 in 127 | 206.43, 206.74 mV | 0.76, 2.33 mV | 359, 395 s | 4391, 4344 |
| ss_hot, 4 ps | short, 28 bits | 0 in 127 | 241.98, 242.09 mV | 0.23, 0.74 mV | 297, 325 s | 3904, 3831 |

The short warm-up is not taken. It was shown at tt with the 5 ps step and at ss_hot with the 4 ps
step, but not at every corner with the step that is taken, for want of time on the machine. It
would also save little.
Against the decks of the same step with 44 bits, the short-mode decks lose 13 to 14 % of their
time points but only 3 to 7 % of their CPU, and the long-mode decks 4 % of their points and no CPU
that the machine's load lets us see. As with the step, the CPU falls much less than the points.
At ss_hot the long mode's largest held difference reached 2.33 mV against the 0.97 mV that the
model's tail predicts for 39 bits, within the criterion only because it is an rms one.

The first replay with the lead failed in short mode at tt. Two of the logic's clocks cross within a
picosecond there, so in one period their edges shared an event and in the next they did not, and
the check that the clocks repeat, which compared whole events, stopped the stage. It now compares
each clock's edges. The two decks of that run (561 s of wall time) were run again, at 276 and 283
CPU-s.

## Time-outs

The slowest 4 ps deck seen alone took 466 s (the first long-mode deck at ff_cold, at a load of 8
to 10). In the sign-off the decks run at nice 10 beside the other benches and take about three
times as long, so each lane deck's time-out is 50 minutes, which only catches a hung run. The clock
alignment decks share it.

## CPU of the attempts

| Attempt | Decks | CPU |
|---|---|---|
| Model stages, one a corner | 3 | 468, 486, 511 s |
| 3 ps decks with 44 bits, the reference | 12, and 6 clock alignment decks | 4977 s, and 261 s |
| 5 ps decks, stopped after ss_hot's long mode | 6, and 3 clock alignment decks | 1764 s, and 122 s |
| 4 ps decks, taken | 12, and 6 clock alignment decks | 4437 s, and 278 s |
| Short warm-up at 5 ps, tt | 4 and the 2 run again, and 3 clock alignment decks | 541 s long, 559 s short, the failed pair not printed, and 88 s for two of the clock decks |
| Short warm-up at 4 ps, ss_hot | 4, and 2 clock alignment decks | 1375 s, and 80 s |

## One deck a mode

With the 4 ps step taken, we tried one deck a mode over the whole period, with the memory warm-up
(39 bits in long mode, 28 in short mode) and the logic filled with 64 bits in the replay
(`lane_windows.deck_plan`). The deck compares the same positions 44 to 170 as the two decks. Each
run took the trained codes and model summary of the clean-clone sign-off run of bb844f0 at the same
corner, with the sign-off's own header and cell netlist, and ran its own clock alignment decks and
transient decks at the working copy of bb844f0 (schematic). `python3 -m benches.lane_compare`
compared it with that sign-off's two decks a mode.

The first short-mode run at tt stopped with "deck whole ends at bit 153, before its last bit 154".
The deck's stop time was written with four decimals (2.0021e-08 for 20.0215 ns), which cut the
run half a picosecond before the last bit's capture. The stop time now carries six decimals.

| Corner | Mode | Errors in bits | Eye, two decks and one | Held difference, rms and largest | Energy a bit, two decks and one | CPU, two decks and one | Time points, two decks and one |
|---|---|---|---|---|---|---|---|
| tt | long | 0 in 127 | 206.75, 206.63 mV | 0.53, 3.75 mV | 0.3766, 0.3764 pJ | 421 + 415, 472 s | 9223, 6947 |
| tt | short | 0 in 127 | 228.76, 228.75 mV | 0.22, 0.65 mV | 0.3729, 0.3729 pJ | 411 + 402, 437 s | 9007, 6408 |
| ss_hot | long | 0 in 127 | 205.66, 206.47 mV | 0.87, 5.97 mV | 0.3198, 0.3198 pJ | 400 + 397, 441 s | 9120, 6867 |
| ss_hot | short | 0 in 127 | 242.11, 242.11 mV | 0.21, 0.64 mV | 0.3165, 0.3165 pJ | 386 + 384, 398 s | 9009, 6409 |
| ff_cold | long | 0 in 127 | 169.84, 169.86 mV | 0.43, 1.35 mV | within 0.03 % | 442 + 445, 508 s | not kept |
| ff_cold | short | 0 in 127 | 190.89, 190.89 mV | 0.21, 0.65 mV | within 0.03 % | 436 + 419, 449 s | not kept |

In long mode the largest difference lies at bit 107, the last bit of the first of the two decks,
whose held value is read within a capture delay of that deck's end. Without that bit the held
values differ by 0.42 mV rms at tt and 0.69 mV rms at ss_hot. The one deck has no seam there.

The two decks' CPU is from the sign-off, at nice 10 beside the other benches, and the one deck's
from runs with a load of about 3 on 8 cores, so the time points are the fairer measure. The one deck
has 71 to 75 % of the two decks' time points and takes 52 to 57 % of their CPU, and its wall time
alone was 438 to 472 s.

The ff_cold runs ended later with the same agreement; their energy agreed within 0.03 % and their
time-point counts were not kept. At all three corners and in both modes the one deck kept every
error count, its held values within 0.87 mV rms and its eye within 0.81 mV of the two decks, within
the 1 mV rms and 1 mV that the step change was held to. The bench therefore runs one deck a mode, and
`python3 -m benches.lane_stage --two-decks` runs the two decks for comparisons. The three corners'
decks took 909, 839 and 957 CPU-s a corner for both modes against 1,649, 1,567 and 1,742 for the two
decks a mode in the sign-off, about 37 CPU-minutes over three corners; the one deck ran under a
lighter load, so the sign-off's own saving is read from its next clean-clone run
(doc/failures/ci-wall-time.md).
