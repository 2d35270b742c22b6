# Model: pulse cut at the end of its transient window

The model took the pulse response at the hold node from one transient run that ends 16 UI after the
pulse's bit starts, and treated every cursor past that as zero. With the main cursor near 600 ps the
long channel kept only 11 post-cursors, and the last one was still 0.8 mV. A skin-effect tail falls
slowly, so the cursors past the window add up to 21 % of the main cursor in long mode at tt and 7 %
in short mode. PRBS7 hides this. With the pattern repeated, a cursor more than 127 UI out lands on
the same bit as one 127 UI nearer, and a long smooth tail folds into an almost constant offset, which
moves the ones and zeros alike. The PRBS7 eye at tt moved by about 1 mV, but the worst-case eye of
the whole pulse is 62 mV smaller (143.5 against 205.6 mV, long mode).

Stopping where a single cursor falls below 0.1 % of the main one is not enough either. For a tail
like n^-1.5 the cursors past that point still add up to several percent of the main cursor.

The model now continues the pulse past the window with the linear cascade of the channel ladder, the
pads' load and the front end's AC response at the same corner, and stops when a power law fitted to
the tail's end leaves less than 0.5 % of the main cursor in its closed-form remainder. The BER and
phase margin are taken over PRBS15 as well as PRBS7, and the worse of the two is printed.
