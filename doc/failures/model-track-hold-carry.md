# The T/H carry came from a window the lane does not have

The model kept 5.2 % of each slice's previous sample at ss_hot. That share came from one T/H fed by a
1500 ohm source, with the settling error read 125 ps after tracking began (model stage block run,
schematic). In the lane a slice tracks for about 218 ps, from the CTLE's 270 ohm loads, and its hold node
has settled long before the switch opens. With this carry the model's eye at ss_hot was about 20 mV
smaller than without it, and the comparison with the transistor lane missed its limit (see the note on
model and transistor eye heights at ss_hot).

The carry is now measured in the front end itself: termination, bias, CTLE and ladder with four slices
(clock buffer, T/H, seven comparators) clocked from four 2 GHz phases, an idle line and the lane's
fixed-seed mismatch. While slice 0 holds, a current pulse puts enough charge on its hold capacitors to
move the held value by about 240 mV. Each slice's next sample, read as its comparators start to fire, is
then compared with the one a period earlier. Schematic block run, `benches.blocks.track_hold.carry`, about
110 to 140 CPU-s a corner:

| Corner | Kept by the same slice (`track_hold_carry`) | Kept by the slice sampling next (`track_hold_kick`) | Tracking window |
|---|---|---|---|
| tt | 0.018 % | 0.39 % | 226.3 ps |
| ss_hot | 0.082 % | 1.44 % | 217.8 ps |
| ff_cold | 0.002 % | 0.13 % | 232.0 ps |

The second share was not in the model before. When a slice opens, its old charge kicks the CTLE output,
and the slice that samples one UI before it, 92 ps after the opening at ss_hot, keeps part of that kick.
The model carries both shares, each taken against the front end's output at the instant the older sample
meets the CTLE again (one window before the sample for the slice's own carry, one window less one UI for
the kick).
