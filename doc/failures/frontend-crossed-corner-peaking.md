# Front end: CTLE peaking at the crossed corners

At the crossings outside the sign-off the peaking at 4 GHz leaves its budgets: 6.6 and 1.9 dB (high and low boost) at ss_hot_rc_low, 12.8 and 6.4 dB at ff_cold_rc_high, 2.7 dB at low boost at ff_hot_low and 5.6 dB at low boost at ss_cold (`python3 -m benches.blocks.ctle --corner NAME`, schematic, one run each). The zeros follow the product of the degeneration resistor and capacitors, which moves by +32 or −28 % when both are 15 % off in the same direction. The locked corners pair slow devices with slow passives (ss_hot) and fast with fast (ff_cold), so the output pole and the zeros move the same way and the peaking changes little. The crossings pair them the other way round, and the two shifts add. Nothing in the CTLE trims the zero. No fix has been tried yet. A boost trim (a few switched degeneration capacitors set at training) or capacitors that track the resistor spread would be the candidates.
