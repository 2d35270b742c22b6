# Clocking: the four-phase detector and duty trims are not in the signed-off tree yet

We built every loop on falling edges: a duty trim in each quadrature buffer, a detector of four
toggle flops (one on each phase's falling edge) with a fine pair on their parity and two duty pairs
(I against Ib, Q against Qb), a chop swap ahead of the toggles, three detector comparators, the
logic that searches all three codes in each chop state and holds the mean, the model's duty terms,
and a quad bench that trims the three comparators in one deck. The work is kept whole in the history
at commit df22ba5 (merged into main with the ours strategy, so `git checkout
df22ba5` gives it), and the tree that signs off keeps the landed clock path. It did not go
in because the detector's figures could not be read at every corner, the first quad cell failed, and
the cell costs well over its CPU budget. Every figure below is schematic unless it says model, from
runs on the commits of that branch.

## What failed

- Detector figures. The block run's settling fit ended at its 19.95 ns grid edge on the duty pairs at
  ss_hot (slowest quiet pole about 7.8 ns, `python3 -m benches.blocks.quad_detector --corner ss_hot`),
  so the model bench's detector stage stops there. At tt the pairs' nulls were read from a 12 ns run
  of the clock path, where the duty averagers are still moving: +3.94 and +4.54 ps at 12 ns against
  +0.91 and +0.29 ps in the same run carried to 32 ns. With the 12 ns nulls the logic's training on
  the model ran the duty codes out of range at tt (model, `python3 -m benches.run_lane --corner tt`).
- First quad cell. At ff_cold, +8 ps the loop failed at 108.6 ns with duty I out of range in chop
  state 1 (`python3 -m benches.quad --corner ff_cold --skew-ps 8`). That run predates the averager
  hold, and the clear had pulled the fine pair's fast averager from +50 to −226 mV, still −103 mV at
  the first decision.
- CPU. The same cell used about 2,100 CPU-s up to the failure against 1,062 for the whole cell on the
  landed design on the same machine (238.6 in the side decks and 823.2 in a 128.6 ns quad deck). The
  trim deck of three comparators alone took 655 CPU-s against 177, and the quad deck costs 12.4 CPU-s a
  simulated ns against 6.4, with the same time points a ns, because the detector grew from 100 to 358
  devices and two comparators joined the deck. A complete cell projects to about 3,800 CPU-s, 2.4 times
  the cell and against a limit of 1.5 times.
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

- Read the detector's gains and nulls settled at every corner (on the fast averagers, from starts at
  the final values, or with a two-pole fit), with a test of a settled start.
- Make the chop reverse the products themselves, for example by starting one toggle of each pair
  inverted under CHOP, and swap ahead of the followers, so every offset ahead of the comparator
  changes sign.
- Pay for the cell: fewer toggle devices, fewer trim decisions, and the trim deck's three comparators
  at the cost of one.
- Rebalance the keepers for the duty bank's rise and fall tuning.
