# Clocking: averager poles set by the XOR gates, not the ladder

The first fast averager put a branch of half the series resistance beside each of the three
resistors (a resistor and a transmission gate), which the ladder calculation said would move every
pole three times faster. A run of the detector alone on ideal clocks at tt (nominal devices, +8 ps,
averagers started at zero differential, 40 ns) showed a slowest pole of about 4.1 ns in the fast mode
and 6 ns in the quiet one, where the ladder alone has 3.2 ns. The quiet averager took 32 ns to settle
to 1 % at tt and 37 ns at ss_hot.

The XOR gates drive the first resistor through their own output resistance, about 16 kohm averaged
over a period (two stacked fins in each direction), and that adds to the 10 kohm of the first stage.
Shrinking the ladder's resistors cannot move the first pole below the gates' resistance times the
whole averager capacitance. The gates' output level also depends on their load, so the detector gain
differs between the modes (about 9.3 mV/ps fast and 6.4 mV/ps quiet at tt, ideal clocks).

The fast averager now bypasses the first resistor with a 4-fin transmission gate and shunts the other
two with 3 k and 15 k behind 2-fin and 1-fin gates. Its slowest pole measured 3.3 ns at tt and 4.2 ns
at ss_hot, with 2 mV of ripple at ff_cold, 0.5 mV at tt and 0.1 mV at ss_hot. A faster search needs
smaller capacitors in the fast mode, and switching capacitors out leaves their plates without a
defined level.
