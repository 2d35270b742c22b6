# Front end: linear range sweep ended before compression

After the degeneration was raised for the main cursor, the CTLE block run stopped with "the sweep ends before the gain compresses" at tt. The static gain first rises with amplitude and only falls 1 dB below its small-signal value near 0.66 V differential at the input, beyond the ±0.6 V that the sweep covered. We widened the sweep to ±1.0 V differential (±0.5 V on each pad). The input never sees such levels in use, since the bench transmitter gives 0.45 Vppd before the channel, so the range is a figure of the output stage.
