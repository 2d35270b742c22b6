# Front end: offset DAC range too small for the CTLE's own offset

The sign plus 4-bit DAC reached ±44.5, ±42.9 and ±47.1 mV at tt, ss_hot and ff_cold, only 1.6 to 2.0 sigma of the CTLE's own offset at high boost, so 5 to 12 % of parts could not be trimmed. It had been sized for a step of about 3 mV and 15 steps, not for a multiple of the offset sigma. We widened it to a sign and five magnitude bits (OFS5 .. OFS0) and set the step from the sigma.

| Attempt | Change | Result (schematic, `python3 -m benches.blocks.ctle`, tt) |
|---|---|---|
| 1 | 5 magnitude bits, one device a bit, 49 µA reference (19 fins) | step 3.76 mV, range ±116.6 mV, 4.71 sigma. At the fixed seed bit 3 came out at 38.9 mV against 30 mV, which left a 12.7 mV gap between codes 7 and 8 |
| 2 | every bit built from 2-fin unit devices, one instance a unit, and a 54 µA reference (21 fins) | step 4.05 mV, range ±125.5 mV, 5.08 sigma. At the fixed seed the bits are 4.67, 9.24, 18.38, 35.72 and 73.21 mV, and the widest gap (codes 15 to 16) is 5.2 mV. All 40 draws trim to within 2.76 mV |
| 3 | mirror diodes resized to 12, 11 and 13 fins to hold the common mode (see the note on the DAC's common mode) | step 3.96 mV, range ±122.6 mV, 4.96 sigma. The worst of the 40 draws is left at 3.19 mV |

A bit drawn as one device carries a single 10 mV threshold draw, and the error of the top bits lands on the codes where they switch. With unit devices the error of a bit grows with the square root of its units, as it would in a unit-cell array. The offset sigma in the table comes from 40 draws over every device of the CTLE and its bias.
