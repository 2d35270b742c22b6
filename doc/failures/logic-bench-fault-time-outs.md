# Logic bench: failing cases ran on to the time-outs

A copy of the logic with the planted trim fault took 553 CPU-s against 242 for the logic itself, and
in the sign-off's fault check it ran past the bench's limit of 15 minutes, so the fault gave no
figure. Its comparators were left 39 to 52 trim steps off at the end of the comparator trim, and every
case then waited for the partner time-out of the CTLE step, near 12.8 µs instead of the 6 µs of a
passing training, before its checks ran.

A case now ends at the first word after one of its checks has missed, and each training is also
checked when the comparator trim hands over to the detector trim, since the trims cannot change after
that until the next comparator trim. The copy with the trim fault now ends every case at 2.7 µs and
took 77 CPU-s and 42 s with two groups of cases at a time. A passing case runs in full as before.
