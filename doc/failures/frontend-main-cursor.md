# Front end: main cursor too large in both modes

With the first CTLE the pulse response at the hold node peaked at 145.0 mV in long mode (long channel, high boost) and 196.7 mV in short mode (short channel, low boost), both at tt from `benches.frontend_pulse.pulse_response` (schematic). The flash tops out at 120 mV, so long mode clipped its held ones and short mode clipped nearly every sample. The degeneration had been set for a DC gain of 0.73 at high boost and a low-boost shunt brought the gain back to about 1.0, so short mode had the larger gain on the smaller loss.

We dropped the low-boost shunt and let one degeneration resistor set the DC gain at both boosts. The high boost then only adds capacitance. The resistor and both capacitances were scaled together to keep the zeros, so the peaking stays where the channels need it.

| Attempt | Rdegen, Cdegen, Cboost a side | Long mode | Short mode | Note |
|---|---|---|---|---|
| 1 | 1000 Ω, 70 fF, 260 fF | 88.0 mV at tt | 99.4 mV at tt | long mode low |
| 2 | 900 Ω, 75 fF, 300 fF | 94.6 mV at tt | | low-boost peaking 3.4 dB at ff_cold into 30 fF, about 2.9 dB with the slice load |
| 3 | 900 Ω, 90 fF, 290 fF | 96.7 mV at tt | 112.2 mV at tt | short mode would come close to 125 mV at ss_hot |
| 4 | 950 Ω, 85 fF, 300 fF | 95.9 mV at tt, 80.0 mV at ff_cold | 108.1, 117.6 and 91.6 mV at tt, ss_hot and ff_cold | long mode only 5 mV inside the budget at ff_cold |
| 5 | 950 Ω, 85 fF, 400 fF | 104.6, 107.6 and 88.4 mV at tt, ss_hot and ff_cold | unchanged | kept |

Each figure is the peak of one pulse-response run at the corner named. Peaking in the note column comes from `run_ac` of `benches.blocks.ctle` with the 30 fF placeholder load. The larger boost capacitors of attempt 5 raise only the high-boost response, because at low boost each one hangs from its source node in series with its open switch. The kept design's figures at every corner are in the datasheet's front-end section.
