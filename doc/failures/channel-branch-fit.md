# Channel: skin and dielectric branch fit

The first ladders gave every skin branch (parallel R-L) and every dielectric branch (series R-C) the same weight against its corner frequency, with a single scale matched in the middle of the band. Checked against the ideal skin * sqrt(f) * (1 + j) and a flat loss tangent between 50 MHz and 20 GHz, the skin resistance was up to 30 % off and the dielectric conductance up to 89 % off, both at the band edges. The cause is the truncated set of corners: the outer branches have no neighbours to share their roll-off with. We now fit one weight per branch by non-negative least squares over that band (channel/elements.py, six skin corners and five dielectric corners from 10 MHz to 100 GHz). The fit is now within 3.3 % for the skin impedance and 5.7 % for the dielectric conductance. The skin coefficients in the element table were set again afterwards, so the 4 GHz losses stay at 6.0 and 14.0 dB.
