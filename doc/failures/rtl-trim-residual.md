# RTL: trim residual of a plain successive approximation

With a plain sign-magnitude successive approximation, the CTLE offset trim left 3.08 mV at the hold node at ff_cold (stand-in figures, `python3 benches/run_logic.py`, cases acquisition ff_cold at -8, 0 and +8 ps), against the 3 mV budget. The search keeps a magnitude bit only while the vote keeps its sign, so it always stops on the near side of the null and can leave up to one whole step, which is 3.14 mV for the DAC at ff_cold. The same effect puts a comparator up to one trim step off.

We added two trials at the end of every trim in `trim_fsm`, one at the code found and one a step beyond it, and the trim keeps whichever code's 16 votes (64 for the CTLE) split more evenly. Comparator noise makes the vote count a measure of the distance to the null. The same run then gave at most 0.32 mV of CTLE offset, and the worst comparator went from 1.40 to 1.19 trim steps. Without noise both trials vote unanimously and the trim keeps the code found. Each trim takes two trials longer (0.9 µs more in all).
