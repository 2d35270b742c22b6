# Lane: no operating point at ff_cold

The whole lane reached an operating point at tt only after about three minutes of ngspice's
transient fallback, and at ff_cold it did not reach one at all: gmin stepping, source stepping and
the transient fallback all failed. Forcing Gear integration, more stepping or complementary bench
clocks at time zero did not help.

At −40 °C the switched-off bank plates of the quadrature buffers, the trim plates of the comparators
and the held nodes of the track-and-holds connect to the rest of the circuit only through
capacitors and devices that leak almost nothing, so the matrix is nearly singular until something
ties them down.

The lane decks now set `.option rshunt=1e9`, a 1 Gohm shunt from every node to ground. The operating
point at ff_cold then converges in one dynamic gmin pass. The shunt draws under a nanoampere a
node, and a held node of 10 fF droops by about 10 uV in the 250 ps of a hold.
The clkbuf block run, whose real track-and-hold and comparator loads failed the same way at
ff_cold, takes the same option.
