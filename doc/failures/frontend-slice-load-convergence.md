# Front end: operating point with the slice loads

Once lane/track_hold.sp and lane/strongarm.sp existed, the CTLE block run loaded each output with four track-and-holds and 28 comparators, two slices tracking and two holding. The operating point then ran past 300 s at tt and past 600 s at ff_cold. A holding switch leaves its hold node with only gate leakage to define it, and comparators in reset leave each SR latch to pick a state. With every slice tracking and the comparators in evaluation the loads alone solve in under 10 s, but together with the CTLE the ff_cold run still exceeded 10 minutes. The block run now solves the loads alone at the CTLE's output common mode, converts their impedance at 4 GHz into a series R and C a side (134 ohm and 58 fF at tt), and uses that in the AC runs. The DC runs keep the 30 fF placeholder, because capacitors do not change them.
