# Front end: offset DAC leaked and was not monotonic

To give idle DAC branches a DC level, we first parked their source nodes at the opposite rail. At ss_hot code 0 then read -2.0 mV while codes -1 and +1 read -0.65 and +0.65 mV, so the DAC was not monotonic (benches/blocks/ctle.py, schematic). The parked nodes leaked through the idle unit devices at 125 C, into one output and out of the other. We moved each enable switch above its unit device, so an idle unit holds its own source node at the rail through its channel and no park device is needed. The step is now 2.86, 2.97 and 3.14 mV and the range 42.9, 44.5 and 47.1 mV at ss_hot, tt and ff_cold, with every code monotonic.
