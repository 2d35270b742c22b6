# Model stage over its CPU budget

The model stage runs in the model bench, in the lane bench and three times more in the model row's
fault check, so it was the largest repeated cost of the sign-off. In the clean-clone sign-off run of
24b8377 it took 1312 to 1369 CPU-s in the model bench and 1516 to 1544 in the lane bench, against a
budget of 1000 a corner.

The lane bench runs the same code, decks and netlist in its model stage as the model bench. Its
15 % more CPU comes from the load it ran under, not from more work. The two detector common-mode
decks of the servo, the only ones that print their own analysis time, were the same deck in both
benches and took 45 and 76 s in the model bench against 98 and 174 s in the lane bench, and 46 s for
both in the detector comparator bench of the same run. On this machine a deck's CPU seconds grow
with the number of busy cores, by up to two times at the sign-off's load, so every figure below
names its load.

Each change was tried on recorded waveforms or one deck at a time before it went into the stage,
and kept only where it left the figures within their resolution.

| Change | Stage | Evidence | Kept |
|---|---|---|---|
| The servo's detector common mode from the averager deck alone (one detector, 12 ns), without the two-detector level-shift deck | servo set | 20 CPU-s against 46 to 121 s for the two decks; the common mode came out 2.5 mV lower at ss_hot, and the detector comparator's offset stayed at +0.5 mV | yes |
| Fine code 31 and coarse cells 2 and 6 left out of the sampled-edge schedule (10 settings of 13) | sampled-edge tables | tables rebuilt from the sign-off waveforms moved by at most 0.011 ps (fine) and 0.068 ps (coarse, ss_hot) | yes |
| The sampled-edge deck at a 2 ps step at tt and ss_hot | sampled-edge tables | the quadrature sweep's comparison, within 0.03 ps (0.07 ps on the coarse cells) | yes |
| Ideal-clock detector runs of 20 ns instead of 30 | detector gain and null | the sign-off waveforms cut at 20 ns gave the gain within 0.3 % and the ideal null within 0.035 ps at three corners; 16 ns left the fit at its grid's edge | yes |
| Four idle UI before the pulse's bit instead of eight | pulses | 133 CPU-s for both modes at tt against 153 s for the earlier decks at a similar load; the pulse moved by 5e-5 mV | yes |
| T/H carry run of four periods instead of five | carry | the last sample the shares read is at 2.1 ns; shares and window unchanged | yes |
| Each band edge's normal tail taken once in the code probabilities | link model | the same figures to every digit, 3 CPU-s less a mode | yes |
| The link model's two modes in two processes | link model | wall time only | yes |
| Only the measured vectors kept in the servo, detector and sampled-edge decks | all three | one servo deck run twice, one run after the other, took 44 and 31 CPU-s, but in the whole stage the decks took 44 to 70 s with it against 45 to 62 s without, so that gain came from the load; the codes and figures are the same | yes |
| The transient pulse window cut to 12 or 14 UI | pulses | 14 UI moved the long-mode eye center at tt by 2 ps, and 12 UI moved ber_long at tt from 2.1e-392 to 7.6e-392 | no |
| The pulse deck at a 4.5 or 6 ps time step | pulses | 45 and 38 CPU-s for the long mode at tt against about 70 s at 3 ps, but the pulse moved by 0.5 and 1.9 mV | no |
| Each sampled-edge setting held one period instead of two | sampled-edge tables | slice 3's first edge after a change was 0.18 ps off, and slice 2's fell out of the window at ss_hot | no |
| The carry's kick one period earlier, in three periods | carry | 98 against 116 CPU-s at tt, with the carry share 1.7 % off; not tried at the other corners | no |

The runs of the whole stage, schematic with the fixed-seed mismatch. Apart from the sign-off, each is
`python3 -m benches.run_lane --model-only` alone beside other work on the machine.

| Run | Commit | Pools (stages, servo decks) | Load | CPU | Wall |
|---|---|---|---|---|---|
| Sign-off, tt, ss_hot, ff_cold | 24b8377 | 5, 4 | 8 to 30 | 1369, 1342, 1312 s | 8 to 12 min |
| Lane bench's model stage, datasheet run at tt | before 24b8377 | 2, 2 | 5 to 7 | 1614 s | about 11 min |
| First attempt, tt | 6e906ab | 2, 2 | about 6 | 1185 s | 9.4 min |
| Second attempt, tt and ss_hot | f988b76 | 3, 1 | about 7 | 1255, 1228 s | 8.4, 8.2 min |
| Third attempt, tt, ss_hot, ff_cold | 30b6566 | 3, 1 | 6 to 7 | 1239, 1392, 1489 s | 8.4, 9.5, 9.6 min |
| Third attempt, the lane bench's model stage at tt | 30b6566 | 3, 1 | about 6 | 1367 s | 9.3 min |
| Paired runs at tt, one after the other: before (f14eac3), then after (30b6566) | both | 3, 1 | about 5.5 | 1287 s, 1233 s | 8.2, 8.1 min |

By stage in the third attempt at tt: servo set 426 s, detector gain and null 229 s, sampled-edge
tables 138 s, pulses 142 s, T/H carry 143 s, CTLE 6 s, AC runs 26 s, training 46 s and the link
model 44 and 41 s side by side. Every code that the logic trained stayed the same at the three
corners, and ber_long moved from 2.1e-392 to 1.6e-392 at tt, from 1.52e-300 to 1.53e-300 at ss_hot
and from 2.4e-286 to 2.2e-286 at ff_cold, with the eye heights within 0.01 mV. The ss_hot and ff_cold
runs of the third attempt took more CPU than the sign-off's for less work, at a lower load, which
shows how far these figures move with the machine's other work.

The paired runs show how little of the saving reaches the total on this machine. By stage, before
and after: servo set 379 and 425 s, detector gain and null 241 and 238 s, sampled-edge tables 244
and 137 s, pulses 126 and 147 s, T/H carry 152 and 143 s, AC runs 23 and 28 s, training 43 and 41 s,
link model 72 and 68 s. Only the sampled-edge tables clearly moved. We then ran the two servo decks
of slice 2 and the two ideal-clock decks at +2 ps side by side, each before and after, four at
once: the servo decks took 37.4 and 37.3 CPU-s, so keeping only the measured vectors saves nothing,
and the 20 ns ideal-clock deck took 39.5 CPU-s against 44.8 s for 30 ns, far less than its length.
The servo set's 379 against 425 s is the machine's spread between two runs, not the change.

The budget of 1000 CPU-s is still missed at these loads. The servo set (about 430 to 480 s against 300)
and the detector's 12 ns clock-path run (about 150 s of the 229) are what is left. Neither can be
cut without moving its figures. The servo's windows and settling firings are set by the offsets
and trim ranges at the three corners (see the note on the servo decks' time step), and the clock-path run's null
is not settled at 12 ns (see the note on the detector null), so a shorter run would move it.
