# Clocking: the model's detector null moved by the followers' offset

Once the level shift sat between the averagers and the detector comparator, the model stage's detector
figures at the fixed seed gave a null of −4.29, −4.67 and −4.06 ps at tt, ss_hot and ff_cold, against
+0.01 ps before (`python3 -m benches.model_figures --stage detector`, schematic, fixed-seed mismatch).
The gain was unchanged at about 6.1 mV/ps.

The stage took the null from the comparator inputs, AVGP less AVGN, and the followers' own mismatch
puts 22 to 23 mV there (3.8 to 4.1 ps). In the lane that offset never reaches the loop, because DETCAL
ties both followers to the averagers' common mode while the comparator is trimmed, so the trim takes
it out together with the comparator's own offset. A model with that null would have trained the
quadrature codes 4 ps away from where the transistors put them.

The stage now reads the null on the averagers' outputs ahead of the followers (m3p less m3n) with the
averagers' own gain from the same ideal-clock runs, and keeps the gain at the comparator inputs for
the decision. The same runs then gave +0.06, +0.13 and −0.01 ps. The quad bench's trim deck holds the
comparator with its inputs and reference pair where the followers put them with DETCAL asserted, from
a short run of the detector cell with its mismatch, so the trim code it finds covers the followers
too (codes +8 at tt and +7 at ss_hot, against 0 at both without the followers).
