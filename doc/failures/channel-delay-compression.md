# Channel: loss of accuracy from delay compression

To keep the ladders short, we divide each section's L and C by a compression factor and put the delay taken out back as a lossless T line. After the twinax skin coefficient was raised to reach 14 dB at 4 GHz, the long ladder with 20 twinax sections (compression 35) read 0.68 dB less loss than the distributed line at 1 GHz (analytic comparison in channel/elements.py). The cause is that R, G and the internal inductance of the skin branches are not compressed, so in a compressed section they are large against the reduced L and C, and the section's impedance leaves 50 ohm at low and middle frequencies. More twinax sections helped slowly (0.50 dB with 40, 0.40 dB with 60, 0.33 dB with 80), so we stopped at a compression of 17.6. Taking the internal inductance at 4 GHz out of the external inductance was tried too and only moved the error to higher frequencies, so it was dropped. The remaining difference from the distributed line is at most 0.5 dB (short) and 0.6 dB (long) from 10 MHz to 10 GHz, and benches/blocks/channel_loss.py prints it. It belongs to our channel model, which ngspice and the Python model share, and it leaves the 4 GHz losses of the specification untouched.
