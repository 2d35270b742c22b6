# Clocking: quad bench deck too slow to run from reset

The quad bench deck (`benches/quad.py`: both qbufs, four clkbufs with their T/H switches, the
detector and its comparator, fixed-seed mismatch, the bank codes from `quad_loop` in Icarus through
d_cosim and dac_bridge) was tried at ff_cold with +8 ps of skew, shortened to 12 ns, with the detector
trim code given as 0. The same clock path with the codes from PWL sources runs at about 30 CPU-s a
simulated ns in the detector block run. The d_cosim deck had used over 18 CPU-minutes without
finishing its 12 ns, more than three times that rate, when we stopped it. A run from reset needs
about 130 ns (two successive approximations of 48 ns at ff_cold and +8 ps, reset, and 16 cycles),
so at that rate it would take several CPU-hours.

ngspice reports that it cuts trtol to 1 when XSPICE devices are present, so we set `xtrtol=7` to keep
the analog default. The log then confirms trtol 7, but a 3 ns run still used over 7 CPU-minutes without finishing, so
that was not the cause, or not the only one. The deck differs from the block run only in the bridges:
the 2 GHz clock into adc_bridge, eight word-clock edges of reset, and 28 dac_bridge outputs behind
100 ohm, which sit at mid-rail until the logic's first word clock. The next step is a 2 ns run with
ngspice's step statistics (`rusage all`), with and without the bridges, to see whether the digital
events force the time step down.

## The 2.5 ps step at all six cells

We ran the six cells of bb844f0 again with `QUAD_STEP = 2.5e-12` in a copy of the tree
(`python3 -m benches.quad --corner <corner> --skew-ps <skew> --detector-trim <code> --jobs 1`, two cells
at a time, with other benches on the machine for the first few minutes) and compared them with the clean-clone sign-off of the same
commit at 2 ps. The trim code was given on the command line as the sign-off's own (8 at tt, 7 at
ss_hot, 9 at ff_cold), because the trim deck does not depend on the quad deck's step. The step was
to be taken only if every cell kept the same code at every decision and the same stop time, with each
mean spacing deviation and error_ps within 0.1 ps.

| Cell | Codes | Stop, ns (2 / 2.5 ps) | Worst mean spacing change, ps | error_ps (2 / 2.5 ps) | Time points (2 / 2.5 ps) | Quad deck CPU-s (2 / 2.5 ps) |
|---|---|---|---|---|---|---|
| tt, −8 ps | differ from 104.6 ns | 144.60 / 128.60 | 0.301 | 0.489 / 0.579 | 78,729 / 57,675 | 1087 / 571 |
| tt, +8 ps | same | 80.61 / 80.61 | 0.043 | 0.479 / 0.598 | 43,893 / 36,165 | 628 / 367 |
| ss_hot, −8 ps | same | 112.62 / 112.62 | 0.022 | 0.771 / 0.778 | 61,317 / 50,507 | 855 / 508 |
| ss_hot, +8 ps | same | 96.62 / 96.62 | 0.051 | 1.043 / 1.018 | 52,611 / 43,347 | 747 / 445 |
| ff_cold, −8 ps | differ from 96.6 ns | 128.59 / 128.59 | 0.186 | 0.303 / 0.436 | 70,016 / 57,672 | 976 / 572 |
| ff_cold, +8 ps | differ from 88.6 ns | 128.60 / 128.60 | 0.078 | 0.338 / 0.294 | 70,020 / 57,690 | 875 / 597 |

The time points are the rows of the deck's waves.txt, which do not move with the machine's load. At
the same stop they fall by 17.6 to 17.7 %. The quad deck took 367 to 597 CPU-s (4.44 to 4.64 a
simulated ns) against 628 to 1087 (6.81 to 7.79) in the sign-off, but the sign-off shared the machine
with other benches, so only the points compare fairly. The six runs took 3,224 CPU-s in all.

The differences all lie in the tracking, where the loop dithers around the null and one decision
against the other flips with the step. At tt, −8 ps, the decision at 104.6 ns held F at 23 instead of
stepping to 22, and the run stopped 16 ns sooner, at 128.6 ns. At
ff_cold the first differing decision moved F by 2 (−8 ps, from 96.6 ns) and by 4 (+8 ps, from 88.6 ns).
At tt, +8 ps, the codes agree but error_ps moved by 0.119 ps, as in the run before. Three cells
change their codes and one its error by more than 0.1 ps, so the quad deck keeps its 2 ps step.

## The side decks

In the clean-clone sign-off the side-deck stage took 219 to 274 CPU-s a cell, with three decks side by
side on a shared machine. Run one after another on one core, with the changes below,
the same decks took 182 to 191 CPU-s. In the `xtrtol` run at tt, whose trim deck has exactly the time
points of the unchanged one, that was 2.5 CPU-s for the clock pin deck, 22.4 for the two gain decks and
166.0 for the followers and the trim deck. The `xtrtol` run shared the machine with two quad cells and the ramp runs did not,
and we did not run the unchanged side decks again. The trim deck is where a saving would count, and its 95,176 time points at tt are close to the 85,000 that
its 5 ps step alone sets over 425 ns. We take the rest to be the step's restarts at the clock sources'
corners, which we did not count.

| Change | Corners | Trim code | Trimmed offset, mV | Trim deck points | CPU-s | Taken |
|---|---|---|---|---|---|---|
| `xtrtol=7` in the trim deck | tt | 8, same | −0.585, same | 95,176, same | 190.9 | no |
| gain decks stopped at 12 or 14 ns instead of 16 | all three | | | | about 1 | no |
| ramp of ±3 mV over 15 ns instead of ±6 mV over 30 | all three | 8, 7, 9, same | −0.585, −1.374, −0.191, same | 91,816 against 95,176 at tt | 181.6 to 187.7 | no |

ngspice lowers trtol to 1 in the trim deck, as in the quad deck, but with `xtrtol=7` the deck gave
exactly the same time points, so the truncation error sets none of them. The gain decks were not
run again. We read the sign-off's own 16 ns waves as if they had stopped earlier, and the gain came
out at 5.935 and 6.000 mV/ps at tt for 12 and 14 ns against 6.043, because the quiet averager is still
settling. The narrower ramp keeps the ramp's slope, so its decisions fall on the same inputs, and at
all three corners it gave the same code and offset to 0.001 mV with 3.5 % fewer points. It saves only
about 6 CPU-s a cell, and the ramp would then find an offset only within ±2.4 mV instead of ±5.4 mV,
so the bench keeps the wider ramp. These runs took 191 CPU-s for `xtrtol` and 555 for the ramp.

None of the side decks changed, and a cell still costs about 190 CPU-s in them. The trim routine's
own length (eight trials of 24 words at the 500 MHz word clock) and the trim deck's 5 ps step set
most of that.

The side-deck runs used `PYTHONPATH=. python3 scripts/quad_side_decks.py <corner> <folder>`, which calls the bench's own
deck functions in order, from copies of the tree at bb844f0 with the one change each.
