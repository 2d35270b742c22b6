# Clocking: duty averagers not settled by the block run at ss_hot

The detector block run at ss_hot (`python3 -m benches.blocks.quad_detector --corner ss_hot`, schematic,
detector alone on ideal clocks, 20 ns runs) stopped in the settling fit of the nominal runs: the
averagers' differential fitted its grid's longest time constant (19.95 ns) and the fit refused. The
step runs of the same bench gave a slowest pole of 6.3 ns (fine) and 7.7 to 7.9 ns (duty) on the quiet
averagers at ss_hot. The window means of the last 2 ns put the fine pair at 5.78 mV/ps at the
comparator with a null near 0.3 ps, and both duty pairs at 2.8 mV/ps with nulls of 1.6 and 1.9 ps,
which is far from their 0.27 and -0.24 ps at tt and suggests a component slower than the fit's window.

The cause is not yet known. The averagers start from the tt common-mode share of VDD, and one cmavg
node ties all six last stages through 10 Mohm, so a common-mode error settles over about a
microsecond and reaches the differential through any asymmetry between a pair's two sides. The next
step is a 60 ns run of the nominal detector at ss_hot with the averagers started at that corner's own
common mode, and a fit with a slow drift term.

The cause was the held start at the tt common mode, and the note "Clocking: detector figures read
before the averagers settled" gives it with the fix.
