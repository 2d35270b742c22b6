# CI: sign-off over 90 minutes, and two cache keys that miss

The clean-clone `.ci/run` of commit 3b499c1 ended SIGNOFF OPEN but took 93 minutes on 8 cores, over
the 90-minute limit. The new strongarm bench and the three new faults added CPU, and each bench still
ran every block run of its own: the model bench repeated the lane bench's block stages (about
1800 CPU-s a corner) and the offset bench repeated the model's untrimmed servo set (about 800 CPU-s).

Commit bed2961 keeps such results in `build/cache` (`simulation/stored.py`), keyed by a hash of the
corner's header, the subcircuits that the decks hold, wire scale, seed, codes and every source file.
Its clean-clone run took 84 minutes, with the model bench at 36 to 41 CPU-s and the offset bench at
437 to 484 CPU-s, and the same figures as the run of 3b499c1.

That run also showed two keys that miss where they were meant to hit:
- The quad bench's detector trim deck holds no bench skew, but the sign-off's header carries
  `.param skew_ps`, so the two skews at a corner get different keys and each runs the deck (about
  300 CPU-s a cell).
- The model stages keyed by their own cells (detector, clock path) still miss in the CTLE fault's
  copy, because the source digest includes the cells' files. The fault check reruns the whole model
  stage at each corner (about 1850 CPU-s).

Neither changes a figure. The fix is to leave the skew parameter out of the trim deck's key and the
cells' files out of the source digest where the key already holds the cells' subcircuits. It is not
made yet.
