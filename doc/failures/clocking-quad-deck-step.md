# Clocking: quad cell over its CPU budget after the fast averager

With the fast averager and the trim deck at 5 ps, a quad cell still took 1685 to 2198 CPU-s in the
clean-clone sign-off of 24b8377 against 1300, and 43 to 56 minutes of wall time against 25. The quad
deck was 1183 to 1736 CPU-s of that, 80.6 to 128.6 ns at 13.5 to 14.7 CPU-s a simulated ns, and the
small decks 462 to 506 CPU-s, of which the detector trim deck alone is about 350.

The quad deck is 626 transistors (two qbufs 312, four clkbufs 112, four T/H switches 16, the detector
100, its comparator 86). ngspice's `rusage all` shows that loading the devices takes 90 % of its time,
and that the time points are set by the maximum step: a 12 ns run from reset at tt, −8 ps, takes 6544
points at a 2 ps step against 6000 for the step alone, with 3.6 Newton iterations a point and none
rejected. So its cost goes with iterations a simulated ns, and only the step moves them much.

## Attempts on the quad deck

Every row is the same deck, the first 12 ns from reset (fixed-seed mismatch, detector trim code +8,
F = 32 and four coarse cells a buffer), with one change. The spacings are the four turn-off spacings
of the periods between 4 and 12 ns, compared period by period with a run at a 1 ps step. Iterations are ngspice's
count, which unlike CPU seconds does not move with the machine's load (one iteration took 5.0 to 7.8
CPU-ms here, depending on the other runs).

| Change | Iterations | Worst spacing change against 1 ps |
|---|---|---|
| 1 ps step (reference) | 39,630 | |
| 2 ps step (as before) | 23,275 | 0.021 ps |
| 2.5 ps | 19,644 | 0.038 ps |
| 3 ps | 17,213 | 0.171 ps |
| 3.125 ps | 16,637 | 0.112 ps |
| 4 ps | 13,848 | 0.198 ps |
| 4.17 ps | 13,399 | 0.103 ps |
| 5 ps | 12,143 | 0.129 ps |
| 10 ps | 8,960 | 0.263 ps |
| 10 ps, trtol 1 | 11,994 | 0.491 ps |
| 20 ps, trtol 1 | | timestep too small at 5.9 ns |
| 5 ps, method gear | | timestep too small at 12 ps |
| 2 ps, `bypass=1` | 23,275 | 0.021 ps |
| 2 ps, reltol 0.002 | 22,676 | 0.021 ps |
| 5 ps, with the logic asking for a point every 2 ps from 6 ns (periods after 8.5 ns) | 30,256 | 0.168 ps |
| 5 ps, adc_bridges on the other three phases | 12,146 | 0.129 ps |

The error does not fall steadily with the step. It is systematic in each phase, because the PULSE
sources' corners restart the step and each phase's edge lands at its own place in that pattern. A
tighter truncation tolerance puts its extra points on other nodes and made the edges worse, and
neither bypass nor a looser reltol removes iterations. Points forced by the logic (a Verilog output
toggling every 2 ps once a window starts) cost more than the plain 2 ps step, since each event adds
a point, and they do not make the edges more accurate.

At ff_cold, where the edges are fastest, the same 12 ns at a 2.5 ps step lie 0.087 ps from the 1 ps
run and at 2 ps 0.090 ps, but 0.177 ps from each other, with the same iterations saved (19,812 against
23,315).

A whole cell at 2.5 ps then ran at tt, +8 ps (`python3 -m benches.quad --corner tt --skew-ps 8 --jobs 1`,
three cells of ours and two or three other runs sharing the 8 cores). It took the same codes at the
same instants as the clean-clone sign-off's run at 2 ps and stopped at 80.6 ns, with 36,165 time points
against 43,893. In the 15 settled periods of the window the spacings moved by at most 0.04 ps, but in
the first one, where the decision at 72.6 ns switches the banks, they moved by up to 0.13 ps, and
error_ps, which that period sets, went from 0.479 to 0.598 ps. The switching transient lands where
the step puts the logic's clock edge, so it is the part of the window that the step moves most. The
CPU did not show the saving: the deck took 1151 CPU-s (14.3 a simulated ns) against 1183 in the
sign-off, because a loaded machine spends more CPU on each iteration.

A change of 0.12 ps in the figure is more than we accept from a simulator setting, so the quad deck
keeps its 2 ps step.

## Attempt on the trim deck

The detector trim deck (a clkbuf and the comparator, 114 transistors, 395 ns of trim and a 30 ns ramp)
took about 350 CPU-s at its 5 ps step at tt and 335 at 7.5 ps, where the trimmed offset moved from
−0.58 to −0.98 mV. At 10 ps it stopped with a timestep too small at 105 ns. The comparator's
regenerating edges, not the step, set its points, so the step stays 5 ps. Its length is the trim
routine's own, eight trials of 24 words.

## Where the cell stands

The cell stays over its budget. At 2 ps its quad deck costs 13.5 to 14.7 CPU-s a simulated ns on a
loaded machine (8.7 to 9.0 in the clean-clone sign-off of bed2961, before the level shift), and it runs
80.6 ns for one search and 128.6 ns for two, so a cell with a coarse move needs about 1,800 CPU-s of
quad deck and 500 of small decks. Bench settings leave only a few percent (a shorter reset in the
bench's logic would save about 4 ns a deck). A cheaper cell needs fewer or shorter decisions in
quad_loop, a trim routine with fewer words in trim_fsm, or fewer transistors in the clock path, and
each of those moves the logic bench, the model's training time and the logic's documentation with it.
