# Model: the detector null is read before the averagers settle

The model takes the detector's null from one 12 ns run of the whole clock path at zero bench skew,
with the averagers started at the ideal-clock null and common mode. We read the averager input of
that run period by period from the waveforms of the clean-clone sign-off run of 24b8377 (schematic,
fixed-seed mismatch, `benches.blocks.quad_detector.path_null`). It is far from settled at 12 ns.

| Corner | Null at 6 ns | Null at 10 ns | Null at 12 ns (the figure) | Settled, fit over 4 to 12 ns |
|---|---|---|---|---|
| tt | +0.49 ps | +0.17 ps | +0.065 ps | −0.51 ps (pole 10.8 ns) |
| ss_hot | +0.38 ps | +0.23 ps | +0.130 ps | no fit, the means still turn |
| ff_cold | +0.38 ps | +0.06 ps | −0.007 ps | −0.10 ps (pole 3.6 ns) |

The averager input first swings away from its start by 5 to 6 mV within 4 ns and then comes back
with a pole of about 10 ns, so the run behaves like two poles and the last nanosecond still moves by
about 0.05 ps. The fast swing comes from the common mode. The real clock path's edges are slower
than the ideal clocks' 25 ps edges, so the XOR gates' common mode differs from the ideal-clock one
that the run starts from, and the averagers' mismatch turns its settling into a differential.

The figure is repeatable, since every run at a corner starts from the same state, but it can sit up
to about 0.6 ps from the settled null, against a fine step of 0.08 to 0.2 ps. A settled null would
move the trained fine code by one to several steps, so it was left as it is while the model stage
was made cheaper (see the note on the model stage's CPU). A run long enough to settle costs more than
the 150 CPU-s budget of the detector stage, so the path run would first need to start at the path's
own common mode and spacing error.
