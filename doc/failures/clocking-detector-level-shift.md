# Clocking: detector level shift with a fixed follower current

The first level shift was a PMOS follower a side (16-fin slvt) with a fixed current from a diode and a
resistor. Its lift is a gate-source voltage, and that voltage falls with temperature. At 0.3 V in, an
8-fin slvt follower at 2.4 to 4 µA lifted by 0.18 V at ss_cold and only 0.07 V at ss_hot, while the
data comparators' common mode needs about 0.14 V at every corner. At ss_hot the comparator inputs
would have sat 60 mV low, twice the 30 mV budget.

The followers' current is now set by a loop. An error amplifier holds the reference follower's output
(AVGCM) on a tap at 0.663 of the supply, and the signal followers carry the same current, so AVGP and
AVGN sit on the same level. The tap lies within 25 mV of the CTLE's output common mode at all seven
corners, whose ratio to the supply runs from 0.626 (ff_hot_low) to 0.700 (ss_cold).

Two more problems came up on the way. With LVT load stacks the loop's gate node (pbias) sat at 0.28 V
at ss_hot, which left the error amplifier's NMOS pair about 40 mV of drain-source voltage, and AVGCM
ended 18.5 mV below its tap. SLVT loads and SLVT mirror devices lift pbias to 0.35 V there and leave
4.8 mV. The operating point of the detector deck also failed at ss_cold without `.option rshunt`, so the
detector comparator's decks use the same options as the clock-path decks.
