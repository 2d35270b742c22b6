# Clocking: detector null offset at ss_hot

The detector block run at ss_hot (`python3 -m benches.blocks.quad_detector --corner ss_hot`,
schematic, nominal devices, both qbufs at F = 32 with four coarse cells, real clkbufs and T/H
switches, the detector comparator on slice 0's comparator clock) puts the null 0.41 ps from exact
spacing, with Q late, against the plan's 0.3 ps for the gates. ff_cold gives 0.13 ps from the same
bench.

We checked the clock edges first. The detector's products see both edges of each switch clock while
the T/H samples on the falling one, but the rising-edge spacings agree with the falling-edge spacings
within 0.04 ps at all three skews, so the clock path is not the cause. The comparator input was still
moving by 0.1 to 0.25 mV/ns at the end of the 12 ns run, which is 0.02 to 0.04 ps/ns, and the residue
of that settling is part of the figure. The rest we have not located. The candidates are the gates'
output levels, which differ between the two products through the load each averager presents, and
the decision-dependent kickback of the comparator, which in an open-loop run sits on one side.

This is the first attempt and the budget is still missed. The next run should start the averagers
from the end state of a first run, so that settling drops out, and repeat it with the comparator
replaced by its input capacitance to separate the kickback.
