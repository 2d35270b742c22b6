# The lane's eye read the held samples after the comparators had kicked them

The transistor eye was taken from the held differential 30 ps after each slice's switch clock fell. At tt
and ff_cold the comparators fire sooner than that, and their kickback pulls the held value towards zero
before the read. Reading the same runs (schematic lanes, long mode, `build/eye_work/CORNER/lane_long`) at
other delays after the switch clock's falling edge gave these eye heights:

| Delay | tt | ss_hot | ff_cold |
|---|---|---|---|
| 5 ps | 206.7 mV | 206.1 mV | 169.6 mV |
| 20 ps | 206.7 mV | 206.1 mV | 167.2 mV |
| 30 ps (the bench's read) | 198.5 mV | 206.1 mV | 154.5 mV |
| 60 ps | 190.4 mV | 196.7 mV | 146.4 mV |

The held value is flat from 5 ps until the comparators fire, so the bench understated the eye by 4 % at
tt and 9 % at ff_cold, and the model, which has no kickback, looked 4.2 % and 6.7 % too large there.

The lane stage now saves each slice's comparator clock and reads the held value where that clock first
rises through a tenth of VDD after the switch opens, which is the voltage the comparators decide on. The
carry block run reads its samples the same way. A comparator clock that does not rise within 100 ps of
the switch opening fails the measurement.
