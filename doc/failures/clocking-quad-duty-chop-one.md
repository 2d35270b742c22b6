# Clocking: quad cells with the averager hold ran the duty loops out of range in chop state 1

With the averager hold in the detector, the plate ties in the duty banks and the logic that tracks
with a chop swap at every decision, the quad bench failed at both cells we ran, each with status 2
(duty out of range) in the search with CHOP high. Both runs are schematic with the fixed-seed
mismatch, `python3 -m benches.quad --corner CORNER --skew-ps SKEW` at commit 0c246aa.

| Cell | Trims (fine, duty I, duty Q) | Trimmed offsets | Chop state 0 search ends | Chop state 1 search ends | Failed at |
|---|---|---|---|---|---|
| ff_cold, +8 ps | −6, −13, +16 | +0.002, +0.225, −0.589 ps | F 63 (coarse move), then F 57, duty 29 and 33 | F 23, duty 0 and 63 | 158.6 ns |
| ss_hot, −8 ps | −6, −8, +11 | +0.146, +0.632, −0.568 ps | F 13, duty 25 and 35 | F 1, duty 0 and 63 | 108.6 ns |

The hold has fixed the first decision. In chop state 0 every search now starts in the sense of its
error (at ff_cold F went from 32 to 48 with the fine error at +7.5 ps), and each search ended near
its null. The T/H turn-offs of the same runs give the spacing errors below, as means over the three
nanoseconds before each instant. The fine error is the mean of the I-to-Q and Ib-to-Qb deviations.

| Cell | Time | CHOP | F, duty I, duty Q | Fine error | I-to-Ib less 250 ps | Q-to-Qb less 250 ps |
|---|---|---|---|---|---|---|
| ff_cold, +8 ps | 106 ns | 0 | 57, 29, 33 | −0.76 ps | +0.29 ps | −0.02 ps |
| ff_cold, +8 ps | 132 ns | 1 | 24, 8, 56 | +4.79 ps | +2.65 ps | −2.51 ps |
| ff_cold, +8 ps | 156 ns | 1 | 23, 1, 63 | +4.95 ps | +3.51 ps | −3.52 ps |
| ss_hot, −8 ps | 57 ns | 0 | 13, 25, 35 | −1.17 ps | +1.22 ps | −0.15 ps |
| ss_hot, −8 ps | 82 ns | 1 | 4, 4, 60 | +0.81 ps | +5.17 ps | −4.38 ps |
| ss_hot, −8 ps | 106 ns | 1 | 1, 1, 63 | +3.73 ps | +7.55 ps | −6.36 ps |

With CHOP high the duty I pair asked for a lower code at every decision of both cells, although the
I-to-Ib spacing grew to +3.5 and +7.6 ps, which asks for a higher code. Duty Q asked for a higher
code at every decision while its spacing went to −3.5 and −6.4 ps. At ss_hot the fine pair also
asked for a lower F at every decision, to +3.7 ps, and at ff_cold its search settled near a fine
error of +5 ps against −0.8 ps in chop state 0. A chop state 1 null of several ps is far beyond
twice any trimmed offset of the table above, so the chop mean cannot take it out.

Each duty pair therefore reads, with CHOP high, either the wrong sense or an offset larger than its
range (about 17 mV at the comparator for 6 ps). The same sign was seen on the tt quad sweep, where
duty I read about ±43 mV in the two chop states with the codes held. The retime is taken from the
buffered CKQB ahead of the chop swap and the toggle check passed every release, so the toggles start
in the designed order in both chop states.

The cause is not yet known. The next run is the ss_hot deck again to 77 ns with the averagers,
comparator inputs, toggles and DET outputs saved (`build/probe_ss_hot_m8/probe.py`, the bench's own
deck with a shorter limit and more saved vectors), to tell a wrong sense at the products from an
offset that appears only with CHOP high.
