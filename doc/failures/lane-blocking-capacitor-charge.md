# Lane: pattern offset from the blocking capacitors

The first behavioural lane run made 7 errors in 64 bits although the model, fed the same pulse
response, predicted a 3 LSB margin. The held samples sat about 87 mV above the values predicted
from the pulse response, at every sample.

The transmitter started at the first bit's level at time zero, so the operating point charged the
board blocking capacitors to that level. With a 1 us time constant they kept the charge through
the run, and the pattern reached the pads shifted by half its swing.

The transmitter now idles at zero differential until the pattern starts, as a partner does before
training. The shift went away and the same run closed with no errors.
