# RTL: raw trim bits and the word clock on the same edge

The review of the trained lane found that the word clock was bit 1 of the symbol-clock phase counter, and that the raw comparator bits for the trim were loaded on every symbol clock, so they changed on the same edge that raised the word clock. Icarus took the value launched on that edge, while gates, once hold is met, take the one before. The trim would then vote on a different sample in simulation than in silicon. After synthesis the counter bit also had an automatic name, so the flow's SDC had nothing to declare as a generated clock.

The raw bits are now loaded at word phase 3, a symbol before the word clock rises, as the deserializer's word already was. The divider is two flops, `phase_low` and `word_clock`, and `word_clock` drives the word clock directly. `tests/test_rtl.py` synthesizes the logic in yosys and checks that exactly one flop drives the net `datapath.capture.word_clock`.
