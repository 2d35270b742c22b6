# thalweg-rx

thalweg-rx is a receiver slice for accelerator-to-accelerator links on a board or a short cable.
It takes 8 GBd NRZ from the pads, equalizes it with a one-stage CTLE, samples it with a four-way
time-interleaved 3-bit flash ADC (2 GS/s a slice) and decides every bit in SystemVerilog logic with
a 3-tap FFE and one loop-unrolled DFE tap. It is a pre-layout design on the ASAP7 predictive kit at
0.70 V ±5 % from −40 to 125 °C, with ideal resistors and capacitors that spread ±15 % over corners.

What sets it apart is the sampling clock. The bench's 2 GHz I and Q clocks may be up to ±8 ps off
quadrature. Two CMOS buffers take them, and switched capacitors at their tuned nodes move in
opposite directions until I and Q sit 90° apart: the load-tuned quadrature buffer of optical CDRs
(Brasca, *5GHz CMOS Resonant Clock Buffer with Quadrature Generation*, chapter 4) without the
inductor. A 6-bit fine bank and eight coarse cells sit in each buffer.

```
 PADP/PADN - rx_term - ctle --+-- track_hold - 7 x strongarm --+  slice 0 (I)
 200 fF each   2 x 50 ohm      +-- slice 1 (Q)                   +-- 28 bits at 2 GHz -- logic: capture,
                               +-- slice 2 (Ib)                  |     deserializer, FFE, DFE, PRBS check
                               +-- slice 3 (Qb)   ref_ladder ----+     (string hung from a CTLE replica)
 CKI/CKQ -- qbuf I, qbuf Q -- 4 x clkbuf -- T/H and comparator clocks
```

## Results

Figures come from the runs named beside them. "Schematic" means ngspice on the hand-written
transistor netlists with junction areas and 0.15 fF wire loads, with nominal devices.

| Figure | tt | ss_hot | ff_cold | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 through the long channel, bit errors | 0 | 0 | 0 | 0 | schematic, bench `lane` |
| Bits compared after the equalizer | 143 | 143 | 143 | at least 127 | schematic, bench `lane` |
| Eye height at the comparator inputs | 207 mV | 215 mV | 210 mV | | schematic, bench `lane` |
| Analog energy, long mode, clock buffers included | 0.317 pJ/bit | 0.279 pJ/bit | 0.376 pJ/bit | 1.5 pJ/bit at tt | schematic, bench `lane` |
| Differential return loss, 10 MHz to 4 GHz | 17.66 dB | 15.27 dB | 17.70 dB | at least 12 dB | schematic, bench `return_loss` |
| Channel loss at 4 GHz, long and short | 14.00, 6.00 dB | | | 14 ± 0.5, 6 ± 0.5 dB | schematic, `benches.blocks.channel_loss` |

The lane and return-loss figures come from the sign-off run in `.ci/run` on a clean clone, with the
long-mode presets (pre −2, main 16, post 0, DFE 0). A run of 143 bits proves no low error rate, and
ngspice's devices make no noise in a transient. The estimated BER comes with the link model, which
is not built yet. The eye at the comparator inputs at tt is plotted in
[doc/plots/lane_eye_tt.png](doc/plots/lane_eye_tt.png).

Block figures at every corner are in [doc/datasheet.md](doc/datasheet.md).

## The first lane and what it leaves out

The lane bench runs the whole slice on transistors, from the bench transmitter through the long
channel to the comparators, and runs the comparator outputs through the real RTL in Icarus. In this
first lane:

- every device is nominal (no mismatch is drawn yet);
- every comparator trim code and the CTLE offset code are zero;
- the quadrature buffers sit at mid range (fine code 32, so I on 32 and Q on 31, four coarse cells
  on in each) and the bench's I and Q clocks are exactly in quadrature;
- there is no CDR. The bench aligns its clocks to the eye center that the front end's pulse
  response and the clock path's delay give at that corner, as a CDR would;
- the equalizer uses the long-mode presets that `model/presets.py` found at tt.

Each of these stands in `signoff/pending` until the training logic, the quadrature loop and the
mismatch draw replace it. Training, the link model, the quadrature detector and the logic's flow are
not built yet.

The lane decks set `.option rshunt=1e9`, a 1 Gohm shunt from every node to ground, because the
operating point of the whole lane does not converge at ff_cold without it. Each run takes about
30 CPU-minutes a corner, most of it in the 2,600 transistors of the lane's transient.

## Running it

Two commands do all set-up on a fresh machine (Debian packages for a missing tool, then
`requirements.txt`) and run the work:

```
make lane CORNER=tt     # the whole lane on transistors, PRBS7 through the long channel
make test               # the project's own tests
```

The sign-off is `signoff run signoff/thalweg.toml`. The project needs the `signoff` tool on the
PATH, the ASAP7 kit under `$PDK_ROOT`, ngspice 45 with OSDI, and Icarus Verilog. Only a last line of
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.
`.ci/run` runs the tests and then the whole sign-off.

Other targets: `make blocks CORNER=ss_hot` runs the block characterizations at a corner,
`make presets` recomputes the long-mode equalizer presets at tt, and `make lane-behavioural` runs
the lane with behavioural stand-ins for the cells, which was the first closure of the bench.

## Tree

| Folder | Contents |
|---|---|
| `lane/` | one leaf cell a file, `slice.sp` and `lane.sp` (written by `lane/levels.py`), behavioural stand-ins |
| `channel/` | element table, generator and generated RLGC ladders of the short and long channels |
| `rtl/` | SystemVerilog data path: capture, deserializer, equalizer, PRBS7 |
| `benches/` | the lane bench, the return-loss deck, block runs, the replay bench of the logic |
| `model/` | equalizer arithmetic and the presets from the pulse response |
| `sizing/` | gm/ID and delay sweeps that set the cells' sizes |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table, failure notes and plots |
