# Comparator delay deck gave no decision at ss_hot_rc_low

After the reset equalizer went into the strongarm, `python3 -m benches.blocks.strongarm --corner
ss_hot_rc_low` (schematic, nominal devices) stopped in its delay deck. The deck drives the
comparator 1 mV above, below and above the +0 threshold that the thresholds deck found, and the
outputs never switched for the second and third decisions, so the four crossing measures fell out
of their interval. The same run at ss_cold, ff_hot_low and ff_cold_rc_high finished, with delays of
126.4, 88.9 and 75.9 ps at 1 mV.

The cause is not found yet. The delay deck fires its first decision about 0.7 ns into the run, while
the offset bench found that the floated trim plates need about 3 ns of firings at ss_hot to reach
their running level. A threshold taken in the thresholds deck may then sit more than 1 mV from the
one the delay deck sees, so both decisions fall on the same side. That would be a fault of the bench
and not of the cell, but it has not been checked. The next step is to give the delay deck the
servo's settling firings and rerun it at ss_hot_rc_low and ss_hot.
