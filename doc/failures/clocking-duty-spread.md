# Clocking: duty spread of the quadrature buffers needs a trim

We drew 40 mismatch seeds (thalweg-rx-1/duty0 to duty39, 10 mV sigma on every device of both qbufs
and the four clkbufs) at ss_hot and measured the spacing of each buffer's two T/H turn-offs against
half a period. Schematic, `python3 -m benches.blocks.duty --corner ss_hot`, F = 32 and four coarse
cells in each buffer, no bench skew, 2101 CPU-s.

| Figure | Value | Budget |
|---|---|---|
| Sigma of the I to Ib duty error (eI) | 1.29 ps | 0.3 ps |
| Sigma of the Q to Qb duty error (eQ) | 1.40 ps | 0.3 ps |
| Mean of eI, eQ | +0.09, −0.24 ps | |

The cause is the tuned nodes. Their edges are slow by design (the banks load them), so a threshold
shift in a driver or a restoring inverter moves the rising and falling edges of one side apart by a
picosecond or more. The detector sees I, Q and Ib only. Once the loop has centred Q between I and Ib,
the four spacings are 125 ps + eI/2 (twice) and 125 ps − eI/2 + eQ and 125 ps − eI/2 − eQ, so a
one-sigma draw of both leaves about 2 ps and a two-sigma draw about 4 ps, against the specification's
3 ps.

The fix is a duty trim in each buffer, closed by two more detector comparisons. We have not built it.
What we would build:

- A small sign-magnitude bank (sign and five bits) that loads one side's tuned node and not the
  other, so it moves OUTN's edges against OUTP's. A range of ±6 ps (over four sigma) with a step near
  0.2 ps fits the fine bank's unit capacitor at ss_hot.
- The detector's dummy gates already form XOR(Ib, Qb) and XOR(Qb, I) with the same pin rule. Averaged
  and compared like the main pair, they give 2·eQ once the main loop has settled, which closes the Q
  buffer's duty trim. A third comparison, XOR(I, Q) against XOR(Ib, Qb), then gives eI − eQ, which
  closes the I buffer's trim.
- Each comparison needs its own averagers and a strongarm with the same trim routine, and the
  training sequence gains two short successive approximations after the quadrature acquisition.
