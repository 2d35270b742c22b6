# RTL: mode change case on boosts with the same CTLE offset

The first logic bench on the measured block figures, still with the one-term T/H carry in the stand-in lane, missed one check, "the two boosts need different CTLE words" in the mode change case (`python3 benches/run_logic.py --figures` with the model stage's figures of the sign-off run of commit c3c5274, tt figures, model). Both boosts trained to word 2. Every other check passed, including the CTLE offset within 3 mV after each retraining.

The logic was right. The measured CTLE offset at the hold node is the same at both boosts to within 0.01 mV at every corner (−6.81 mV at tt), so one word serves both. The stand-in figures had drawn the two offsets apart, and the check relied on that to tell a retrim from a word that was simply kept.

The case now puts the low boost's offset 15 mV above the high boost's in its own copy of the tt figures. The retrim then has to cross zero. On the same bench it ended on word 1 at high boost (−2.16 mV) and word 34 at low boost (−1.01 mV), and a logic that kept the long-mode word (1 or 2) would leave 13 to 17 mV at low boost and miss the 3 mV check as well.
