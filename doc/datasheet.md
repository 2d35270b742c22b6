# thalweg-rx datasheet

thalweg-rx receives 8 GBd NRZ over a board trace or a metre of twinax and decides every bit in its
own logic. The analog slice is termination, a one-stage CTLE, four time-interleaved 3-bit flash
slices at 2 GS/s each, and a clock path whose two quadrature buffers are tuned by switched
capacitors. This release is pre-layout on the ASAP7 predictive kit. Every figure below says whether
it comes from the schematic (ngspice on the hand-written transistor netlists, with junction areas
and 0.15 fF wire loads on every net) or from the model, and names the run that made it. Devices
are nominal in every figure of this release, so an offset is given at code zero only. Offsets after
trim come with the trim routine and the mismatch draw.

## Operating conditions

| Corner | Process | Supply | Temperature | R and C spread |
|---|---|---|---|---|
| tt | typical | 0.700 V | 25 °C | nominal |
| ss_hot | slow | 0.665 V | 125 °C | +15 % |
| ff_cold | fast | 0.735 V | −40 °C | −15 % |

The kit's models show no temperature inversion at 0.665 V, so the slow corner is hot.

## Lane

The whole lane on transistors carries PRBS7 through the long channel (without its lossless bulk
delay) at each corner. The comparator outputs go through the RTL in Icarus, and the equalizer's
decisions are compared with the sent bits at the one latency that matches. Schematic, from the
sign-off run in `.ci/run` on a clean clone (bench `lane`), with nominal devices, trim and CTLE offset
codes at zero, quadrature codes at mid range, no bench I/Q skew, and the long-mode presets that
`model/presets.py` found at tt (pre −2, main 16, post 0, DFE 0).

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Bit errors | 0 | 0 | 0 | 0 |
| Bits compared | 143 | 143 | 143 | at least 127 |
| Eye height at the comparator inputs | 207 mV | 215 mV | 210 mV | |
| Main cursor at the hold node (pulse response) | 142.9 mV | 137.9 mV | 130.8 mV | 100 mV ± 25 % planned |
| Sampling phase after the pulse's bit start | 642.5 ps | 647.5 ps | 624.5 ps | |
| Bench clock to slice 0 switch opening | 57.5 ps | 80.5 ps | 42.6 ps | |
| Analog energy, clock buffers included | 0.317 pJ/bit | 0.279 pJ/bit | 0.376 pJ/bit | 1.5 pJ/bit at tt |

The eye height is the least gap between held ones and zeros that follow the same bit. At 143 bits
the run proves no low error rate, and the transient has no device noise.

![Held samples at the comparator inputs, tt](plots/lane_eye_tt.png)

## Channels

The channels are the project's own RLGC ladders with skin and dielectric branches, generated from
one element table in `channel/elements.py`. No compliance with a standard is claimed.

| Channel | Make-up | Loss at 4 GHz | Loss at DC | Bulk delay |
|---|---|---|---|---|
| short | 10 cm FR4 stripline and a 6 mm package | 6.00 dB | 0.15 dB | 547 ps |
| long | 5 cm trace, 1 m of 30 AWG twinax, 10 cm trace and package | 14.00 dB | 0.23 dB | 4801 ps |

Schematic, `python3 -m benches.blocks.channel_loss` (ngspice AC, 50 Ω a side). The corner does not
bear on the channels. The ladder's pulse response agrees with an inverse FFT of its S21 within
0.26 % of the peak (long) and 0.07 % (short), from `tests/test_channel.py`.

![Channel loss](plots/channel_loss.png)

## Front end

Schematic, from `python3 -m benches.blocks.ctle`, `benches.blocks.ladder` and
`benches.blocks.return_loss`, each run once at every corner.

| Figure | tt | ss_hot | ff_cold | Budget |
|---|---|---|---|---|
| Return loss, worst from 10 MHz to 4 GHz | 17.66 dB | 15.27 dB | 17.70 dB | at least 12 dB |
| CTLE DC gain, high and low boost | 0.73, 1.04 | 0.72, 0.96 | 0.73, 1.10 | 0.5 to 1.2 |
| Peaking at 4 GHz, high boost | 10.1 dB | 8.2 dB | 10.9 dB | 8 to 11 dB |
| Peaking at 4 GHz, low boost | 4.7 dB | 4.6 dB | 3.8 dB | 3 to 5 dB |
| 1 dB linear range, high and low boost | 631, 481 mVppd | 509, 411 mVppd | 698, 503 mVppd | at least 350 mVppd |
| Output common mode | 0.462 V | 0.431 V | 0.486 V | 0.42 to 0.50 V |
| CTLE and bias power | 1.31 mW | 1.07 mW | 1.69 mW | 1.3 mW at tt |
| Offset DAC step | 2.97 mV | 2.87 mV | 3.14 mV | about 3 mV |
| Offset DAC range | ±44.5 mV | ±42.9 mV | ±47.1 mV | at least ±40 mV |
| Ladder center minus CTLE output common mode | 0.2 mV | 0.6 mV | 0.1 mV | at most 10 mV |
| Ladder tap spacing | 20.0 mV | 19.6 mV | 20.9 mV | 20 mV |
| Ladder, replica and divider power | 0.168 mW | 0.135 mW | 0.217 mW | 0.2 mW at tt |

The CTLE's own offset, drawn 40 times with 10 mV sigma a device in `benches.blocks.ctle`, is 24.6,
21.0 and 27.3 mV sigma at high boost (tt, ss_hot, ff_cold), so the ±40 mV DAC covers 88 to 95 % of
draws. The bias takes about 18 of its 23 µA from a resistor to the supply and about 5 µA from its
constant-gm core, because the core alone let the CTLE output common mode spread from 0.435 to
0.576 V. The CTLE gain stays a resistor ratio (0.72 to 0.73 at high boost over corners), but the
reference is no longer purely constant-gm.

## Sampler

Schematic. Comparator figures from `python3 -m benches.blocks.strongarm` with one comparator behind
its own track-and-hold and a 1.5 kΩ source, and T/H figures from `benches.blocks.track_hold` with
seven comparator loads.

| Figure | tt | ss_hot | ff_cold | Budget |
|---|---|---|---|---|
| Delay at 1 mV, clock to SR latch output | 96.6 ps | 136.5 ps | 65.6 ps | 150 ps at ss_hot |
| Largest trim step | 2.86 mV | 2.93 mV | 2.47 mV | at most 3 mV |
| Trim range, each sign | ±84.5 mV | ±85.7 mV | ±72.1 mV | at least ±75 mV |
| Offset at code zero, nominal devices | −0.04 mV | 0.00 mV | 0.00 mV | |
| Reference-pair to signal-pair gain at 120 mV | 0.963 | 0.977 | 0.946 | |
| Energy a decision | 10.2 fJ | 10.2 fJ | 10.2 fJ | 16 fJ |
| T/H tracking bandwidth | 5.85 GHz | 4.28 GHz | 8.05 GHz | above 4 GHz |
| T/H settling error at 125 ps | 1.7 % | 5.1 % | 0.34 % | |
| T/H differential pedestal at ±50 mV | ∓1.5 mV | ∓0.8 mV | ∓2.9 mV | |
| Kickback peak at the hold node | 1.97 mV | 1.69 mV | 1.90 mV | |
| kT/C noise, differential | 0.83 mV rms | 0.90 mV rms | 0.78 mV rms | |

## Clock path

Each quadrature buffer has two tuned nodes in series on each side with identical banks, so every
edge falls on one tuned node and rises on the other, and rise and fall tune alike. A fine code F
drives the I buffer with F and the Q buffer with 63 − F. Schematic, from
`python3 -m benches.blocks.qbuf` (clock buffers loaded by capacitors of 1.5, 1.5 and 10.5 fF) and
`benches.blocks.clkbuf` (real track-and-hold and seven comparators), worst of the rising and falling
edges.

| Figure | tt | ss_hot | ff_cold | Budget |
|---|---|---|---|---|
| Relative fine step, worst | 0.297 ps | 0.481 ps | 0.190 ps | at most 0.5 ps at ss_hot |
| Fine range | 16.6 ps | 26.3 ps | 10.8 ps | |
| Coarse step over fine range, worst | 0.401 | 0.407 | 0.393 | at most 0.45 |
| Total relative range, each way | 32.9 ps | 51.0 ps | 21.8 ps | at least 20 ps at ff_cold, 24 ps planned |
| Rise and fall tuning mismatch, fine and total | 1.2, 1.1 % | 1.9, 2.3 % | 0.5, 0.6 % | at most 5 % |
| I duty error | 0.09 ps | 0.15 ps | 0.11 ps | 0.5 ps with Ib |
| Power a quadrature buffer | 222 µW | 214 µW | 237 µW | |
| CKIN to CK fall (clkbuf) | 19.7 ps | 27.7 ps | 14.5 ps | |
| CK fall to CKCMP rise | 28.1 ps | 38.1 ps | 21.8 ps | |
| CKB rise after CK fall | 1.81 ps | 2.55 ps | 1.32 ps | |
| HOLD = 1, CK peak | 13.6 mV | 11.7 mV | 17.1 mV | |

The mismatch is the difference between the rise and fall corrections over their mean. The ff_cold
qbuf figures come from the bench before it held multi-bit code changes for a second period. The
clkbuf run at ff_cold reached an operating point with its real loads only after it took the lane
decks' 1 Gohm node shunt, so its ff_cold column comes from that later run.

## Budgets not met

| Budget | Figure | Status |
|---|---|---|
| Main cursor at the hold node, long channel, 100 mV ± 25 % | 130.8 to 142.9 mV over corners | over; many samples land beyond the +120 mV threshold, yet the lane closes at every corner |
| Comparator trim range ±75 mV at every corner | ±72.1 mV at ff_cold | short by 3 mV; raising the trim capacitors 4 % would reach it with a 3.06 mV step at ss_hot, not run yet |
| T/H bandwidth well above 4 GHz | 4.28 GHz at ss_hot | marginal; the CTLE's output resistance dominates |
| Constant-gm bias | mostly supply-referenced | see the front-end section |
| Total tuning range ±24 ps planned at ff_cold | ±21.8 ps | meets the ±20 ps budget with 1.8 ps to spare |

These are plan budgets, not rows of the specification. Each stays listed in `signoff/pending` as a
project row until it is met.

## Simulation cost

The whole `.ci/run` on a clean clone took 34 to 37 minutes on 8 cores in two runs, of which the
specification check took 1677 to 1866 s with the three lane runs side by side. A lane run at one corner is a pulse-response run
of the front end, an idle run of the clock path and the 23 ns PRBS transient of the whole lane,
about 30 CPU-minutes together (1793, 1761 and 1858 CPU-seconds at tt, ss_hot and ff_cold in the
second run). Each lane run records its CPU seconds, ngspice and Icarus included,
in `lane_summary.json` in its run folder.
