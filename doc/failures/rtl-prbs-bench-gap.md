# PRBS testbench counted five errors for one flipped bit

The single-error case of the PRBS testbench first counted five errors instead of three. The checker was right: the bench fed the generator's words in two calls and left the generator running for the idle cycle between them, so one word of the stream never reached the checker. That gap is itself a burst of line errors. The bench now enables the generator only in the cycles where the checker takes a word. The same bench also first saw a wrong generator period because it collected the generator's reset word (all zeros) as data, and it now skips that word.
