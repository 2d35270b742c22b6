# Servo decks of many searches stopped at ss_hot

The code-law sweeps at ss_hot held 8 or 14 searches in one deck a slice. Five of eight such decks stopped with `Timestep too small; ... trouble with node "vhigh#branch"`: slice 0 twice at 15.85 ns and once at 15.6 ns (when its Icarus image failed to load), and slice 1 at 25.85 ns with each of two trial cells. Each stop fell on an edge of the bench clock source, at a time step near the resolution of the time axis, which points at two breakpoints a rounding error apart rather than at the circuit. Three decks of slice 1 ran through. The offset bench's decks, which hold two searches, had not stopped while they ended at 11.6 ns, but with six settling firings a search they ran to 16.6 ns, and slice 1 of `python3 -m benches.offset --corner ss_hot` stopped in the same way at 15.85 ns. We have not found the cause. The servo now fires four times before a search, which ends those decks at 14.6 ns, and `code_law` in `benches/servo.py` puts two codes in each deck (`python3 -m benches.servo --law CODES --slices K`).
