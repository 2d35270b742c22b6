# Front end: CTLE offset from tail mismatch

With plain NMOS tails the CTLE output offset came out at 34 mV sigma at high boost (benches/blocks/ctle.py at tt, 40 fixed-seed samples of 10 mV on the pair and tails, schematic), and only 78 % of the samples fell inside the offset DAC's range. A tail's threshold shift changes its current by gm times the shift, and with a 270 ohm load each tail alone gave over 20 mV. We put 80 ohm under each tail and scaled the same degeneration into the bias diode, the DAC reference and the ladder replica, so the mirrors still match. The sigma is now 21, 25 and 27 mV at ss_hot, tt and ff_cold, and 88 to 95 % of the samples are inside the DAC range. The resistors take 70 mV of the tails' headroom, which is why the center tap and the tail width were set again afterwards.
