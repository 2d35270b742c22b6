# Comparator threshold followed the previous decision

The first strongarm drove a NAND SR latch straight from the latch nodes XP and XN. Its threshold at trim code 0 was -6.8 mV after a positive decision and +6.8 mV after a negative one (tt, schematic, exploratory bisection with a 50 mV preset cycle). The NAND inputs present a gate capacitance that depends on whether their stacked NMOS is conducting, and that depends on the state the SR latch holds. So XP and XN carried unequal loads that favoured repeating the last decision. We now buffer XP and XN with single-fin inverters, which are reset every cycle, and build the SR latch from NOR gates on the buffered nodes. The same preset run then gave the same threshold for both presets to within the 0.6 mV resolution of the run.
