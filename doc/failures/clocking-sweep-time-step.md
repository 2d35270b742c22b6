# Clocking: quadrature sweep tables at a 2 ps step at ff_cold

The first complete run of the quadrature generator sweep (`python3 -m benches.quad_sweep`, schematic,
fixed-seed mismatch, all three corners at wire scales 1 and 2) ran every transistor deck at a 2 ps
time step, as the quad bench's deck does, for 2448 CPU-s. At tt and ss_hot, wire scale 1, its
sampled-edge tables agreed with the 1 ps tables of the model bench (`benches.model_figures`, stage
`clock_path`) within 0.03 ps on the fine curve, 0.07 ps on the coarse cells and 0.03 ps on the path
skews. At ff_cold they did not. We reran the ff_cold decks at 1 ps with the same code
(`benches.quad_sweep` functions with the step set to 1 ps, wire scale 1, 737 CPU-s), which gave the
model bench's table within 0.001 ps, and compared.

| Figure at ff_cold, wire scale 1 | 2 ps step | 1 ps step |
|---|---|---|
| Fit residual of the fine curve | 0.161 ps | 0.035 ps |
| Fine curve, worst difference | 0.195 ps | |
| Static skew of slices 1, 2, 3 | −0.143, +0.100, −0.144 ps | −0.286, +0.098, −0.226 ps |
| Detector null | +0.033 ps | −0.038 ps |
| Detector gain | 6.252 mV/ps | 6.251 mV/ps |

The decks differ only in the step. ff_cold has the fastest clock edges, and a 2 ps step leaves few
points on each edge for the interpolated mid-rail crossing. The gain does not move because both
detector points shift alike.

The sweep now runs ff_cold at 1 ps and keeps 2 ps at tt and ss_hot. The first run's figures are not
used.
