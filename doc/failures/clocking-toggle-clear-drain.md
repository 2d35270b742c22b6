# Clocking: toggles kept running under clear

In the first toggle design the master switch took its input from c, the slave's dynamic node, and
the clear pulled the master node a low with an NMOS while forcing b high. A run of the detector alone
on ideal clocks at ss_hot (schematic, nominal devices, DETCLR asserted from 1.2 to 2.3 ns, CHOP low)
showed every toggle switching on both edges of its phase for as long as the clear was held: q rose at
the phase's rise and fell at its fall. Whenever the phase was high, the open master switch joined c to
a, and the clear's pull-down drained c, which no gate drives while the slave is closed.

The master now takes qb, which the output inverter drives and which equals c in normal operation. A
dummy switch of the same size on q keeps the two toggle outputs equally loaded. In the same run every
toggle then stayed low under the clear, the release came 31 ps after the fall of CKQB, and the first
toggle event was I's fall 125 ps later, with b settled 64 ps before it. With CHOP high the Ib toggle
took that first event, as the swap intends.
