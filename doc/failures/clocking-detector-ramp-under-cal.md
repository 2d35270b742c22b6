# Clocking: trimmed-offset ramp trimmed into the detector comparator

To print the detector comparator's offset after its trim, the quad bench's trim deck was given two
ideal sources that held the comparator's signal inputs at -2 mV differential and then ramped them to
+2 mV after DONE. The first run at tt (+8 ps) reported -3.65 mV, more than a trim step, with the
comparator turning at the first decision of the ramp.

CAL ties each signal input to its reference input through a switch, so during the trim the sources
drove the comparator with their starting differential, and the successive approximation trimmed it
away. The comparator then sat about 4 mV off when the ramp began.

The sources now hold both inputs on AVGCM until DONE, the ramp spans ±6 mV over 30 ns, and the
measurement fails unless the first and last three decisions agree with the ramp's ends. The rerun at
tt gave trim code 0 and -1.59 mV.
