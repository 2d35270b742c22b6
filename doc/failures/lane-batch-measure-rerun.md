# Lane stage: clock-path deck simulated twice

The first clock-path deck of the lane stage printed every delay twice, and its log showed two
complete transients, so it cost about 260 CPU-s where one run needs about half of that (run
`python3 -m benches.lane_stage --corner tt`, schematic).

The deck needs a control block, because the mismatch `alter` lines must come before the analysis. It
also kept its delays as `.meas` lines. In batch mode ngspice runs the analysis of a deck that holds
`.meas`, `.print` or `.plot` lines once more after the control block has finished, and that second
run measured the same delays again. The pulse and PRBS decks have no such lines and ran once.

The delays are now measured by `meas` commands after `run` inside the control block, with the
threshold written as a number because braces are not expanded there. A deck with a control block
should carry no `.meas` line.
