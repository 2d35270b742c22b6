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
transistor netlists with junction areas and 0.15 fF wire loads, with every device's threshold shifted
by its fixed-seed mismatch draw (10 mV sigma) unless a row says nominal. "Model" means the link
model in `model/`, built from block runs at the same corner.

| Figure | tt | ss_hot | ff_cold | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 through the long channel, bit errors | 0 | 0 | 0 | 0 | schematic, bench `lane` |
| Bits compared after the equalizer | 127 | 127 | 127 | at least 127 | schematic, bench `lane` |
| Eye height at the comparator inputs, long mode | 206.6 mV | 206.5 mV | 169.9 mV | | schematic, bench `lane` |
| Model against transistors, eye height | 0.5 % | 2.0 % | 1.7 % | at most 20 % | model and schematic, bench `lane` |
| Analog energy, long mode, clock buffers and detector included | 0.376 pJ/bit | 0.320 pJ/bit | 0.461 pJ/bit | 1.5 pJ/bit at tt | schematic, bench `lane` |
| PRBS7 through the short channel at low boost, bit errors in bits compared | 0 in 127 | 0 in 127 | 0 in 127 | 0 in at least 127 | schematic, bench `lane` |
| Eye height at the comparator inputs, short mode, and model against transistors | 228.8 mV, 0.1 % | 242.1 mV, 1.0 % | 190.9 mV, 2.8 % | at most 20 % | schematic, bench `lane` |
| Estimated BER, long channel, worse of PRBS7 and PRBS15 on the whole pulse | 1.6e-392 | 1.5e-300 | 2.2e-286 | 1e-12 | model, bench `model` |
| Worst-case eye at the comparator inputs, long and short mode | 143.6, 201.6 mV | 139.8, 212.7 mV | 112.8, 162.0 mV | | model, bench `model` |
| Estimated BER, short channel, worse of PRBS7 and PRBS15 on the whole pulse | 3.2e-567 | 1.0e-638 | 7.5e-359 | 1e-12 | model, bench `model` |
| Training time from reset, long and short mode | 5.91, 5.91 µs | 5.91, 5.91 µs | 5.96, 5.96 µs | 200 µs | RTL in Icarus against the model, bench `model` |
| Comparator offset, worst of 28, before and after trim | 42.2, 3.2 mV | 55.4, 4.8 mV | 41.9, 3.9 mV | 12 mV after trim | schematic, bench `offset` |
| Detector comparator offset alone, before and after trim | +0.5, −0.5 mV | +0.5, +2.5 mV | +0.5, −1.5 mV | | schematic, bench `offset` |
| Detector comparator with its followers, trim code and offset after trim | +8, −0.59 mV (−0.10 ps) | +7, −1.37 mV (−0.24 ps) | +9, −0.19 mV (−0.03 ps) | | schematic, bench `quad` |
| Quadrature error after calibration, bench skew −8 and +8 ps | 0.49, 0.48 ps | 0.77, 1.04 ps | 0.30, 0.34 ps | 3 ps, 1.5 ps stretch | schematic, bench `quad` |
| CTLE offset before and after trim (high boost) | −6.81, −2.16 mV | −8.48, −0.06 mV | −4.74, +0.29 mV | 3 mV after trim (plan) | schematic, bench `offset` |
| Differential return loss, 10 MHz to 4 GHz | 17.77 dB | 15.30 dB | 17.83 dB | at least 12 dB | schematic, bench `return_loss` |
| Comparator delay at 1 mV, largest trim step, trim range (nominal devices) | 98.6 ps, 2.86 mV, ±89.2 mV | 143.1 ps, 2.93 mV, ±90.5 mV | 66.6 ps, 2.39 mV, ±76.4 mV | 150 ps, 3 mV, ±75 mV | schematic, bench `strongarm` |
| Detector comparator delay at 1 mV at its own input common mode, and that common mode's distance from the data comparators' (nominal devices) | 99.6 ps, 3.8 mV | 144.5 ps, 6.1 mV | 67.6 ps, 4.0 mV | 150 ps, 30 mV | schematic, bench `detector_comparator` |
| Logic bench, failed checks and unknown outputs after reset | 0, 0 | | | 0, 0 | RTL in Icarus on each corner's measured block figures, bench `logic` |
| Routed logic: worst setup and hold slack at the slow and fast corners with a 5 % derate, route violations | 53.52 ps, 18.58 ps, 0 | | | at least 0, at least 0, 0 | OpenROAD flow, bench `flow` |
| Globally routed logic: overflow, worst setup and hold slack at both corners on the global route's parasitics | 0, 15.06 ps, 17.63 ps | | | 0, at least 0, at least 0 | OpenROAD flow to global routing, bench `layout` |
| Channel loss at 4 GHz, long and short | 14.00, 6.00 dB | | | 14 ± 0.5, 6 ± 0.5 dB | schematic, `benches.blocks.channel_loss` |

Every figure of the table, except the channel loss, comes from the sign-off run of `.ci/run` on a
clean clone of commit f9963c8 on 8 cores. It runs `python3 -m benches.run_lane`, `benches.offset`,
`benches.quad`, `benches.blocks.return_loss`, `benches.blocks.strongarm` and
`benches.blocks.detector_comparator` at each corner (and the quad bench at each skew), and
`benches/run_logic.py`, `benches.flow` and `benches.layout` once. Every bench runs every deck its
figures come from, and none takes a result from another. The lane runs both modes with the codes
that the logic found on the model, with the bench's I/Q skew at +8 ps (tt, ff_cold) and −8 ps
(ss_hot), as two transient decks side by side, one a mode, each comparing bits 44 to 170 of the
sequence. A run of 127 bits proves no low error rate, and ngspice's devices make no noise in a
transient, so the error rate is the model's estimate, with 1 ps rms random jitter and 2 mV rms
input-referred noise, over the whole pulse and the worse of PRBS7 and PRBS15. At the slow, cold
crossing ss_cold, `make quad-ss-cold` (schematic, two single runs outside the sign-off with the quad
bench of f3e67a5) gave 1.28 and 0.58 ps of quadrature error at −8 and +8 ps.

That run ended SIGNOFF PASS after 85.9 minutes: every row met at every corner and skew, the flow's
three rows and the layout bench's three rows among them, and all five planted faults caught (two in
the logic, one in the CTLE, one in the comparator's trim bank and one in the logic's routing
configuration, as the datasheet's section on planted faults describes). It took 616.0 CPU-minutes on
a machine that takes about 1.54 times the CPU of the earlier runs' machine for the same decks. That
is about 1.14 times what the same benches would take here without the flow and the layout bench and
its fault (an estimate carried over from the run of a0abc22 by that factor), against a budget of 0.8
times, so that budget stays in `signoff/pending` with the other plan budgets and CPU budgets still
missed. Every ngspice run and every flow stage waits for a simulator slot, at most one a core on the
machine (`simulation/slots.py`). The logic goes through the kit's stock OpenROAD flow with
`make flow` (`python3 -m benches.flow`) and through global routing alone with `make layout`. The
flow's own `make lvs` fails as installed, and the flow bench's netlist check stands in for it. The
datasheet's eye, bathtub and training plots come from the run folders of the clean-clone sign-off run
of afc9766, whose lane figures agree with these within 1 mV. Block figures at every corner are in
[doc/datasheet.md](doc/datasheet.md), and the logic is described in [doc/logic.md](doc/logic.md).

## Doubled wire loads

No analog block is drawn on ASAP7, so every net carries an estimated wire load of 0.15 fF, scaled
with the capacitors' spread, and no extraction stands behind it. Doubling every one of those loads
(`wire_scale = 2`) stands in for routes longer than estimated and for the via and coupling
capacitance that extraction would add. It does not stand in for wire resistance, for coupling
between signals or for supply drop. `make wire-load` runs the quad, offset and model benches at each
corner and the whole lane at tt with doubled loads, and `make quad-sweep` runs the quadrature
generator alone at both wire scales. Every specification figure holds at both scales:

| Figure | Largest move when the wire loads double |
|---|---|
| Quadrature error after calibration | −0.43 to +0.32 ps, worst 1.09 ps (ss_hot, −8 ps) |
| Detector null (generator sweep) | +0.05 to +0.12 ps |
| Comparator offset after trim, worst of 28 | up to +1.0 mV, worst 4.9 mV (ff_cold) |
| Comparator trim range toward the needed sign | −7 to −12 mV, least 56 mV (ff_cold) |
| CTLE offset before and after trim | none |
| Model eye height, long channel | −3.6 mV (ss_hot) |
| Model phase margin at 1e-12 | ±2 ps |
| Lane at tt, errors and eye | 0 errors of 143 bits, eye −1.3 mV, energy +0.008 pJ/bit |

The tables with every corner, skew and code are in the datasheet's section on doubled wire loads.

## How the lane trains

The logic trains the lane from reset in six steps, each with a status code and a time-out:
comparator trim with HOLD parking the T/H, detector comparator trim, CTLE offset trim at the new
mode's boost with the partner idle, quadrature acquisition, mode presets, and a PRBS7 check of 1024
bits with the partner sending PRBS7. The lane bench at each corner first measures the blocks with
the fixed-seed mismatch (every comparator's offset by a servo, the detector, the CTLE offset and DAC
bits, the quadrature buffers' sampled-edge delay, the pulse responses and the T/H carry), builds
the model from them, runs the logic's whole training from reset in Icarus against the model, and
then runs the transistor lane with the same mismatch and every code that the logic found. The lane's
transient is one deck a mode, both modes side by side. A deck sends the PRBS7 sequence from the
bits that the channel's memory needs ahead of its compared bits, the logic's pipeline is filled with
the sequence before them in the replay, and it compares every position of the sequence once (127 bits). There is
no CDR. The bench aligns its clocks to the eye center that the pulse response and the clock path's
delay give, as a CDR would.

The lane decks set `.option rshunt=1e9`, a 1 Gohm shunt from every node to ground, because the
operating point of the whole lane does not converge at ff_cold without it, and `.option klu`, which
`python3 -m benches.klu_check` showed to give the same edges (within 0.005 ps) and held values
(within 0.0001 mV) as the default solver in 381 CPU-s against 486 on a 6 ns lane deck at tt.
KLU's operating point can fail on a mismatch seed where the default solver's converges (the T/H
carry deck at ff_cold on seeds `thalweg-rx-3` and `thalweg-rx-8`), so a deck whose operating point
fails under KLU runs again from the default solver's operating point, and `make model-seeds` runs the
model bench on five seeds at every corner (see the datasheet's section on other mismatch seeds). The
lane's PRBS decks take a maximum step of 4 ps, and every other deck 3 ps.

Both modes' equalizer presets are a plain slicer. At tt the cursors beside the main one are under
4 mV in long mode and under 6 mV in short mode, against a code step of 40 mV, so no FFE tap or DFE
threshold can move a decision on either specified channel (see the datasheet's channel modes).

## Bringing up the lane

Two commands do all set-up on a fresh machine (Debian packages for a missing tool, then
`requirements.txt`) and run the work:

```
make lane CORNER=tt     # block figures, training on the model, then the whole lane on transistors
make test               # the project's own tests, one process a core (TEST_JOBS=2 for two)
```

The line must be AC coupled through blocking capacitors on the board, because the termination
sets the pads' common mode itself.

After training, read STATUS (address 0x01). 0x17 means trained and passed. The step is in bits 3..0
and the result in bits 7..4 (1 passed, 2 time-out, 3 calibration failure, 4 partner time-out, 5
check failed). The codes that training found are in OFFSETS (0x03), QUADRATURE (0x04) and TRIM
(0x20 + 7k + j), the check's counts in CHECK_BITS and CHECK_ERRORS (0x05, 0x06), and the training
time in TRAIN_TIME (0x07). Writing bit 0 of CONTROL (0x00) switches to short mode and retrains from
the CTLE offset step, and a mode written during the comparator or detector trim waits for that step.
Writing bit 4 of CONTROL retrains from the comparator trim at any time. The register map, with every
register's value after reset, is in [doc/logic.md](doc/logic.md).

The sign-off is `signoff run signoff/thalweg.toml`. The project needs the `signoff` tool on the
PATH, the ASAP7 kit under `$PDK_ROOT`, ngspice 45 with OSDI, Icarus Verilog and cocotb (from
`requirements.txt`). Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list. `.ci/run` runs the tests and then the whole
sign-off, and prints the pending list.

Other targets: `make model`, `make offset` and `make logic` run those benches alone,
`make blocks CORNER=ss_hot` runs the block characterizations at a corner, `make crossed` runs them
at the crossings of the corners (slow and cold, fast and hot at 0.665 V, each process with the
passives at the other end of their spread), `make duty` runs the 40-seed duty spread of the clock
path, `make logic-figures` rewrites the logic bench's measured block figures, `make quad CORNER=ff_cold SKEW_PS=8` runs the quad bench, `make quad-ss-cold` runs it at the slow and cold crossing at both skews, `make presets` recomputes both
modes' equalizer presets at tt, `make plots LANE_RUN=build/runs/tt` redraws the datasheet's eye,
bathtub and training plots from a lane run's folder, `make touchstone` writes both channels' S-parameters into
`build/touchstone/`, `make klu-check` repeats the solver comparison, `make model-seeds` runs the model bench on five mismatch seeds at three corners, `make flow` takes the logic through
OpenROAD-flow-scripts on asap7 (about 20 minutes on 3 cores), `make layout` takes it through global routing
only, and `make flow-plot` draws the routed logic from the flow's run.

## Tree

| Folder | Contents |
|---|---|
| `lane/` | one leaf cell a file, `slice.sp` and `lane.sp` (written by `lane/levels.py`) |
| `channel/` | element table, generator and generated RLGC ladders of the short and long channels |
| `rtl/` | SystemVerilog logic: capture, deserializer, equalizer, PRBS7, trim_fsm, quad_loop, train_seq, regs and the top thalweg_logic |
| `flow/` | OpenROAD-flow-scripts configuration, constraints (SDC) and hooks of the logic's flow on asap7 |
| `benches/` | the lane, model, offset, quad and logic benches, block runs, the offset servo, the replay bench of the logic |
| `model/` | block figures, the bit-by-bit link model and its BER, equalizer arithmetic and presets |
| `simulation/` | ngspice runner, corners and their crossings, the fixed-seed mismatch generator |
| `sizing/` | gm/ID and delay sweeps that set the cells' sizes |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table, failure notes and plots |
