# Front end: bias start-up stalled the operating point

The first start-up path was a sense device and a kick device that pulled the PMOS gate of the core low while the core was off. At ff_cold the operating point then failed to converge for some offset DAC codes (codes 8 and 13, "timestep too small"), although every other code solved. Replacing the bias with an ideal NBIAS source or removing the kick device made every code converge, so the high-gain start-up loop was what stalled Newton. We replaced it by a 1 Mohm resistor from VDD into the core diode, which removes the zero-current state without switching. A 2 us supply ramp now brings the CTLE to its working current at all three corners (startup figures of benches/blocks/ctle.py).
