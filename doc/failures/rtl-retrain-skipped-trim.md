# RTL: a retrain during training that skipped the comparator trim

The review of the trained lane wrote CONTROL with the retrain bit 50 words into step 2, after every comparator had drifted by +6 mV, and the logic ended 0x17 at 6.44 µs with no trim code changed and the worst comparator 2.98 trim steps off. A retrain in step 1 went on from the comparator then under trim, so the ones before it kept their old codes.

The sequencer went back to step 1 and pulsed its start, but the trim block only took a start while no job ran. It finished the detector job instead, and the sequencer read the end of that job as the end of the new comparator trim. The trim block now begins a job afresh whenever the sequencer starts one, ending whatever job still runs, so a retrain always trims from comparator 0 with every code back at zero.

A mode request must not do the same in the other direction. Had it aborted the trims, a mode written in step 1 would go straight to step 3 and leave comparators 3 to 6 and the detector comparator untrimmed. The sequencer holds a mode written during steps 1 and 2 until step 3 begins.

The logic bench has a case for a start and for a mode request in each of steps 1, 2 and 3, each after a +6 mV drift of every comparator, and expects every comparator within one trim step.
