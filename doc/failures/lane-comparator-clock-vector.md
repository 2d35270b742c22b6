# Lane deck saved a comparator clock that does not exist

The first lane decks that read the held samples at the comparator clock saved `xlane.xs0.ckcmp` and its
three siblings. The comparator clock is a port of the slice, so inside the lane its net is the one wired
to that port (`xlane.cmpck0` to `xlane.cmpck3`). ngspice accepted the `.save` line, ran the whole 23 ns
transient and only then stopped at `wrdata` with "no such vector", at tt, ss_hot and ff_cold alike (lane
stage of the lane bench, schematic, about 1000 CPU-s a corner lost).

The stage now saves the lane nets, and a unit test checks that every saved comparator clock is the net on
the slice's CKCMP port in `lane/lane.sp`.
