# Clocking: detector averagers too slow for the loop's decision rate

The first quad_detector had three averager stages of 1.2 ns each, with the impedance rising by two a
stage (10 k, 20 k and 40 kohm into 120, 60 and 30 fF). In a 12 ns block run at tt (nominal devices,
+2 ps of bench skew, averagers started at mid-rail) the comparator input was still moving by
0.8 mV/ns at the end, about 0.15 ps of spacing error a nanosecond. A ladder calculation gave the cause:
with a stage ratio of two the stages load each other, the slowest pole sits at 3.7 ns and a step needs
18 ns to settle to 1 %, against one detector decision every 8 ns in the quadrature loop. The ripple
target (0.2 mV peak to peak differential at ff_cold, where R and C are both 15 % low) fixes the product
of the three time constants, so we could only cut the interaction. The stages now rise by three in
impedance (10 k, 30 k and 90 kohm into 130, 43 and 14.4 fF), which puts the slowest pole at 3.2 ns and
the 1 % settling at 17 ns at nominal R and C, 12 ns at ff_cold and 22 ns at ss_hot. That is still
slower than the loop's decision interval, so the successive approximation can misjudge a bit whose
new value lands within about a tenth of the previous step. The tracking that follows the search
removes such an error one fine step at a time.
