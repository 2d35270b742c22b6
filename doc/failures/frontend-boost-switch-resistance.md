# Front end: switched boost capacitor lost its effect

The high-boost capacitor was first switched in by a 16-fin NMOS to VSS, and the high-boost peaking dropped from 10.3 dB (the same capacitance hard-wired) to 6.1 dB at tt (CTLE exploration runs, schematic). The switch had about 400 ohm of on-resistance, which with 500 fF put a pole near 0.8 GHz in series with the capacitor, so the capacitor never acted at 4 GHz. We widened each switch to 160 fins (about 20 ohm, a pole above 10 GHz). Its junction capacitance is still under 10 fF, small beside the 640 fF it switches.
