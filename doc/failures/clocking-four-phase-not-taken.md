# Clocking: the four-phase detector and duty trims are not in the signed-off tree yet

We built every loop on falling edges: a duty trim in each quadrature buffer, a detector of four
toggle flops (one on each phase's falling edge) with a fine pair on their parity and two duty pairs
(I against Ib, Q against Qb), a chop swap ahead of the toggles, three detector comparators, the
logic that searches all three codes in each chop state and holds the mean, the model's duty terms,
and a quad bench that trims the three comparators in one deck. The work is kept whole in the history
at commit ca5808c (merged into main with the ours strategy, so `git checkout
ca5808c` gives it), and the tree that signs off keeps the landed clock path. It did not go
in because both quad cells run fail in the second chop state, and a cell costs well over its CPU
budget. Every figure below is schematic unless it says model, from
runs on the commits of that branch.

## What failed

- Detector figures. The block run's single-pole settling fit ended at its grid edge on the duty
  pairs at ss_hot, and the pairs' nulls were first read from a 12 ns run of the clock path, where
  the duty averagers are still moving: +3.94 and +4.54 ps at tt against +1.15 and +0.41 ps settled.
  With the 12 ns nulls the logic's training on the model ran the duty codes out of range at tt
  (model, `python3 -m benches.run_lane --corner tt`). On the branch, detector_figures now fits two
  poles on 30 ns ideal-clock runs that end held, and starts the clock-path run at the held levels, so
  it reads settled gains and nulls at tt, ss_hot and ff_cold in 371 to 392 CPU-s a corner (nulls
  within 0.09 ps of 32 and 34 ns runs).
- Quad cells. At ff_cold, +8 ps and at ss_hot, −8 ps the loop ended its chop-0 search within about
  1.2 ps on every pair, then ran duty I to code 0 and duty Q to 63 in chop state 1 and failed with the
  duty range (`python3 -m benches.quad --corner C --skew-ps S` on the branch). The detector swaps its
  outputs behind the level-shift followers, so their offsets (up to about 24 mV) turn with the signal
  under CHOP. The comparator trims cancel them in chop state 0 only, and in chop state 1 the nulls
  move 6 to 18 ps. The swap belongs between the averagers and the followers.
- CPU. The ff_cold, +8 ps cell took 3,364 CPU-s before it failed (952.6 in the clock pin, gain and
  trim decks and 2,411.7 in 158.6 ns of quad deck) against 1,062 for the whole cell on the landed
  design on the same machine (238.6 and 823.2 in a 128.6 ns deck), 3.2 times against a limit of 1.5.
  The machine carried about nine simulators on eight cores then, so these figures are somewhat high.
  The trim deck of three comparators costs four times the trim deck of one, and the quad deck 13.6 to
  15.2 CPU-s a simulated ns against 6.4, with the same time points a ns, because the detector grew
  from 100 to 358 devices and two comparators joined the deck.
- Chop. Swapping I with Ib and Q with Qb ahead of the toggles leaves every XOR waveform the same, so
  the swap changes the sign of only the duty pairs' toggle delays and, through the output swap, the
  comparator's offset. The gates', averagers' and followers' offsets keep their sign: the detector
  block run at tt read mean offsets of −0.87, +1.48 and +0.19 ps (fine, duty I, duty Q) with the
  fixed-seed mismatch, almost equal in the two chop states.
- Averager hold. With switches at each product and after the first capacitor, a 2 ns clear left the
  fine pair within 0.07 ps but the duty pairs 0.2 to 0.3 ps off, close to a whole duty step.
- Duty bank. It reaches −4.94/+4.74, −7.19/+6.83 and −3.49/+3.38 ps at tt, ss_hot and ff_cold against
  4.5 sigma of 4.10, 6.30 and 3.10 ps (sigma at tt and ff_cold from `python3 -m benches.blocks.duty`
  over 40 seeds, at ss_hot from the earlier run), but its worst step at ss_hot is 0.348 ps against
  0.3 (at the range ends only) and its rise and fall mismatch 23, 35 and 11 % against 5 %, because
  the chains' cross-coupled keepers compress falling edges more than rising ones. It also adds 19 %
  to the buffer's delay and 28 % to its power.

## What held

- The fine and coarse plates tied to VSS while open (T6) give the same qbuf figures with and without
  the 1 Gohm node shunt at tt, and after a small trim of bits 0 to 3 the fine step at ss_hot is
  0.465 ps against 0.5.
- The logic (toggle check, two chop searches, mean, chop-swapping tracking, duty and toggle status
  codes) passed its 34 cases on a development copy of the block figures (model). It grows the
  synthesized logic from 11,590 to 12,074 cells.
- The lane at tt, both modes, on the nearest codes with the duty bank and the new detector: 0 errors
  in 127 bits each, eye 206.4 and 229.0 mV, agreement 1.7 and 0.0 %, 0.404 pJ/bit in long mode.

## What comes next

- Swap each pair ahead of its followers, and make the chop reverse the products themselves (for
  example by starting one toggle of each pair inverted under CHOP), so every offset ahead of the
  comparator changes sign.
- Pay for the cell: fewer toggle devices, fewer trim decisions, and the trim deck's three comparators
  at the cost of one.
- Rebalance the keepers for the duty bank's rise and fall tuning.
