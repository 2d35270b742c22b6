# Clocking: detector figures read before the averagers settled

The model's detector stage takes every pair's gain and null from two runs of the mismatched detector
alone on ideal clocks and one run of the whole clock path at zero skew. At ss_hot it stopped in the
settling fit of the ideal-clock runs, and at tt its duty nulls came from a 12 ns clock-path run that
was still settling (+3.94 and +4.54 ps, where a 32 ns run read +0.91 and +0.29 ps). The logic's
training on the model then ran out of duty range.

## Cause

Two starts were wrong, and both left the quiet averagers a slow settling that no reading fitted.

The ideal-clock runs start every stage at the tt common mode (0.482 to 0.485 of VDD). At ss_hot the
duty averagers settle near 0.294 V, some 25 mV below that, and the ladder's common-mode settling
reaches the differential. A probe of the mismatched detector at ss_hot (−2 ps, 50 ns) showed duty I
rising by 4 mV to a hump near 6 ns and falling back with the ladder's slowest pole (6.5 to 7.8 ns).
A single pole fitted from 8 to 20 ns cannot follow the hump, so it ran to the grid's 19.95 ns edge.
The same shape at tt is smaller and fits, but the 20 ns fit left duty I at +0.78 ps where the settled
run gives +1.24 ps.

The clock-path run started every stage at its mean. The first capacitor carries about 25 mV of
ripple at 2 GHz, and at the release its two sides stand at opposite points of it, so the duty pairs
swung by 4 to 6 mV after the release and settled with the same slow pole.

We did not read the figures on the fast averagers. In the tt step runs (nominal, +8 ps from zero,
50 ns) they settle 12 % above the quiet ones (24.46 against 21.88 mV on duty I), and at ss_hot
their common mode is 16 mV below the quiet one, so the fast null is not the quiet null that the
duty loops track on.

## Fix

The ideal-clock runs now last 30 ns and end with DETCLR asserted. The averagers' final value comes
from a fit of two poles to the period means after 8 ns. When the slow pole runs to the grid's 40 ns
edge, which happened at ff_cold where the fine pair has settled by 20 ns and only the microsecond
drift of cmavg is left, one pole is fitted instead. A fit whose curve stays within its residual spread
means a settled start (the design review's finding on held-out dies), and its final value is then the
mean of the last four periods.

The hold freezes every capacitor where a clear leaves it, ripple included. A 1.7 ns run of the clock
path with DETCLR asserted gives each pair's own error on the path, and the settling run then starts
every capacitor at the held level for that error, interpolated between the two skews. DETCLR holds it
until 1.2 ns, so the averagers take no kick from the path's start and see whole periods from the
release. Only the difference between the path's null and the ideal-clock one is then left to settle,
with the release's own kick (about 1 mV on the duty pairs, as the averager hold note found). The run
ends at 14 ns, less than two slow poles after the release at ss_hot, so its fit takes the two poles
that the ideal-clock runs found on the same detector, and fits its own only where those runs needed
just one.

## Checks

The fits were checked against longer runs of the same decks, read by a study script in the build
folder that calls the block run's own functions (schematic, fixed-seed mismatch, commit 9d911a0). For
the ideal clocks a 50 ns run of the mismatched detector at ss_hot (−2 ps) was fitted over 8 to 30 ns,
against a fit over 10 to 50 ns.

| Pair | 8 to 30 ns (mV) | 10 to 50 ns (mV) | Last 2 ns at 30 ns (mV) |
|------|-----------------|------------------|-------------------------|
| fine | −4.222 | −4.194 | −4.319 |
| duty I | −8.951 | −8.963 | −8.533 |
| duty Q | −6.019 | −6.005 | −6.109 |

For the clock path, runs of 34 ns (tt) and 32 ns (ss_hot) from the held mean levels were read in the
same way. The 14 ns readings below take the first 14 ns of the same run.

| Corner | Pair | Late 2 ns of the long run (ps) | Free fit to 14 ns (ps) | Ideal-clock poles to 14 ns (ps) |
|--------|------|--------------------------------|------------------------|---------------------------------|
| tt | fine | −0.961 | −0.967 | −0.922 |
| tt | duty I | +1.145 | +1.175 | +1.151 |
| tt | duty Q | +0.427 | +0.449 | +0.414 |
| ss_hot | fine | −1.334 | −1.371 | −1.110 |
| ss_hot | duty I | +1.194 | +1.421 | +1.158 |
| ss_hot | duty Q | +0.347 | +0.763 | +0.283 |

A free fit to 14 ns misses by up to 0.4 ps at ss_hot. With the ideal-clock poles the duty pairs come
within 0.07 ps, but the fine pair, which had to move by 7 mV because its path error is −1.18 ps at
ss_hot, was still 0.2 ps off. The start at the path's own error takes that step out, and the stage
below then comes within 0.09 ps of the long runs (fine −1.249 against −1.334 ps at ss_hot, duty Q
+0.279 against +0.347 ps, and within 0.02 ps at tt).

## Figures

`detector_figures` at commit a6934f7 (schematic, fixed-seed mismatch, run alone at each corner through a
study script in the build folder that calls it) gave the figures below. The gain is at the comparator,
the nulls are taken with CHOP low and ahead of the followers, and the ripple is peak to peak at the
comparator over the path run's last nanosecond, with the detector comparators clocked. The stage took
389, 371 and 392 CPU-s at tt, ss_hot and ff_cold, on a machine that a sign-off run shared.

| Corner | Pair | Gain (mV/ps) | Null on the path (ps) | Null on ideal clocks (ps) | Slow pole (ns) | Ripple (mV) |
|--------|------|--------------|-----------------------|---------------------------|----------------|-------------|
| tt | fine | 5.845 | −0.953 | −0.914 | 4.2 | 0.30 |
| tt | duty I | 2.787 | +1.151 | +1.240 | 4.7 | 0.73 |
| tt | duty Q | 2.800 | +0.412 | +0.155 | 5.0 | 0.64 |
| ss_hot | fine | 5.749 | −1.249 | −1.297 | 6.7 | 0.20 |
| ss_hot | duty I | 2.655 | +1.163 | +1.234 | 6.5 | 0.43 |
| ss_hot | duty Q | 2.666 | +0.279 | +0.169 | 6.9 | 0.36 |
| ff_cold | fine | 5.951 | −0.628 | −0.618 | 2.6 | 0.42 |
| ff_cold | duty I | 2.893 | +1.036 | +1.212 | 3.2 | 1.01 |
| ff_cold | duty Q | 2.906 | +0.338 | +0.019 | 3.4 | 0.84 |

The same nulls with CHOP high come from two more ideal-clock runs a corner (`ideal_clock_pairs` with
`chop=1`, same commit and script, 174 to 192 CPU-s a corner). Half their difference from the CHOP low
ones (at most 0.23 ps) is the offset that changes sign with CHOP, which the loop's mean of the two
codes takes out.

| Corner | Pair | CHOP low (ps) | CHOP high (ps) | Mean (ps) |
|--------|------|---------------|----------------|-----------|
| tt | fine | −0.914 | −0.834 | −0.874 |
| tt | duty I | +1.240 | +1.513 | +1.376 |
| tt | duty Q | +0.155 | +0.400 | +0.277 |
| ss_hot | fine | −1.297 | −1.136 | −1.216 |
| ss_hot | duty I | +1.234 | +1.469 | +1.351 |
| ss_hot | duty Q | +0.169 | +0.627 | +0.398 |
| ff_cold | fine | −0.618 | −0.570 | −0.594 |
| ff_cold | duty I | +1.212 | +1.457 | +1.334 |
| ff_cold | duty Q | +0.019 | +0.206 | +0.112 |
