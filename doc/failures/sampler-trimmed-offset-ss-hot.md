# Trimmed comparator offset over the limit at ss_hot

The offset bench at ss_hot (`python3 -m benches.offset --corner ss_hot --parallel 2`) left 13.4 mV after trim (slice 1, comparator 6, code +20), against the specification's 12 mV and against 3.2 mV at tt. Several other comparators ended 5 to 9 mV from their taps. The codes come from trim_fsm running on a straight line through each comparator's thresholds at +0 and at magnitude 31, and the trimmed searches on transistors did not follow that line. Slice 0, comparator 6 sat at 143.5 mV at +0 and 74.5 mV at −31, so code −4 should have put it near 134.6 mV, but the servo found 141.5 mV, about where −0 alone would put it. A rerun of slice 0 with the trim pins held by DC sources from the operating point on gave the same 141.5 mV (and 96.5 mV for comparator 5), so the bench's switching of the codes at time zero is not the cause. The code law of this comparator at ss_hot is not the straight line that the model of the trim assumes: small negative codes move it much less than the mean step.

The cause was found later with a servo sweep of single codes: the comparator kept a memory of its last decision through an incomplete reset. The fix and the later figures are in the notes on the incomplete reset, the first decision and the end sign.
