# Front end: offset DAC pulled the common mode down

With the wider DAC the ladder center sat 8.5 mV (tt) and 11.0 mV (ss_hot) above the CTLE output common mode at code +31, against 10 mV (`python3 -m benches.blocks.ladder`, schematic). The common mode fell about 0.2 mV a code. The push units see about 0.15 V across them against 0.36 V on their PMOS diode, while the pull units sit within 10 mV of their NMOS diode, so with the short devices' output conductance the push side came out about 20 % weaker. We resized the mirror diodes to 12, 11 and 13 fins (PMOS diode, PMOS mirror, NMOS diode), which gives the push units 8 % more current and the pull units 8 % less. The common mode now falls 4.1 mV (tt) and 6.7 mV (ss_hot) from code 0 to code 31, and the rest of that fall comes from the push units losing headroom at the top codes.
