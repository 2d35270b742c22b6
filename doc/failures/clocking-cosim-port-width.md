# Clocking: quad bench logic hung in the Icarus shim

The quad bench deck with the loop in Icarus through d_cosim never got past its first nanosecond. A
300 ps run at tt (+8 ps, trim code 0, `benches/quad.py` deck cut short, 2 ps step) had not finished
after 600 CPU-s, while the same clock path with its codes from PWL sources ran 2 ns in 22 CPU-s.
A profile of the running ngspice (`perf record` on the process) put all of its time in `step` of
`ivlng.so`, the Icarus shim, and none in the devices or in libvvp. So the deck was not slow but
stuck, and the earlier ff_cold and `xtrtol` attempts measured the same hang.

The cause was the logic's single 35-bit output port. The shim holds each port's value in one 32-bit
word and walks the changed bits with a mask taken from the port's top bit, so for a port wider than
32 bits the mask runs out before the changed bits do and the loop never ends. It is entered on the
first output change, the X to 0 of the codes at the first word clock.

The bench logic now drives its pins through three ports of 7, 28 and 1 bits (trim and DETCAL, bank
codes, DONE) in the same order as before, and a test fails on any port wider than 32 bits. With
that, a 2 ns tt run with the bridges took 18.6 CPU-s in the transient for 1,101 time points, against
22.3 CPU-s and 1,096 points without them, so the bridges and the logic's events add nothing that
could be measured. The 2 ps maximum step sets nearly every time point in both decks.
