# Front end: DAC operating point at ff_cold

With the unit-device DAC the DC sweep of all 63 codes at ff_cold lost the operating point at codes +27 and +30 ("timestep too small", gmin and source stepping both failed), and the CTLE block run stopped. The other 61 codes converged. We gave the block run's decks the same 1 Gohm node shunt (`.option rshunt=1e9`) that the lane decks use. Every code then converges, and the outputs at the codes that had converged before moved by less than 1 µV.
