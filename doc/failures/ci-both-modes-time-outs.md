# Sign-off with both lane modes: decks that ran past their time-outs

The clean-clone sign-off run of a2c096c was the first with the lane's short-mode decks. The quad
cells ran at normal priority and ended 47 to 55 minutes into the run. The lane benches' four
transient decks a corner started 34 to 38 minutes in, at nice 10, beside the offset benches and,
from about 50 minutes, the model benches, which also run at nice 10. Each deck got about a fifth of a core, and
31 minutes after they started the decks had done about a third of their work, on course to pass the
55-minute time-out that each deck then had.

The decks were moved to normal priority by hand at that point, and they ended 51 to 52 minutes after
they started, with every lane row met at every corner in both modes. The model bench at ff_cold,
still at nice 10, was then starved instead. Its T/H carry deck ran past its 30-minute time-out, so
the bench gave no figures there, and the run ended with an error on the four model rows at ff_cold.
The specification check took 5374 s. In the fault check the CTLE fault could catch nothing, because
ber_long already gave no value at ff_cold, and the run ended SIGNOFF FAIL after 110 minutes.

The cause is the sign-off's load, about 570 CPU-minutes on 8 cores, and deck time-outs that were
set for an idle machine. A deck's time-out is there to catch a hung run, so each lane transient deck
now has 100 minutes, the lane bench 115, and the model stage's pulse and carry decks an hour. The
lasting fix is less CPU in the lane and quad benches (see the pending list's CPU rows), and a sign-off
with these time-outs has not been run yet.

Later the lane decks got 4 ps steps of their own and time-outs of 50 minutes each, which allow
for the sign-off's load on a deck of up to 8 minutes alone (doc/failures/lane-deck-step.md).
