# CI: results shared between benches through a cache

To bring the sign-off under 90 minutes, block results that several benches need were kept in
`build/cache`, keyed by a hash of the corner's header, the subcircuits that the decks hold, the wire
scale, the seed, the codes and every source file. The lane and model benches then shared all seven
model stages, the offset bench took the model's untrimmed servo set, and the quad bench's second skew
took the first skew's detector trim. The clean-clone run went from 93 to 84 minutes with the same
figures. The cache was wrong in four ways:

- The quad bench printed the detector trim code at −8 and +8 ps so that the two could be compared
  within one step (the check of design review finding R7). Outside the sign-off the second skew took
  the first skew's code, so the check compared a number with itself.
- A bench's log no longer showed what it ran. The model bench printed 36 to 41 CPU-s for about
  1,800 CPU-s of decks that another bench had run, and its figures could not be traced to a run of
  its own.
- The key held the cells and the project's sources, but not the kit's model files, the OSDI binary or
  the ngspice version. A changed kit or simulator returned the old figures.
- Two keys missed where they were meant to hit. The sign-off's header carries `.param skew_ps`, so
  each skew got its own trim key, and the cells' files were in the source digest, so a planted fault
  in the CTLE reran the detector and clock-path stages that hold no CTLE.

The cache, `simulation/stored.py` and every use of it are removed. Each bench now runs every deck
that its figures come from in its own run folder and prints its CPU seconds stage by stage, and
nothing is kept in `build/` from one bench, skew or corner for another. The CPU comes back from
cheaper measurements instead: the servo decks hold only what the comparators under servo need, and
the sampled-edge tables measure fewer codes.
