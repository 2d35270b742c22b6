# thalweg-rx datasheet

thalweg-rx receives 8 GBd NRZ over a board trace or a metre of twinax and decides every bit in its
own logic. The analog slice is termination, a one-stage CTLE, four time-interleaved 3-bit flash
slices at 2 GS/s each, and a clock path whose two quadrature buffers are tuned by switched
capacitors until the bench's I and Q clocks sit 90° apart. The logic captures the 28 comparator
outputs, equalizes the codes with a 3-tap FFE and one DFE tap, and trains the whole lane from reset.
This release is pre-layout on the ASAP7 predictive kit.

Every figure below says whether it comes from the schematic (ngspice on the hand-written transistor
netlists, with junction areas and 0.15 fF wire loads on every net) or from the model, and names the
run that made it. A figure with mismatch has every device's threshold shifted by its own draw of
10 mV sigma, taken from the named seed thalweg-rx-1 and the device's instance path in the lane
(`simulation/mismatch.py`), so a device has the same shift in every bench that holds it. Block
characterizations without that note use nominal devices.

Unless a table names another run, the figures of the first sections come from the sign-off run of
`.ci/run` on a clean clone of commit f3e67a5. A second clean-clone sign-off run, of commit afc9766,
whose circuits, logic and model are those of f3e67a5, printed every one of those figures again, and
the eye, bathtub and training plots come from its run folders (`make plots`). Block characterizations further down that name
only their command were run once while the block was designed, outside the sign-off, and their logs
are not kept, so the commit of such a run is not recorded.

## Operating conditions

| Condition | Value |
|---|---|
| Line rate | 8 GBd NRZ, 125 ps a symbol |
| Supply | 0.70 V ± 5 % |
| Temperature | −40 to 125 °C |
| Transmitter | 0.45 Vppd into 100 Ω differential, 50 Ω a side, 25 ps edges |
| Line coupling | AC, through blocking capacitors on the board (10 nF in the benches). The termination biases each pad at 0.676 VDD. |
| Pad and ESD capacitance | 200 fF a pad |
| Sampling clocks | differential 2 GHz I and Q, up to ±8 ps off quadrature |
| Logic | 500 MHz word clock divided from CLKI in the logic, 16 symbols a word |
| Channels | short (10 cm trace and package, 6 dB at 4 GHz) and long (trace and 1 m of twinax, 14 dB at 4 GHz) |

The sign-off runs its benches at three corners. Resistors and capacitors are ideal and spread
±15 % with the corner.

| Corner | Process | Supply | Temperature | R and C spread |
|---|---|---|---|---|
| tt | typical | 0.700 V | 25 °C | nominal |
| ss_hot | slow | 0.665 V | 125 °C | +15 % |
| ff_cold | fast | 0.735 V | −40 °C | −15 % |

The kit's models show no temperature inversion at 0.665 V, so the slow corner is hot.

## Ports

### Analog lane

The lane is the subcircuit `lane` in `lane/lane.sp`. Its inputs from the logic are static levels
between VSS and VDD. Slice k (k = 0 to 3) samples on the falling edge of its T/H clock at k × 90°,
so slices 0 and 2 run on the I buffer and slices 1 and 3 on the Q buffer.

| Port | Direction | Function |
|---|---|---|
| PADP, PADN | in | line input, AC coupled, terminated by 2 × 50 Ω to a center tap at 0.676 VDD |
| CKIP, CKIN | in | differential 2 GHz I clock |
| CKQP, CKQN | in | differential 2 GHz Q clock |
| BOOST | in | 1 selects high CTLE boost (long mode), 0 low boost (short mode) |
| OFS5 .. OFS0 | in | CTLE offset DAC, OFS5 = 1 lowers OUTP − OUTN, OFS4 .. OFS0 the magnitude in steps of about 4 mV |
| FINEI5 .. FINEI0, FINEQ5 .. FINEQ0 | in | fine codes of the I and Q quadrature buffers, F and 63 − F |
| COARSEI7 .. COARSEI0, COARSEQ7 .. COARSEQ0 | in | coarse cells of each buffer, a thermometer code |
| HOLD | in | parks every T/H switch open while the comparator clocks run, for the comparator trim |
| CALk_j | in | ties the signal inputs of comparator j in slice k to its reference tap |
| TRIMk_j_5 .. TRIMk_j_0 | in | trim of comparator j in slice k, sign and magnitude, TRIM5 = 1 raises the threshold |
| DETCAL | in | opens the switches between the detector's averagers and its level shift and ties both followers to the averagers' common mode |
| DETFAST | in | selects the detector's fast averager, which the logic drives high until the quadrature loop tracks |
| DTRIM5 .. DTRIM0 | in | detector comparator trim, coded as TRIM |
| Dk_j | out | comparator j of slice k, high when the held input lies above threshold j (−120 to +120 mV in 40 mV steps) |
| DET | out | detector comparator, high when Q is late, on slice 0's comparator clock |
| VDD, VSS | supply | 0.70 V |

The logic's four clocks are the quadrature buffers' outputs, the nets CLKI, CLKQ, CLKIB and CLKQB
inside `lane`. They keep running while HOLD parks the T/H switches. In this release they are not
ports of the subcircuit, and the lane bench probes them as internal nets.

### Logic

The logic is `rtl/thalweg_logic.sv`. Its lane ports connect by name to the lane's pins above
(`trim` to the TRIM pins, `cal` to the CAL pins, and so on).

| Port | Width | Direction | Function |
|---|---|---|---|
| ck | 4 | in | CLKI, CLKQ, CLKIB, CLKQB |
| rst_n | 1 | in | asynchronous reset, active low |
| comp | 28 | in | Dk_j at bit 7k + j |
| det | 1 | in | DET, synchronized by two flops |
| hold, cal, trim | 1, 28, 168 | out | HOLD, CALk_j at bit 7k + j, TRIMk_j at bits 6(7k + j) + 5 .. 6(7k + j) |
| detcal, det_fast, det_trim | 1, 1, 6 | out | DETCAL, DETFAST, DTRIM |
| ctle_offset, boost | 6, 1 | out | OFS5 .. OFS0, BOOST |
| fine_i, fine_q, coarse_i, coarse_q | 6, 6, 8, 8 | out | FINEI = F, FINEQ = 63 − F, and the coarse cells, cell 0 first |
| partner_idle_req, partner_prbs_req | 1 each | out | asks the link partner to idle or to send PRBS7 during training |
| reg_addr, reg_wdata, reg_write | 8, 32, 1 | in | register port, sampled on the rising word clock |
| reg_rdata | 32 | out | read data, valid one word clock after the address |
| status | 8 | out | the STATUS register |
| word_clk | 1 | out | 500 MHz word clock |
| decisions, decisions_valid | 16, 1 | out | the equalizer's bits, first symbol in bit 0 |
| codes, codes_valid | 48, 1 | out | the 16 raw 3-bit codes of a word |
| prbs_word, prbs_locked, prbs_lock_lost, prbs_pass, prbs_bits, prbs_errors | 16, 1, 1, 1, 32, 32 | out | PRBS7 generator word and checker state |

## Registers

The register port runs on the word clock. A write takes effect on the next rising word clock, and
read data is valid one word clock after the address.

| Address | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0x00 | CONTROL | read and write | 0x00000000 | bit 0 mode (0 long, 1 short), bit 1 tap override, bit 2 three taps under override, bit 3 PRBS7 generator enable, bit 4 retrain (reads 0) |
| 0x01 | STATUS | read | 0x00000001 | step in bits 3..0, result in bits 7..4 |
| 0x02 | TAPS | read and write | 0x00000000 | override taps: pre 5..0, main 13..8, post 21..16, h1 31..24 |
| 0x03 | OFFSETS | read | 0x00010000 | CTLE offset word 5..0, detector trim 13..8, boost 16 |
| 0x04 | QUADRATURE | read | 0x000F0F20 | F 5..0, coarse I cells 15..8, coarse Q cells 23..16 |
| 0x05 | CHECK_BITS | read | 0x00000000 | bits counted in the last PRBS7 check |
| 0x06 | CHECK_ERRORS | read | 0x00000000 | errors in the last PRBS7 check, three for each line error |
| 0x07 | TRAIN_TIME | read | 0x00000000 | words (2 ns each) from reset, retrain or mode change until trained or failed |
| 0x08 | ACTIVE_TAPS | read | long-mode presets | taps in use: pre 5..0, main 13..8, post 21..16, three taps 22, h1 31..24 |
| 0x20 + 7k + j | TRIM | read | 0x00000000 | trim code of comparator j in slice k, bits 5..0 |

Every other address reads 0. Training starts as soon as reset is released, so the reset column is
what a read returns at the first word clock, before training moves anything. Trim codes and the
CTLE word are sign and magnitude with the sign in bit 5. [doc/logic.md](logic.md) describes the
logic's modules, its word clock and its testbench.

## Training

The logic trains the lane from reset without help, in six steps. Each step shows its number in
STATUS while it runs, and the result code replaces 0 when training ends.

1. Comparator trim. HOLD parks every T/H and each slice puts CAL on one comparator at a time, the
   four slices in parallel. Each code is found by successive approximation, sign first, from 16
   votes of the comparator's raw output a trial.
2. Detector comparator trim, the same routine with DETCAL asserted.
3. CTLE offset. The boost of the mode is applied and allowed to settle, the partner is asked to
   idle, and the DAC is trimmed until the four 0 mV comparators split evenly.
4. Quadrature acquisition. F is searched on the fast averager, one DET decision every 8 ns. A
   search that ends at a range end moves one coarse cell between the buffers and searches again.
   When no cell is left in the needed direction, training stops with a calibration failure. The
   loop then tracks by one fine step at a time on the quiet averager for as long as the lane runs.
5. Mode presets. The equalizer takes the taps of the mode.
6. PRBS7 check. The partner is asked for PRBS7, and the checker must count at least 1024 bits in
   lock without an error.

| Step | STATUS bits 3..0 | Wait | Time-out |
|---|---|---|---|
| Comparator trim | 1 | | 4096 words (8.19 µs) |
| Detector comparator trim | 2 | | 1024 words (2.05 µs) |
| CTLE offset: boost settling, idle partner, trim | 3 | 512 words, then 256 words after the idle request | 4096 words for the partner, 1024 words for the trim |
| Quadrature acquisition | 4 | | 2048 words (4.10 µs) |
| Mode presets | 5 | 32 words | |
| PRBS7 check: partner, counted check | 6 | 256 words after the PRBS7 request | 4096 words for the partner, 256 words for the check |
| Trained | 7 | | |

| STATUS bits 7..4 | Result |
|---|---|
| 0 | running |
| 1 | passed, F tracking |
| 2 | time-out in the step shown |
| 3 | calibration failure, every coarse cell used up in the needed direction |
| 4 | partner time-out, the partner never went idle (step 3) or never sent PRBS7 (step 6) |
| 5 | check failed, an error or a loss of lock in the counted PRBS7 check |

A trained lane reads 0x17. For example, 0x43 is a partner that never went idle and 0x34 a
calibration failure in the quadrature step. After training, OFFSETS, QUADRATURE and the 28 TRIM
registers hold the codes that were found, CHECK_BITS and CHECK_ERRORS the counted check, and
TRAIN_TIME its length in words. Writing the retrain bit of CONTROL restarts training
from step 1 at any time. Writing a new mode reruns steps 3 to 6 with the new boost, and a mode
written during step 1 or 2 waits until step 3 begins.

Training time from reset is the RTL in Icarus against the model of each corner, and the codes that
it finds go to the transistor lane (model, bench `model` and the model stage of bench `lane`). The
codes in the table are those of the lane bench in the sign-off run of afc9766, with the CTLE code
signed as the offset bench prints it (positive raises OUTP − OUTN).

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Training time from reset, long mode | 5.91 µs | 5.91 µs | 5.96 µs | 200 µs |
| Training time from reset, short mode | 5.91 µs | 5.91 µs | 5.96 µs | 200 µs |
| Codes found in long mode: CTLE code, detector trim, F, coarse I/Q | +1, 0, 61, 4/4 | +2, 0, 12, 4/4 | +1, 0, 53, 5/3 | |

The retraining after a mode change took 2.83 µs in the logic bench (model, `python3
benches/run_logic.py --jobs 2` at commit d250081). The plot follows one training from reset at tt,
long mode, with the bench's +8 ps of skew, on the block figures of the lane bench's model stage. It
repeats that stage's training, codes and time (5.91 µs). The comparator trim takes 2.7 µs. The
quadrature search ends 52 ns after step 4 begins, and F then tracks between 58 and 63.

![Codes at the logic's ports against time from reset, tt](plots/training_tt.png)

Model, `python3 -m benches.plot_training` on the tt lane folder of the sign-off run of afc9766
(11 CPU-s), from `make plots`.

## Channel modes

The lane has two modes, chosen by bit 0 of CONTROL. Each mode sets the CTLE boost and the
equalizer's taps. The presets are chosen by `model/presets.py` from the pulse response at the hold
node (schematic, tt, that mode's channel and boost) and written into `rtl/presets.svh` by
`python3 -m benches.presets`.

| Mode | Channel | CTLE boost | FFE taps | DFE tap | Presets (pre, main, post, DFE) |
|---|---|---|---|---|---|
| long (0) | trace and 1 m of twinax | high, 10.4 dB of peaking at 4 GHz (tt) | pre, main and post | one, loop-unrolled | 0, 16, 0, 0 |
| short (1) | 10 cm trace and package | low, 4.5 dB of peaking at 4 GHz (tt) | main and post | one, loop-unrolled | –, 16, 0, 0 |

The peaking figures are schematic (`python3 -m benches.blocks.ctle`, see the front end). In both
modes the presets are a plain slicer, and that is a result of the CTLE's equalization, not a gap in
the search. At tt the pulse at the hold node has a main cursor of 112.3 mV in long mode, and the
cursors beside it are 2.5 mV (pre) and 3.6, −1.1, 1.8 and 2.6 mV (post). In short mode the main
cursor is 124.7 mV with post cursors of 4.5, 5.4, 3.2 and 2.1 mV. Against a code step of 40 mV no FFE
tap or DFE threshold can move a decision by that much, so the main tap alone scores as well as any
other preset. These cursors come from `make presets` at commit 3f034fa (schematic pulse response at
tt with the fixed-seed mismatch). The equalizer's worth shows only on a channel with more loss than
the two specified ones. The taps can be overridden through TAPS and CONTROL.

| Figure | Mode | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| Estimated BER, worse of PRBS7 and PRBS15 on the whole pulse | long | 1.6e-392 | 1.5e-300 | 2.2e-286 | 1e-12 |
| | short | 3.2e-567 | 1.0e-638 | 7.5e-359 | 1e-12 |
| Eye height at the comparator inputs, PRBS7 | long | 205.6 mV | 202.3 mV | 166.9 mV | |
| | short | 229.0 mV | 239.7 mV | 185.5 mV | |
| Worst-case eye of the whole pulse | long | 143.6 mV | 139.8 mV | 112.8 mV | |
| | short | 201.6 mV | 212.7 mV | 162.0 mV | |
| Main cursor at the hold node | long | 112.3 mV | 116.5 mV | 92.8 mV | 100 mV ± 25 % planned |
| | short | 124.7 mV | 136.0 mV | 103.0 mV | 100 mV ± 25 % planned |
| Phase margin at 1e-12, early and late, worse pattern | long | 50, 42 ps | 47, 43 ps | 48, 48 ps | |
| | short | 52, 52 ps | 53, 48 ps | 54, 50 ps | |

Model, with 1 ps rms random jitter and 2 mV rms input-referred noise, from the model stage of bench
`lane` at each corner in the sign-off run of afc9766, on the codes that training found. The BER is
an estimate from the statistical model, not a count. The short mode's main cursor misses the planned
100 mV ± 25 % at ss_hot, and at tt and ss_hot 86 and 95 % of its codes sit at 0 or 7, but the model
still decides every bit (see Budgets not met).

The bathtub below scans the same estimate over the sampling phase at tt for both channels. It crosses
1e-12 at 50.7 and 42.9 ps early and late of the eye center in long mode over PRBS15, and at 52.2 ps
either side in short mode, which agrees with the 1 ps steps of the phase margin above.

![Estimated BER against sampling phase, tt, both channels](plots/bathtub_tt.png)

Model, `python3 -m benches.bathtub` on the tt lane folder of the sign-off run of afc9766, 63 phases
from −62 to +62 ps for each mode and pattern (196 CPU-s), from `make plots`.

## Results

| Figure | tt | ss_hot | ff_cold | Limit | Source |
|---|---|---|---|---|---|
| PRBS7 through the long channel, bit errors | 0 | 0 | 0 | 0 | schematic, bench `lane` |
| Bits compared after the equalizer | 127 | 127 | 127 | at least 127 | schematic, bench `lane` |
| Eye height at the comparator inputs, long mode | 206.6 mV | 206.5 mV | 169.9 mV | | schematic, bench `lane` |
| Model against transistors, eye height | 0.5 % | 2.0 % | 1.7 % | at most 20 % | model and schematic, bench `lane` |
| Analog energy, long mode, clock buffers and detector included | 0.376 pJ/bit | 0.320 pJ/bit | 0.461 pJ/bit | 1.5 pJ/bit at tt | schematic, bench `lane` |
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
| Globally routed logic: overflow, worst setup and hold slack on the global route's parasitics | 0, 15.06 ps, 17.63 ps | | | 0, at least 0, at least 0 | OpenROAD flow to global routing, bench `layout` |
| Channel loss at 4 GHz, long and short | 14.00, 6.00 dB | | | 14 ± 0.5, 6 ± 0.5 dB | schematic, `benches.blocks.channel_loss` |

The lane runs long mode on transistors with the codes that the logic found on the model, with the
bench's I/Q skew at +8 ps (tt, ff_cold) and −8 ps (ss_hot). A run of 127 bits proves no low error
rate, and ngspice's devices make no noise in a transient, so the error rate is the model's estimate.
The figures of this table come from the clean-clone sign-off run of f9963c8, which ended SIGNOFF PASS
with every row met at every corner and skew, the flow's and layout's rows among them, and all five
planted faults caught. The short-mode lane figures are in the lane section.

## Offsets before and after trim

Every offset below carries the fixed-seed mismatch and is input-referred at the node where its trim
acts. Schematic.

| Offset | tt | ss_hot | ff_cold | Limit | Run |
|---|---|---|---|---|---|
| 28 data comparators, worst before trim | 42.2 mV | 55.4 mV | 41.9 mV | | bench `offset` |
| 28 data comparators, worst after the RTL's trim | 3.2 mV | 4.8 mV | 3.9 mV | 12 mV | bench `offset` |
| Detector comparator alone, before and after trim | +0.5, −0.5 mV | +0.5, +2.5 mV | +0.5, −1.5 mV | | bench `offset` |
| Detector comparator with its level shift, before trim (the followers' offset) | 23.3 mV | 22.4 mV | 23.0 mV | | bench `detector_comparator` |
| Detector comparator with its level shift, trim code and offset after trim | +8, −0.59 mV (−0.10 ps) | +7, −1.37 mV (−0.24 ps) | +9, −0.19 mV (−0.03 ps) | | bench `quad` |
| CTLE at high boost, before and after trim, code | −6.81, −2.16 mV, +1 | −8.48, −0.06 mV, +2 | −4.74, +0.29 mV, +1 | 3 mV after trim (plan) | bench `offset` |
| CTLE at low boost, before and after trim, code | −6.81, −2.15 mV, +1 | −8.47, −0.05 mV, +2 | −4.74, +0.29 mV, +1 | 3 mV after trim (plan) | model stage of bench `lane`, run of afc9766 |

The data comparators' offsets are measured by a servo in the bench against each comparator's own
reference pair, before trim and again at the codes that `rtl/trim_fsm.sv` found in Icarus (see the
sampler). The detector comparator alone is the same servo on the comparator at its input common mode.
In the lane its followers add about 23 mV, which the trim takes out with DETCAL asserted. The
followers' offset comes from a 6 ns run of the detector with DETCAL asserted (nominal comparator,
the detector's fixed-seed mismatch), and the trimmed offset from the quad bench's own trim deck, in
which the RTL trims the comparator behind its followers and a ramp of its inputs then finds where
DET turns. The CTLE's offsets are differential at its output from DC runs. At high boost the
residual is a DC run at the code found. At low boost the block run measures the offset at code 0 and
the shift of every DAC bit, and the residual is the sum of those shifts at the word that short-mode
training found, which at high boost agrees with the DC run at the code within 0.01 mV.

Every comparator at tt, ss_hot and ff_cold, in mV against its own reference pair, before trim, the
RTL's code and after trim (comparators 0 to 6 hold thresholds −120 to +120 mV). Schematic, bench
`offset` in the sign-off run of afc9766, which gave the worst figures of the table above.

| tt | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| slice 0 before | +32.2 | −31.0 | +0.7 | −8.5 | +15.3 | +33.0 | +18.8 |
| slice 0 code | −11 | +11 | +0 | +3 | −6 | −12 | −7 |
| slice 0 after | +2.2 | −1.0 | −0.3 | −0.5 | −1.7 | −1.0 | −2.2 |
| slice 1 before | −36.8 | −41.0 | −4.3 | −13.5 | +21.3 | −14.0 | −42.2 |
| slice 1 code | +13 | +15 | +1 | +5 | −8 | +5 | +14 |
| slice 1 after | +0.2 | +1.0 | −2.3 | +0.5 | −0.7 | −1.0 | −3.2 |
| slice 2 before | +23.2 | +28.0 | −0.3 | +11.5 | +11.3 | −2.0 | −15.2 |
| slice 2 code | −7 | −10 | +0 | −4 | −4 | +0 | +5 |
| slice 2 after | +1.2 | −0.0 | −1.3 | +0.5 | −0.7 | −3.0 | −1.2 |
| slice 3 before | −5.8 | −12.0 | +21.7 | +25.5 | −16.7 | +18.0 | +24.8 |
| slice 3 code | +2 | +4 | −8 | −10 | +6 | −7 | −9 |
| slice 3 after | +1.2 | −1.0 | +0.7 | −1.5 | −0.7 | −2.0 | −2.2 |

| ss_hot | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| slice 0 before | +38.4 | −32.9 | −0.2 | −5.5 | +12.2 | +32.9 | +16.6 |
| slice 0 code | −12 | +11 | +0 | +2 | −4 | −12 | −6 |
| slice 0 after | +3.4 | +0.1 | +2.8 | −0.5 | +4.2 | −0.1 | +0.6 |
| slice 1 before | −37.6 | −44.9 | −5.2 | −17.5 | +25.2 | −20.1 | −55.4 |
| slice 1 code | +12 | +15 | +1 | +6 | −9 | +6 | +18 |
| slice 1 after | −0.6 | +2.1 | −2.2 | −0.5 | +1.2 | −3.1 | −2.4 |
| slice 2 before | +27.4 | +31.1 | −2.2 | +8.5 | +6.2 | −4.1 | −21.4 |
| slice 2 code | −8 | −10 | +0 | −3 | −2 | +1 | +6 |
| slice 2 after | +3.4 | +3.1 | +1.8 | +2.5 | +4.2 | −2.1 | −2.4 |
| slice 3 before | −7.6 | −4.9 | +26.8 | +29.5 | −17.8 | +12.9 | +21.6 |
| slice 3 code | +2 | +1 | −10 | −10 | +5 | −4 | −7 |
| slice 3 after | −0.6 | −1.9 | +1.8 | +2.5 | −4.8 | +2.9 | +0.6 |

| ff_cold | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| slice 0 before | +28.9 | −31.9 | −0.7 | −10.5 | +17.7 | +33.9 | +21.1 |
| slice 0 code | −8 | +14 | +0 | +5 | −6 | −11 | −7 |
| slice 0 after | +3.9 | +1.1 | −0.7 | −0.5 | −0.3 | +0.9 | −1.9 |
| slice 1 before | −39.1 | −41.9 | −5.7 | −12.5 | +20.7 | −10.1 | −36.9 |
| slice 1 code | +16 | +18 | +2 | +5 | −7 | +4 | +15 |
| slice 1 after | −0.1 | +2.1 | −1.7 | −1.5 | −1.3 | −1.1 | −0.9 |
| slice 2 before | +18.9 | +24.1 | −1.7 | +12.5 | +13.7 | −1.1 | −10.9 |
| slice 2 code | −4 | −7 | +0 | −4 | −4 | +0 | +4 |
| slice 2 after | +3.9 | +3.1 | −2.7 | −0.5 | +1.7 | −2.1 | −1.9 |
| slice 3 before | −9.1 | −15.9 | +18.3 | +22.5 | −17.3 | +19.9 | +28.1 |
| slice 3 code | +3 | +7 | −7 | −8 | +7 | −7 | −9 |
| slice 3 after | −1.1 | +1.1 | −0.7 | −0.5 | −1.3 | −2.1 | −0.9 |

## Lane

The lane bench measures the blocks at its corner with the fixed-seed mismatch, trains the logic
from reset in Icarus against the model built from them, and then runs the whole lane on transistors
with the same mismatch and every code that the logic found: 28 comparator trims, the detector
comparator's trim, the CTLE offset word, the fine code and the coarse cells. PRBS7 goes through the
long channel (without its lossless bulk delay) with the bench's I/Q skew at +8 ps (tt, ff_cold) or
−8 ps (ss_hot). The comparator outputs go through the RTL in Icarus on the quadrature buffers'
clocks, and the equalizer's decisions are compared with the sent bits at the one latency that
matches. Schematic, with the long-mode presets of `rtl/presets.svh`. The model stage is that of
`python3 -m benches.run_lane --corner CORNER --model-only --workers 3 --servo-parallel 3` at 2b8131d,
whose model figures equal those of the clean-clone sign-off runs of f3e67a5 and afc9766 to the last
digit. The transistor figures are from the bench's 4 ps decks on that model stage, run one mode and
one deck at a time (`python3 -m benches.lane_stage --corner CORNER --mode MODE --max-step-ps 4
--workers 1 --summary SUMMARY`, the lane stage of 382d2b0) on a machine with a load of 8 to 10 on
8 cores. The model rows below come from these runs, and the clean-clone sign-off run of f9963c8
printed every one of them again. The transistor rows come from that sign-off run, whose lane bench
runs one deck a mode as described below.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Bit errors | 0 | 0 | 0 | 0 |
| Bits compared | 127 | 127 | 127 | at least 127 |
| Eye height at the comparator inputs, transistors | 206.63 mV | 206.47 mV | 169.86 mV | |
| Eye height at the comparator inputs, model | 205.64 mV | 202.25 mV | 166.91 mV | |
| Model against transistors | 0.5 % | 2.0 % | 1.7 % | at most 20 % |
| Main cursor at the hold node, long mode (model stage's pulse with mismatch) | 112.3 mV | 116.5 mV | 92.8 mV | 100 mV ± 25 % planned |
| Analog energy, clock buffers and detector included | 0.3764 pJ/bit | 0.3198 pJ/bit | 0.4614 pJ/bit | 1.5 pJ/bit at tt |
| Latency of the deck | 44 bits | 44 bits | 44 bits | |
| CPU of the long mode's transient deck (this machine) | 835 s | 909 s | 953 s | at most 1200 s |

The eye height is the least gap between held ones and zeros that follow the same bit. Both eyes
read each slice's held value where its comparator clock first rises, before the comparators' kickback
reaches the hold node. At 127 bits the run proves no low error rate, and the transient has no device
noise. The model's eye came within 20 % of the transistors' at ss_hot only after three fixes to the
model's inputs, each with its failure note: the pulse response now carries the lane's mismatch (the
bias cell's draw moves every CTLE tail), two T/Hs track in the pulse deck as in the lane, and the T/H
carry comes from the front end with four clocked slices, which gives 0.08 % at ss_hot where the earlier
single-T/H run gave 5.2 %.

The plot holds the held samples of the tt run beside the model's over four rounds of PRBS7, with
the same block figures and codes. The generator recomputes the model's samples and stops unless
their eye height repeats the run's to 0.01 mV.

![Held samples at the comparator inputs, tt, transistors and model](plots/lane_eye_tt.png)

Transistors (schematic) and model, `python3 -m benches.plot_lane` on the tt lane folder of the
sign-off run of afc9766, from `make plots`.

The transient is one deck a mode, an ngspice process with one thread in its own run folder, and
the decks of both modes run side by side. A deck starts from an idle line and sends the PRBS7
sequence from the bit that the channel's memory needs ahead of the first compared bit: 39 bits in
long mode, where the skin-effect tail still holds 12 to 14 mV past them, and 28 in short mode. These
are the shortest lead-ins whose missing tail moves no held value by more than 1 mV on the model's
whole pulse at every corner (`benches/lane_warmup.py`). The logic does not start from reset with the
deck: in the replay it first decides 64 bits of fill, the same sequence ahead of the deck's first bit,
from clean comparator words, so its 40-bit pipeline is full when the deck's own outputs arrive. The
decks take a maximum step of 4 ps, while the clock alignment deck and the model stage's decks keep
3 ps. Against 3 ps decks on the same model stage, 4 ps decks kept every error count, the held values
within 0.31 mV rms and the eyes within 0.8 mV at all three corners in both modes
(doc/failures/lane-deck-step.md).

| Mode | Bits sent | Bits compared | Stop |
|---|---|---|---|
| long | 5 to 170 (166) | 44 to 170 (127) | the last bit's capture, about 21 ns plus the sampling phase |
| short | 16 to 170 (155) | 44 to 170 (127) | the last bit's capture, about 20 ns plus the sampling phase |

Each deck compares bits 44 to 170, every position of the sequence exactly once. Its comparator
outputs go through the logic in Icarus after the fill. The latency is searched from 0 to the fill and
lead-in, each latency judged only on the decisions that it places on the compared bits, and the deck
fails the bench when the best latency ties with another, leaves more than a quarter of those
decisions wrong, or gives fewer compared bits than planned. The eye height is taken from the held
values in bit order, and the energy per bit is the deck's supply energy over its compared bits,
divided by the bits compared.

Against the earlier two decks a mode, each with a 44-bit lead-in from reset, the one deck kept every
error count at 0 of 127, its held values within 0.87 mV rms and its eye within 0.81 mV at tt, ss_hot
and ff_cold in both modes, its energy per bit within 0.03 %, and it has 71 to 75 % of their time
points (schematic, on the model stages of the clean-clone sign-off run of bb844f0, `python3 -m
benches.lane_compare`; doc/failures/lane-deck-step.md). `python3 -m benches.lane_stage --two-decks`
still runs the two decks for such comparisons.

### Short mode on transistors

The same command runs the lane in short mode beside the long mode, after the one model stage. The
short channel is driven at low boost with the short-mode codes that the logic found on the model at
the same corner and with the same fixed-seed mismatch (28 comparator trims, detector trim, CTLE
offset word at low boost, fine and coarse codes), and the logic replays the comparator outputs with
the short-mode presets, which use the main and post-cursor taps only. Each mode has its own clock
alignment deck and its own transient deck as above. Both modes' transient decks run side by side
in one pool, so the short mode adds no stage to the bench's wall time and its deck only shares the
cores. Short-mode figures print under their own names
(`short_errors`, `short_bits`, `short_eye_height_mv`, `short_eye_error_pct`,
`short_energy_pj_per_bit`), and the bench fails when either mode fails.

Schematic, from the same sign-off run as the long-mode figures above.

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| Bit errors | 0 | 0 | 0 | 0 |
| Bits compared | 127 | 127 | 127 | at least 127 |
| Eye height at the comparator inputs, transistors | 228.76 mV | 242.11 mV | 190.89 mV | |
| Eye height at the comparator inputs, model | 228.97 mV | 239.65 mV | 185.49 mV | |
| Model against transistors | 0.1 % | 1.0 % | 2.8 % | at most 20 % |
| Held values beyond ±120 mV, transistors | 81.1 % | 96.9 % | 23.6 % | |
| Main cursor at the hold node, short mode (model stage's pulse with mismatch) | 124.7 mV | 136.0 mV | 103.0 mV | 100 mV ± 25 % planned |
| Analog energy, clock buffers and detector included | 0.3729 pJ/bit | 0.3165 pJ/bit | 0.4581 pJ/bit | |
| CPU of the short mode's transient deck (this machine) | 800 s | 856 s | 879 s | at most 1200 s |
| CPU of the short mode's clock alignment deck (this machine) | 107.3 s | 81.8 s | 100.5 s | |

The deck of each mode matched at a latency of 44 bits at all three corners in the sign-off run of f9963c8; the earlier two decks a mode, each replayed from reset, matched at 40 bits.

In the sign-off run of a2c096c the lane bench took 5314 to 5769 CPU-s a corner (model stage 1310 to
1405, both modes' decks 3992 to 4361) and its four transient decks 51 to 52 minutes of wall time,
because they ran at a lower priority beside the model and offset benches. 31 minutes into the decks,
on course to pass the 55-minute time-out that each deck then had, they were moved to normal priority
by hand, and they ended 51 to 52 minutes after they started. Each lane deck's time-out is now
50 minutes, for 4 ps decks of up to 8 minutes alone, and the bench's `--minutes` changes it.

Single runs outside the sign-off:

| Stage | tt | ss_hot |
|---|---|---|
| Model stage | 1270 CPU-s, 7.3 min | 1273 CPU-s, 8.0 min |
| Clock alignment decks, both modes side by side | 176 CPU-s, 1.5 min | 178 CPU-s, 1.5 min |
| Transient decks, four side by side | 3475 CPU-s, 20.6 min | 3277 CPU-s, 20.4 min |
| Whole bench | 4927 CPU-s, 29.4 min | 4733 CPU-s, 30.0 min |

A transient deck here cost 796 to 878 CPU-s, somewhat more than the 746 to 824 of the sign-off run,
because the other runs on the machine slow each iteration.

Most of the short mode's held values lie beyond the flash's ±120 mV thresholds, because its main
cursor is above the plan's budget (see Budgets not met), so the FFE sees these bits through a
clipped slicer. The lane still decides every bit, with eyes of 229 and 242 mV.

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

Schematic, ngspice AC of both ladders at tt, run and plotted by `python3 -m channel.plot` (`make plots`).

`make touchstone` writes both channels' S-parameters into `build/touchstone/`, single-ended (`.s4p`, ports INP, INN, OUTP, OUTN) and differential (SDD, `.s2p`), from 0 Hz to 40 GHz in 50 MHz steps. Each comes from an ngspice AC run of the whole channel with 50 Ω on every port, one port driven at a time, and scikit-rf's `se2gmm` makes the differential pair. With scikit-rf, `tests/test_touchstone.py` finds both ladders passive and reciprocal to 1e-9, and their SDD21 loss at 4 GHz within 0.05 dB of the AC measurement above (14.001 and 6.001 dB from the files).

## Front end

The CTLE is an NMOS pair with 270 Ω loads and a split tail, degenerated by 950 Ω and 85 fF between
the sources. That resistor sets the DC gain near 0.56 in both modes, and BOOST = 1 adds 400 fF from
each source to VSS for the long channel's extra peaking. The main cursor at the hold node then sits
near 100 mV in long mode (long channel, high boost) and in short mode (short channel, low boost), so
the held ones stay inside the flash's ±120 mV thresholds.

The offset DAC pushes current into one output and pulls the same current from the other, which
leaves the common mode where the ladder replica expects it. Each bit is made of 2-fin unit current
sources, and the DAC shifts the output the same at both boosts.

Schematic, from `python3 -m benches.blocks.ctle`, `benches.blocks.ladder` and
`benches.blocks.return_loss`, each run once at every corner.

| Figure | tt | ss_hot | ff_cold | Budget |
|---|---|---|---|---|
| Return loss, worst from 10 MHz to 4 GHz | 17.77 dB | 15.30 dB | 17.83 dB | at least 12 dB |
| CTLE DC gain, either boost | 0.558 | 0.579 | 0.550 | 0.5 to 1.2 |
| Peaking at 4 GHz, high boost | 10.4 dB | 8.7 dB | 10.4 dB | 8 to 11 dB |
| Peaking at 4 GHz, low boost | 4.5 dB | 4.5 dB | 3.6 dB | 3 to 5 dB |
| 1 dB linear range, either boost | 654 mVppd | 594 mVppd | 694 mVppd | at least 350 mVppd |
| Output common mode | 0.462 V | 0.431 V | 0.486 V | 0.42 to 0.50 V |
| CTLE and bias power | 1.33 mW | 1.08 mW | 1.72 mW | 1.3 mW at tt |
| Offset DAC step, mean and largest | 3.96, 4.19 mV | 3.65, 4.13 mV | 4.29, 4.49 mV | about 4 mV, monotonic |
| Offset DAC range | ±122.6 mV | ±112.9 mV | ±133.0 mV | |
| CTLE offset sigma, 40 draws | 24.7 mV | 20.7 mV | 27.8 mV | |
| DAC range over offset sigma | 4.96 | 5.46 | 4.78 | at least 4.5 |
| Ladder center minus CTLE output common mode, code 0 | 0.2 mV | 0.6 mV | 0.1 mV | at most 10 mV |
| The same at code +31 | 4.3 mV | 7.4 mV | 3.3 mV | at most 10 mV |
| Ladder tap spacing | 20.0 mV | 19.6 mV | 20.9 mV | 20 mV |
| Ladder, replica and divider power | 0.168 mW | 0.135 mW | 0.217 mW | 0.2 mW at tt |

The offset sigma comes from 40 draws of 10 mV a device over every transistor of the CTLE and its
bias (seeds `thalweg-rx-1/ctle0` to `thalweg-rx-1/ctle39`). The offset is the same at both boosts,
because the boost switches only capacitors. The tails give most of it: at tt a 10 mV threshold
shift moves the output by 15.5 mV on a tail device and by 5.5 mV on an input device.

The main cursor is the peak of the pulse response at the hold node, with all four track-and-holds
tracking and the comparators as loads. Schematic, `python3 -m benches.blocks.ctle --main-cursor` with
nominal devices, which runs `benches.frontend_pulse` for each mode.

| Mode | tt | ss_hot | ff_cold | Budget |
|---|---|---|---|---|
| Long (long channel, high boost) | 104.6 mV | 107.6 mV | 88.4 mV | 75 to 125 mV |
| Short (short channel, low boost) | 108.1 mV | 117.6 mV | 91.6 mV | 75 to 125 mV |

### Offset before and after trim

At the fixed seed the block run measures the CTLE output offset at code 0 and the shift of every
DAC bit alone, for each sign. It picks the code whose sum of shifts comes nearest to cancelling the
offset, and a DC run at that code gives the residual. The values below are for sign 0, and the
shifts for sign 1 are within 0.8 mV of the same size. This is the table the model reads. Schematic,
`python3 -m benches.blocks.ctle --corner CORNER` with the fixed-seed mismatch.

| Figure | tt | ss_hot | ff_cold | Budget |
|---|---|---|---|---|
| Offset at code 0 | −6.81 mV | −8.48 mV | −4.74 mV | |
| Bit shifts, OFS0 to OFS4 | 4.66, 9.23, 18.32, 35.63, 72.91 mV | 4.22, 8.42, 16.80, 32.55, 66.57 mV | 5.04, 9.91, 19.59, 38.19, 78.06 mV | |
| Code chosen | +1 | +2 | +1 | |
| Residual after trim | −2.16 mV | −0.06 mV | +0.29 mV | at most 3 mV |
| Worst residual over the 40 draws, each trimmed from its own table | 3.19 mV | 2.02 mV | 2.91 mV | |

All offsets are at the CTLE output, differential, from DC runs. At DC the hold node follows the
CTLE output, so the residual at the hold node is the same apart from the track-and-hold's own
pedestal. One draw of 40 at tt is left at 3.19 mV, just outside 3 mV. Its offset is +32.9 mV,
and its codes −7 and −8 land 7.4 mV apart, because its bit 3 gives 37.3 mV against 29.9 mV for
bits 0 to 2 together.

### Crossed corners

The same three block runs were made once at the crossings in `simulation/crossed_corners.toml`,
which lie outside the sign-off. Schematic, `python3 -m benches.blocks.ctle --corner NAME` and the
same for `ladder` and `return_loss`.

| Figure | ss_cold | ff_hot_low | ss_hot_rc_low | ff_cold_rc_high | Budget |
|---|---|---|---|---|---|
| Return loss, worst to 4 GHz | 15.26 dB | 17.80 dB | 17.82 dB | 15.15 dB | at least 12 dB |
| CTLE DC gain | 0.568 | 0.554 | 0.609 | 0.551 | 0.5 to 1.2 |
| Peaking at 4 GHz, high boost | 10.9 dB | 8.4 dB | **6.6 dB** | **12.8 dB** | 8 to 11 dB |
| Peaking at 4 GHz, low boost | **5.6 dB** | **2.7 dB** | **1.9 dB** | **6.4 dB** | 3 to 5 dB |
| 1 dB linear range | 586 mVppd | 621 mVppd | 545 mVppd | 708 mVppd | at least 350 mVppd |
| Output common mode | 0.465 V | **0.416 V** | 0.446 V | 0.478 V | 0.42 to 0.50 V |
| CTLE and bias power | 0.92 mW | 1.56 mW | 1.37 mW | 1.31 mW | |
| Offset DAC step | 3.25 mV | 3.99 mV | 3.18 mV | 4.60 mV | about 4 mV |
| DAC range over offset sigma | **4.05** | 5.68 | 5.57 | 4.74 | at least 4.5 |
| Residual after trim, fixed seed | −0.84 mV | +1.97 mV | +0.79 mV | +2.04 mV | at most 3 mV |
| Worst residual over the 40 draws | 2.20 mV | 2.81 mV | 1.91 mV | 3.11 mV | |
| Ladder center minus common mode, code 0 and +31 | 0.1, 2.5 mV | 0.9, 6.6 mV | 0.7, 9.2 mV | 0.1, 2.8 mV | at most 10 mV |
| Ladder tap spacing | 16.8 mV | 20.8 mV | 18.3 mV | 21.6 mV | 20 mV |

Figures outside their budget are in bold. The peaking follows the product of the degeneration
resistor and capacitors, which moves by about ±30 % when both spread 15 % the same way. The locked
corners pair slow devices with slow passives and fast with fast, so the output pole and the zeros
move together. The crossings pair them the other way round, and nothing in the CTLE trims the
peaking. At ss_cold the DAC step follows the tail current down while the offset sigma stays near
its tt value. The ladder's replica current falls with the tail current there too, so the taps close
up to 16.8 mV, against 19.6 to 20.9 mV at the locked corners.

The bias takes about 18 of its 23 µA from a resistor to the supply and about 5 µA from its
constant-gm core, because the core alone let the CTLE output common mode spread from 0.435 to
0.576 V. The CTLE gain stays a resistor ratio (0.55 to 0.58 over corners), but the reference is no
longer purely constant-gm.

## Sampler

Schematic. Comparator figures come from bench `strongarm` (`python3 -m benches.blocks.strongarm`, one
comparator behind its own track-and-hold and a 1.5 kΩ source, nominal devices), run on the cell with
its reset equalizer at each corner (`signoff sim` of that bench, 234 to 263 CPU-s). The sign-off
judges its delay, largest trim step and trim range at every corner with the budgets below. T/H
figures come from `benches.blocks.track_hold` with seven comparator loads, run before the trim bank
and the reset equalizer changed.

| Figure | tt | ss_hot | ff_cold | Budget |
|---|---|---|---|---|
| Delay at 1 mV, clock to SR latch output | 98.7 ps | 144.8 ps | 66.6 ps | 150 ps |
| Largest trim step (nine code pairs) | 2.86 mV | 2.93 mV | 2.39 mV | at most 3 mV |
| Trim range, each sign | ±89.2 mV | ±90.5 mV | ±76.4 mV | at least ±75 mV |
| Offset at code zero, nominal devices | −0.04 mV | 0.00 mV | 0.00 mV | |
| Reference-pair to signal-pair gain at 120 mV | 0.964 | 0.977 | 0.947 | |
| Energy a decision | 10.6 fJ | 10.6 fJ | 10.5 fJ | 16 fJ |
| T/H tracking bandwidth | 5.85 GHz | 4.28 GHz | 8.05 GHz | above 4 GHz |
| T/H settling error at 125 ps | 1.7 % | 5.1 % | 0.34 % | |
| T/H differential pedestal at ±50 mV | ∓1.5 mV | ∓0.8 mV | ∓2.9 mV | |
| Kickback peak at the hold node | 1.97 mV | 1.69 mV | 1.90 mV | |
| kT/C noise, differential | 0.83 mV rms | 0.90 mV rms | 0.78 mV rms | |

### Offsets and trim

We measure every comparator's offset on transistors with a servo in the bench. A small
successive-approximation block (`benches/rtl/servo_sar.v`) runs in Icarus inside ngspice through
d_cosim. For each comparator it drives a bench DAC onto the hold node through 1.5 kΩ a side,
reads the SR latch after each firing and settles one bit a clock. The DAC steps by 1 mV, so a
switching point is known to ±0.5 mV, and it sits on the CTLE's own output common mode. As in the
trim, HOLD parks the T/H, the reference pair sits on the real ladder hung from its replica, and the
comparator fires on its slice's own clock buffer. Every device carries the fixed-seed mismatch of
its lane instance.

A deck holds only what the comparators under servo need. The T/H is parked, so the CTLE only sets
the common mode at its outputs, and it stands in the deck as two sources at the output voltages of a
DC run of termination, bias and CTLE with their mismatch, run first in the same folder. The ladder,
its bias and the termination that sets its replica's gate stay in as transistors, because the
comparators kick back into the taps. The decks run with KLU at a step of at most 4 ps and end one
clock after the last decision.

| Search | DAC window | Firings to settle | Decisions |
|---|---|---|---|
| trim code +0 | ±128 mV about the nominal threshold | 2 | 8 |
| magnitude 31 toward the comparator's tap | ±64 mV about the point 90 mV from the +0 threshold, on the code's side | 4 | 7 |
| trimmed code (bench `offset`) | ±128 mV about the nominal threshold | 4 | 8 |

A search with trim bits set fires four times before its first decision, because the floated trim
plates need about 3 ns of firings at ss_hot to reach their running level, and with one firing the
first decision of a trimmed search came out more than 13 mV wrong. At +0 no plate is floated. A
search that ends at the edge of its window fails the bench.

At tt the servo set of 29 comparators took 376 CPU-s on a busy machine, against 876 CPU-s for the
earlier decks (the whole front end in the deck, a 2 ps step, a ±256 mV window and four settling
firings in every search, run at the same time on the same machine). Every offset at +0 came out
within 1 mV of the earlier decks' (26 of 29 equal), every trim step within 0.05 mV, every range within
1.5 mV, and the least range toward the needed sign 75.5 mV against 76.0 mV (schematic, seed
thalweg-rx-1, `benches.servo.comparator_offsets` at tt). A 5 ps step saved another 7 % but moved
7 of the 29 offsets by 1 mV, and a 10 ps step stopped with "timestep too small". At ff_cold the
same decks (end window then about 80 mV) ran through in 395 CPU-s, with the worst untrimmed offset at
41.9 mV and the least range toward the needed sign at 62.5 mV, where the offset bench's earlier decks
gave 41.9 and 63.0 mV. The ranges there span 62.5 to 120.5 mV. At ss_hot they took 428 CPU-s and
gave 55.4 mV and 79.5 mV against the earlier 55.4 and 81.0 mV, with ranges from 79.5 to 99.5 mV
(`benches.servo.comparator_offsets`, two decks at a time, on a busy machine).

Each comparator is searched twice: at trim code +0, which gives its offset, and at magnitude 31 with
the sign that moves it toward its own ladder tap, which gives its mean trim step and its range in the
direction it needs. The two searches run in separate decks, each with its code applied from the
operating point on, as in the trimmed search, because a negative code applied in mid-deck moved the
threshold about a quarter less at ff_cold. The seven comparators of a slice share one deck, and the
four slices' decks run side by side.

Offsets are given against the comparator's own reference pair as the ladder sets it, because that is
what the trim cancels. `comparator_offsets()` also returns them against the nominal thresholds
(`offset_mv`), which is the form the model takes. With the fixed seed the ladder's taps sit about
18 % wider than nominal and the CTLE's output common mode about 60 mV lower than with nominal
devices, which points at a higher bias current, so the two forms differ by up to 22 mV at the
±120 mV comparators.

The bench `offset` (`python3 -m benches.offset --corner tt`) then runs `rtl/trim_fsm.sv` in Icarus
against comparators built from those figures (threshold at +0 and step, each under CAL on its own
measured tap) and against the CTLE's fixed-seed DAC table from `benches.blocks.ctle`. The servo then
searches every comparator once more at the code that the RTL found, and a DC run gives the CTLE's
output at its code.

Schematic, seed thalweg-rx-1, bench `offset` (`python3 -m benches.offset --corner CORNER`) in the
clean-clone sign-off runs of f3e67a5 and afc9766, which gave the same figures. The CPU is that of
the run of afc9766.

| Figure | tt | ss_hot | ff_cold | Limit or budget |
|---|---|---|---|---|
| Comparator offset before trim, worst of 28 | 42.20 mV | 55.36 mV | 41.89 mV | |
| Comparator offset after trim, worst of 28 | 3.20 mV | 4.79 mV | 3.91 mV | at most 12 mV |
| After trim, against the nominal thresholds | 21.5 mV | 13.5 mV | 33.5 mV | |
| Worst ladder tap pair against its nominal threshold | −21.7 mV | −12.9 mV | −32.4 mV | |
| Least trim range toward the sign a comparator needs | 75.5 mV | 79.5 mV | 62.5 mV | |
| CTLE offset at high boost, before and after trim | −6.81, −2.16 mV (code +1) | −8.48, −0.06 mV (code +2) | −4.74, +0.29 mV (code +1) | at most 3 mV after trim |
| Ladder center minus CTLE output common mode | 21.2 mV | 17.6 mV | 24.6 mV | at most 10 mV |
| Detector comparator offset, before and after trim | +0.5, −0.5 mV | +0.5, +2.5 mV | +0.5, −1.5 mV | |
| CPU: untrimmed servo set, trimmed set, all | 418, 247, 670 s | 425, 232, 661 s | 352, 230, 587 s | 700 s |

The 12 mV row is the specification's limit, and the other limits are the plan's budgets. Every
comparator's offset, code and residual is in the section on offsets before and after trim.

The servo biases both of the detector comparator's pairs at its input common mode behind the level
shift, which it takes from the detector comparator bench's two common-mode runs (0.465, 0.435 and
0.490 V). These servo figures are the comparator's own. The followers' offset (about 23 mV at the
fixed seed, see the detector comparator's figures under the clock path) reaches the comparator only
through the detector cell, which the servo deck does not hold. Before the level shift was built the
comparator sat at the averagers' common mode (0.300, 0.243 and 0.340 V), where at tt its step was
only 1.68 mV and its range toward its sign 52 mV (a separate servo run of that comparator).

The trim at ss_hot first left 13.4 mV, because the comparator remembered its last decision. At
ss_hot the two reset devices left DP and DN 30 mV short of the supply and up to 12 mV apart in the
direction of the last decision, so successive approximations settled on sticky thresholds. A 1-fin
PMOS now shorts DP and DN during reset, and every trim capacitor is 1.5 % larger to make up the trim
gain that it takes. With the fixed-seed mismatch the least range toward the needed sign at ff_cold
is 62.5 mV, short of the plan's 75 mV, but every comparator there ends within 3.9 mV of its tap.

### Crossed corners

The comparator and T/H block runs were made once at the four crossings of
`simulation/crossed_corners.toml` (`python3 -m benches.blocks.strongarm --corner NAME`, and the same
for `benches.blocks.track_hold`). The comparator rows come from the cell with its reset equalizer,
and the T/H rows from runs before it. At these corners the hold nodes sit at the CTLE's own output common
mode from an operating point with nominal devices, given in the first row. Schematic.

| Figure | ss_cold | ff_hot_low | ss_hot_rc_low | ff_cold_rc_high | Budget |
|---|---|---|---|---|---|
| Hold-node common mode | 0.465 V | 0.416 V | 0.446 V | 0.478 V | |
| Delay at 1 mV, clock to SR latch output | 126.4 ps | 86.5 ps | 125.6 ps | 75.9 ps | 150 ps |
| Largest trim step (nine code pairs) | **3.09 mV** | 2.15 mV | 2.47 mV | **3.01 mV** | at most 3 mV |
| Trim range, each sign | ±98.6 mV | **±63.4 mV** | ±77.1 mV | ±92.6 mV | at least ±75 mV |
| Reference-pair to signal-pair gain at 120 mV | 0.978 | 0.947 | 0.973 | 0.953 | |
| Energy a decision | 10.4 fJ | 9.1 fJ | 8.6 fJ | 13.1 fJ | 16 fJ |
| T/H tracking bandwidth | 4.45 GHz | 7.55 GHz | 6.56 GHz | 5.04 GHz | above 4 GHz |
| T/H settling error at 125 ps | 4.60 % | 0.46 % | 0.93 % | 3.10 % | |
| T/H differential pedestal, worst of ±50 mV | −1.26 mV | −1.63 mV | −1.35 mV | −1.72 mV | |
| Kickback peak at the hold node | 1.85 mV | 2.15 mV | 1.86 mV | 2.03 mV | |
| Droop over the hold phase | 0.75 mV | 1.17 mV | 0.82 mV | 0.99 mV | |
| kT/C noise, differential | 0.69 mV rms | 1.02 mV rms | 1.02 mV rms | 0.69 mV rms | |

Three of these figures miss the budgets set for the locked corners. At
ff_hot_low the trim reaches only ±63.4 mV, because the hold nodes sit 45 mV lower than at tt and the
input pair's overdrive shrinks with them. At ss_cold and ff_cold_rc_high the largest step is 3.09 and
3.01 mV, which still leaves a trimmed comparator within 1.6 mV of its null. The comparator rows
come from the bench whose delay deck walks its input onto the running threshold first (294 to 356
CPU-s a crossing). A comparator that fires every period resets its integration nodes short of VDD,
and at ss_hot_rc_low its threshold sits 1.6 mV below that of a first firing from the operating
point (0.6 mV at ff_hot_low, none at the cold crossings). The earlier deck took the first firing's
threshold and gave no decision there.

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
decks' 1 Gohm node shunt, so its ff_cold column comes from that later run. Both runs predate the
detector and load each qbuf output with 1 fF in its place. The detector now sits on the CK nets, and
these two tables have not been rerun with it.

### Quadrature detector

The detector takes the four T/H switch clocks (the slices' CK nets, through a short tap wire) into
four XOR gates of one design. Gate 1 forms XOR(I, Q) and gate 2 XOR(Q, Ib), each with the earlier
phase on pin A, so the gates' pin-to-pin delay enters both products alike. Gates 3 and 4 form
XOR(Ib, Qb) and XOR(Qb, I) only so that every phase drives exactly one A pin and one B pin. Each
product of interest feeds a three-pole RC averager, and the comparator (a strongarm at xlane.xdetcmp)
compares the two averages with its reference pair at their common mode. With Q late the I-to-Q pulses
are wider than the Q-to-Ib pulses, so DET = 1 means Q is late and the loop raises F.

The averagers' common mode sits at about 0.46 of the supply (0.32 V at tt), where the comparator's
NMOS pairs are slow at ss_hot and make no decision at ss_cold. A level shift therefore sits between
the averagers and the comparator. A PMOS follower on each averager output drives AVGP and AVGN, and a
matched follower on the averagers' common mode (cmavg, from two 10 MΩ resistors) drives AVGCM, the
comparator's reference pair. A follower's lift is its gate-source voltage, which falls by about 0.1 V
from −40 to 125 °C, so the followers' current is not fixed. A small loop sets it instead: an error
amplifier holds AVGCM on a tap at 0.663 of the supply, and the signal followers take the same
current, so all four comparator inputs sit there. The tap lies within 25 mV of the CTLE's output
common mode at every corner and crossing. The followers keep 0.93 to 0.96 of the detector's gain.

DETCAL opens the switches between the averagers and the followers and ties both followers' gates to
cmavg. The comparator then sees the followers' offset on top of its own and no skew, and its trim
takes out both. The comparator's own CAL is tied low in the lane, because it would short the
followers' offset out of the trim.

Schematic, `python3 -m benches.blocks.quad_detector --corner CORNER`, nominal devices, both qbufs at
F = 32 with four coarse cells, real clkbufs and T/H switches, comparator clock loads of 10.5 fF a
slice and the detector comparator on slice 0's comparator clock. Each skew is its own 12 ns run with
the averagers started near their final values, and the figures are means over the last nanosecond.
The spacing error is half of the I-to-Q spacing less the Q-to-Ib spacing at the T/H turn-off, and
the null is the spacing error at which the comparator input would be zero.

| Figure | tt | ss_hot | ff_cold | Budget |
|---|---|---|---|---|
| Gain at the comparator inputs | 6.11 mV/ps | 5.88 mV/ps | 6.25 mV/ps | at least 5 mV/ps |
| Null, spacing error | 0.28 ps | 0.41 ps | 0.13 ps | at most 0.3 ps |
| Ripple at the last averager node, differential | 0.13 mV | 0.08 mV | 0.20 mV | at most 0.2 mV |
| Ripple at the comparator inputs, kickback included | 0.30 mV | 0.22 mV | 0.44 mV | |
| Averager common mode | 0.320 V | 0.295 V | 0.345 V | |
| Comparator input still moving at the end | 0.30 mV/ns | 0.25 mV/ns | 0.23 mV/ns | |
| CPU, three runs | 801 s | 794 s | 772 s | |

The ripple is peak to peak after taking out the settling slope. The null at ss_hot misses the plan's
0.3 ps for the gates, and the residue of the settling is part of it.

#### Fast and quiet averagers

The loop searches on a fast averager and tracks on the quiet one. With DETFAST high, a 4-fin
transmission gate bypasses each first-stage resistor, and 3 k and 15 k behind 2-fin and 1-fin gates
shunt the second and third. The capacitors are the same in both modes, so the charge carries over
when the loop switches. The XOR gates' own output resistance (about 16 kohm averaged over a period)
adds to the first resistor in both modes, which is why the quiet averager is twice as slow as its
ladder alone and why the fast one cannot go much faster without smaller capacitors. The gates'
output level depends on their load, so the fast mode has about 1.45 times the quiet gain.

Schematic, `python3 -m benches.blocks.quad_detector --corner tt --averagers`: the nominal detector
alone on ideal clocks (25 ps edges, 200 ohm sources), +8 ps, both averagers from zero differential,
50 ns, 155 CPU-s. The slowest pole is fitted to one-period means after 8 ns, and the ripple is at
the comparator inputs over the last nanosecond.

| Figure | Quiet | Fast |
|---|---|---|
| Slowest pole, tt | 7.05 ns | 3.85 ns |
| Settling to 1 % from zero, tt | 35.2 ns | 18.2 ns |
| Ripple at the comparator inputs, tt | 0.009 mV | 0.49 mV |

Design runs of the same deck before the command existed gave a fast ripple of 2.0 mV at ff_cold and
0.1 mV at ss_hot, with the slowest fast pole at about 4.2 ns at ss_hot against 8 ns quiet. A fine
step at ss_hot (0.42 ps) gives about 3.7 mV at the fast gain, so the fast ripple stays below one step
everywhere. In the lane DET passes two flops on the word clock, so the fast averager gets about 4 ns
of each 8 ns search decision, about one slowest time constant at ss_hot.

The table above comes from runs before the level shift was built. With it,
`python3 -m benches.blocks.quad_detector --corner ss_hot --workers 1` gives a gain at the comparator
inputs of 5.65 mV/ps, a null of 0.411 ps, a ripple of 0.029 mV at the last averager node and 0.204 mV
at the comparator inputs, for 967 CPU-s. The averager node is quieter, probably because the
comparator's kick now reaches it only through the followers' gates. The cell holds 82 transistors where it held 54, and a 12 ns run of the
detector alone at ss_hot takes 20.6 CPU-s against 13.3 before.

With the fixed-seed mismatch on the detector, its comparator, both qbufs and the clkbufs
(`--mismatch`, tt, 741 CPU-s) the gain is 6.11 mV/ps and the null 0.01 ps, while the clock path's own
mismatch leaves a spacing error of −0.73 ps at zero bench skew. These are the figures that
`detector_figures` gives the model.

### Detector comparator

The detector comparator is a `strongarm` like the data comparators, with the same trim and the same
foreground routine. Behind the level shift it decides at about the data comparators' common mode, so
its delay follows theirs. Schematic, nominal devices,
`python3 -m benches.blocks.detector_comparator --corner CORNER`. The bench runs the detector cell
from bench clocks in exact quadrature for 12 ns to find the averagers' common mode, then two detectors
at ±2 ps of skew for 10 ns from that level, and takes the comparator's common mode and the gain from
the last 2 ns. It runs the CTLE's operating point for the data comparators' common mode. For the
delay it drives the comparator at code +0 at that common mode, each input and the reference pair
through 5 kΩ and 20 fF (about a follower at tt and the cell's output capacitor), finds its threshold
in eight one-firing runs, and fires it at 1 mV above, below and above the threshold.

| Figure | tt | ss_hot | ff_cold | Budget |
|---|---|---|---|---|
| Averagers' common mode | 0.321 V | 0.295 V | 0.347 V | |
| Comparator inputs (AVGP, AVGN), common mode | 0.465 V | 0.434 V | 0.490 V | |
| Reference pair (AVGCM) | 0.465 V | 0.437 V | 0.489 V | |
| Data comparators' common mode (CTLE output) | 0.462 V | 0.431 V | 0.486 V | |
| Distance of the farther pair | 3.9 mV | 6.3 mV | 4.1 mV | at most 30 mV |
| Detector gain at the comparator, bench clocks | 5.96 mV/ps | 5.52 mV/ps | 6.03 mV/ps | at least 5 mV/ps |
| Gain after the shift over gain before it | 0.961 | 0.929 | 0.956 | |
| Delay at 1 mV, later and first SR output | 99.3, 78.0 ps | 147.8, 117.9 ps | 67.5, 52.2 ps | at most 150 ps |
| Followers' offset with the fixed-seed mismatch | 23.3 mV (3.9 ps) | 22.4 mV (4.1 ps) | 23.0 mV (3.8 ps) | inside the trim range |
| CPU | 90.5 s | 86.9 s | 89.1 s | about 100 s |

The followers' offset is what the comparator sees across its inputs with DETCAL asserted, from a 6 ns
run of the detector with the fixed-seed mismatch of xlane.xdet. It is the same at every corner, because
it comes from the followers' threshold draws, and at about 23 mV it uses a third of the comparator's
trim range (±76 to ±90 mV at the data comparators' common mode, see the sampler's figures). The same
run puts the reference pair 27 to 30 mV above the inputs' common mode. Both pairs see that shift
during the trim and in operation alike, so it leaves no offset behind the trim.

The level shift draws 14.6 µA at tt (10.2 µW), 39.7 µA at ss_hot, where the loop raises the followers'
current to keep their lift, and 3.2 µA at ss_cold (design runs of the nominal detector with the
shift on a supply of its own). The rest of the detector draws 49 µA at tt.

At the averagers' own common mode the comparator fails the row. The same bench with the
comparator driven at 0.25 V at ss_hot, and at 0.261 V at ss_cold (`--common-mode`, a design run),
made no decision at 1 mV from its threshold, so the delay measure was missing and the bench stopped
with an error. With the clock period doubled to 1 ns (a design run) the comparator at 0.25 V at ss_hot
still made no decision.

### Duty spread

The detector sees I, Q and Ib, so once the loop has centred Q between I and Ib, the duty errors of
the two buffers (eI, the I-to-Ib spacing less half a period, and eQ the same for Q and Qb) go
straight into the Ib-to-Qb and Qb-to-I spacings. Schematic, `python3 -m benches.blocks.duty`, 40 seeds
(thalweg-rx-1/duty0 to duty39) on every device of both qbufs and the four clkbufs, ss_hot, F = 32,
four cells a buffer, 2101 CPU-s.

| Figure | ss_hot | Budget |
|---|---|---|
| Sigma of eI | 1.29 ps | 0.3 ps, or a duty trim |
| Sigma of eQ | 1.40 ps | 0.3 ps, or a duty trim |

Both are four times the budget, so the buffers need a duty trim closed by a detector pair that
includes Qb. The trim is not built. What it would be is in the failure note on the duty spread.

### Crossed corners

The qbuf, clkbuf and detector block runs were made once at the four crossings of
`simulation/crossed_corners.toml` (`python3 -m benches.blocks.qbuf --corner NAME`, the same for
`benches.blocks.clkbuf`, and `benches.blocks.quad_detector --corner NAME --workers 1`). Schematic,
nominal devices, loads as in the tables above.

| Figure | ss_cold | ff_hot_low | ss_hot_rc_low | ff_cold_rc_high | Budget |
|---|---|---|---|---|---|
| Relative fine step, worst | 0.464 ps | 0.226 ps | 0.341 ps | 0.274 ps | at most 0.5 ps |
| Fine range | 23.2 ps | 13.6 ps | 20.8 ps | 13.4 ps | |
| Coarse step over fine range, worst | 0.409 | 0.392 | 0.399 | 0.400 | at most 0.45 |
| Total relative range, each way | 45.2 ps | 27.2 ps | 40.8 ps | 26.7 ps | at least 20 ps |
| Rise and fall tuning mismatch, fine and total | 1.3, 1.3 % | 1.4, 1.5 % | 2.1, 2.4 % | 0.7, 0.6 % | at most 5 % |
| I duty error | 0.15 ps | 0.06 ps | 0.20 ps | 0.09 ps | 0.5 ps with Ib |
| Power a quadrature buffer | 205 µW | 204 µW | 183 µW | 275 µW | |
| CKIN to CK fall (clkbuf) | 23.7 ps | 18.6 ps | 26.4 ps | 15.2 ps | |
| CK fall to CKCMP rise | 31.6 ps | 28.0 ps | 37.1 ps | 22.2 ps | |
| CKB rise after CK fall | 1.89 ps | 2.06 ps | 2.49 ps | 1.35 ps | |
| HOLD = 1, CK peak | 10.5 mV | 15.8 mV | 12.8 mV | 15.8 mV | |
| Detector gain at the comparator inputs | 5.86 mV/ps | 5.83 mV/ps | 6.26 mV/ps | 6.12 mV/ps | at least 5 mV/ps |
| Detector null, spacing error | **0.374 ps** | 0.194 ps | **0.349 ps** | 0.200 ps | at most 0.3 ps |
| Detector ripple at the last averager node | 0.09 mV | 0.16 mV | 0.17 mV | 0.12 mV | at most 0.2 mV |
| Averager common mode | 0.302 V | 0.303 V | 0.285 V | 0.345 V | |
| Detector comparator inputs, common mode | 0.441 V | 0.437 V | 0.433 V | 0.490 V | |
| Detector comparator reference pair | 0.443 V | 0.438 V | 0.436 V | 0.489 V | |
| Data comparators' common mode (CTLE output) | 0.465 V | 0.416 V | 0.446 V | 0.478 V | |
| Distance of the farther pair | 24.1 mV | 21.6 mV | 13.2 mV | 12.5 mV | at most 30 mV |
| Detector gain after the level shift, bench clocks | 5.70 mV/ps | 5.47 mV/ps | 5.82 mV/ps | 5.88 mV/ps | at least 5 mV/ps |
| Detector comparator delay at 1 mV | 134.2 ps | 89.0 ps | 128.8 ps | 76.4 ps | |

Figures outside their budget are in bold. Only the detector null misses, at the two crossings with
slow devices, as it does at ss_hot. The detector comparator rows come from
`python3 -m benches.blocks.detector_comparator --corner NAME` on the cell with the level shift, with
nominal devices and bench clocks, and the other rows from runs before the level shift was built. The
ss_hot_rc_low column of those rows comes from the bench whose delay deck first walks its input onto
the comparator's running threshold (118 CPU-s). Its earlier delay deck took the threshold of a first
firing from the operating point, 1.6 mV above the running one there, and gave no decision. The other
three delays are from that earlier deck. In every one of these runs the nulls found at −2, 0 and +2 ps
agree within 0.001 ps, so the detector is linear over that span and the model's detector figures
are taken from the runs at ±2 ps alone.

The quad bench ran once at ss_cold at both skews (`make quad-ss-cold`, the two cells side by side with
one or two other runs of ours and two or three others on the 8 cores, load average about 6). Schematic,
fixed-seed mismatch, quad deck at a 2 ps step, as in the sign-off.

| Figure at ss_cold | −8 ps | +8 ps | Limit |
|---|---|---|---|
| Detector trim code, trimmed offset | +8, −2.38 mV (−0.43 ps) | +8, −2.38 mV (−0.43 ps) | |
| Search, F after each decision | 16, 8, 4, 6, 7, 7 | 48, 56, 60, 58, 57, 56 | |
| Stop, F and coarse I/Q at the end | 104.6 ns, 9, 4/4 | 112.6 ns, 53, 4/4 | |
| Mean spacing deviations over the last 16 cycles | −0.94, +1.02, −0.99, +0.90 ps | −0.47, +0.49, −0.56, +0.56 ps | |
| Quadrature error | 1.28 ps | 0.58 ps | 3 ps |
| CPU, small decks / quad deck | 606 / 1310 s | 610 / 1412 s | |
| Wall time | 33 min | 35 min | |

Both skews meet the specification's 3 ps, and the trim codes of the two runs agree. The comparator
decides at ss_cold behind its level shift, and the loop acquires without a coarse move. Its searches
still overshoot, because the fast averager lags the 8 ns decisions at the cold corner: at −8 ps F ran
down to 4 and tracking took four decisions back up to 11, and at +8 ps the search ended at 56 and
tracking took five down to 51. In both runs Q sits 0.5 to 1 ps early between I and Ib. The trimmed
offset (−0.43 ps) and the detector's null at this crossing with nominal devices (0.374 ps) are of
that size, and these runs do not separate the causes.

### Sampled-edge table

The model takes each buffer's T/H turn-off delay against its codes from
`benches.blocks.qbuf.sampled_edge_table`, with the fixed-seed mismatch on both qbufs and the four
clkbufs and T/H switches. It simulates 8 fine codes (code 0, each bit alone and 63) and the coarse
settings of 0, 4 and 8 cells in one transient of 10 settings, where fine code 32 at four cells a
buffer is also the coarse curve's middle point. It fills in the other fine codes from the bits' own
delays through one quadratic term for the bank's compression, fitted on code 63. The coarse cells are
equal capacitors, so the delay is the same law in the cell count, a quadratic through the three
settings. The deck runs at a 2 ps step at tt and ss_hot and at 1 ps elsewhere, since the fastest
edges, at ff_cold, need the finer step (see the note on the quadrature sweep's time step).

The schedule was 13 settings before, with fine code 31 and coarse cells 2 and 6 as well, and both
fits printed their worst residual there (0.04 to 0.05 ps on the fine curve and 0.01 to 0.09 ps on
the coarse one). We rebuilt the tables from the waveforms of the clean-clone sign-off run of 24b8377
without those settings. The fine curve moved by at most 0.011 ps and the coarse curve by at most
0.021, 0.068 and 0.007 ps at tt, ss_hot and ff_cold, against a least fine step of 0.08 ps and a
coarse cell of 2.0 to 4.9 ps. Without those settings each fit passes exactly through its points, so
the block run no longer prints a fit residual. What still tests the fine law is the Q buffer, whose
delays at the same fine codes must follow the I buffer's curve (`q_buffer_residual_ps`).

At tt the 13 settings took 308 CPU-s in the model bench's clock-path stage, against 489 CPU-s for the
earlier schedule of 20 settings (11 fine codes and all nine coarse settings) on the same busy machine.
The two tables agree within 0.010 ps on every fine code and within 0.010 ps on the path skews. The
coarse curve agrees within 0.069 ps, at one cell, where the earlier table's first cell moved the delay
3.12 ps and the others 3.13 to 3.22 ps each (schematic, seed thalweg-rx-1, `python3 -m benches.blocks.qbuf
--corner tt --sampled-edge` before the change and `python3 -m benches.run_lane --model-only --corner tt`
after it).

| Figure | tt |
|---|---|
| Fine range, one buffer, code 0 to 63 | 8.37 ps |
| Largest fine step (code 15 to 16) | 0.20 ps |
| Coarse cell, one buffer | 3.12 to 3.22 ps |
| Nine coarse settings, 0 to 8 cells | 25.36 ps |
| Static skew of slices 1, 2 and 3 against slice 0, beyond the codes | −0.50, +0.06, −0.43 ps |
| Worst fit residual on the multi-bit codes | 0.04 ps |
| Q buffer against the I buffer's table, worst | 0.09 ps |

The fine curve is the I buffer's (slices 0 and 2). The Q buffer follows it within 0.09 ps at the codes
it ran, so the model uses one table for both. The static skew is each turn-off's distance from its
quarter-period place at F = 32 and four cells a buffer, less what the table already gives for Q on 31
and I on 32. It comes from the mismatch of the buffers and clkbufs. The loop moves Q and Qb together, so it
removes slice 1's part and leaves slice 2's and the difference between slices 3 and 1.

### Quadrature error after calibration

The quad bench closes the loop on transistors. It holds both qbufs, the four clkbufs with their real
T/H switches, the detector and its comparator, with the fixed-seed mismatch. Each comparator clock
pin is stood in for by the capacitance measured on a real comparator in the same command. The RTL
(trim_fsm and quad_loop, under `benches/rtl/quad_bench.sv`) runs in Icarus through d_cosim from reset.
Every run first trims the detector comparator in its own deck, so the trim codes at −8 and +8 ps come
from two runs. The comparator's inputs and reference pair sit where the detector's followers put them
with DETCAL asserted, from a 6 ns run of the detector cell with its mismatch in the same command, so
the trim covers the followers' offset (about 23 mV at the fixed seed) as it does in the lane. After
the trim the same deck ramps the comparator's inputs from −6 to +6 mV, and the middle of the band
where DET turns is the trimmed offset, which the bench turns into ps with the gain of two
16 ns runs of the detector alone on ideal clocks. The loop then acquires on the fast averager and
tracks on the quiet one. The deck stops at the first decision after the tracking has turned back
once, so the last 16 cycles lie in the loop's own dither around its null. The figure is the worst
deviation from 125 ps of the four spacings between T/H turn-off instants over those 16 cycles.
Schematic, `python3 -m benches.quad --corner CORNER --skew-ps SKEW`.

The sign-off run of `.ci/run` on a clean clone of f3e67a5 gave, cell by cell (schematic, the six
cells side by side with the other benches, about 93 % of a core each):

| Corner, bench skew | Trim code | Trimmed offset | Stop | F, coarse I/Q at the end | Mean spacing deviations | Error | CPU, small decks / quad deck | Wall |
|---|---|---|---|---|---|---|---|---|
| tt, +8 ps | +8 | −0.59 mV, −0.10 ps | 80.6 ns | 61, 4/4 | −0.04, +0.04, −0.05, +0.05 ps | 0.48 ps | 523 / 1195 s | 1826 s |
| tt, −8 ps | +8 | −0.59 mV, −0.10 ps | 144.6 ns | 23, 3/5 | −0.25, +0.31, −0.18, +0.11 ps | 0.49 ps | 541 / 2080 s | 2797 s |
| ss_hot, +8 ps | +7 | −1.37 mV, −0.24 ps | 96.6 ns | 49, 4/4 | −0.67, +0.56, −0.47, +0.57 ps | 1.04 ps | 536 / 1368 s | 2037 s |
| ss_hot, −8 ps | +7 | −1.37 mV, −0.24 ps | 112.6 ns | 10, 4/4 | −0.38, +0.37, −0.13, +0.13 ps | 0.77 ps | 539 / 1573 s | 2261 s |
| ff_cold, +8 ps | +9 | −0.19 mV, −0.03 ps | 128.6 ns | 52, 5/3 | +0.20, −0.11, +0.12, −0.20 ps | 0.34 ps | 503 / 1891 s | 2560 s |
| ff_cold, −8 ps | +9 | −0.19 mV, −0.03 ps | 128.6 ns | 7, 3/5 | +0.17, −0.04, +0.12, −0.25 ps | 0.30 ps | 516 / 1864 s | 2552 s |

Every cell meets the specification's 3 ps and the stretch goal of 1.5 ps, and the trim codes of the
two skews agree at every corner. At tt and ss_hot, +8 ps, the search ended within one code of where
tracking settled and the deck stopped at 81 and 97 ns. At ss_hot, −8 ps, the search ended at F = 7, five
codes below where tracking turned back (12), so that deck ran 113 ns (sign-off run of afc9766, whose
log lists the codes after each decision). At
ff_cold both skews need one coarse move, so each deck holds two searches and ran 128.6 ns, and at
tt, −8 ps, the one coarse move took the deck to 144.6 ns.

Two trials outside the sign-off tested a cheaper quad deck (schematic, the same command with a
2.5 ps step, three quad cells and two or three other runs on the 8 cores). At tt, −8 ps, the cell
gave an error of 0.58 ps for 494 CPU-s of small decks and 1,829 of quad deck, and at tt, +8 ps, it
repeated the sign-off's codes and moved the error from 0.48 to 0.60 ps, so the deck keeps its 2 ps
step (see the failure note on the quad cell's CPU budget). Neither the CPU budget of 1,300 s a cell
nor the 25-minute wall time is met, as the section on simulation cost shows.

`make quad-ss-cold` runs the bench at ss_cold at −8 and +8 ps, outside the sign-off. Its figures are with
the crossed corners of the clock path above.

### Quadrature generator sweep

The sweep characterizes the quadrature generator alone: both qbufs, the four clkbufs with their T/H
switches, and the detector with its comparator, all with the fixed-seed mismatch, at tt, ss_hot and
ff_cold and at wire scales 1 and 2. A loop closed on transistors costs about 1500 CPU-s a point, so
66 such points are out of reach. The buffers' delay against code and the detector's line do not
depend on the bench skew, so one set of transistor runs per corner and wire scale serves all eleven
skews (−10 to +10 ps in 2 ps steps), and the RTL closes the loop on those tables. In every detector
run, the spacing error measured on transistors agreed within 0.03 ps with what the tables predict.

| Part | Level | How |
|---|---|---|
| T/H turn-off delay against fine code and coarse cells, static skew of each slice | transistors (schematic) | one transient of the sampled-edge schedule at 0 ps skew, as `benches.blocks.qbuf.sampled_edge_table`; the I buffer's table serves both buffers |
| Detector gain and null | transistors (schematic) | two 12 ns runs at −2 and +2 ps with the detector comparator, less the followers' offset from a 6 ns run with DETCAL asserted |
| Spacings at any codes and skew | tables | bench skew, the buffers' delays at their codes, and the static skews |
| Detector output | table | the line through the two detector points |
| Averager | table | its three RC poles with the cell's R and C at the corner and their wire loads, stepped once a word; the output switch, its 20 fF and the 10 Mohm tap are left out |
| Detector comparator | ideal | trimmed exactly against the followers' offset, no noise, followed by the logic's two DET flops |
| Loop | RTL | `rtl/quad_loop.sv` in Icarus under cocotb, from reset at each skew, acquisition and then 32 tracking decisions |
| Error after calibration | tables | worst deviation from 125 ps of the four T/H spacings at the codes of the last 8 decisions |

The transistor decks run at a 2 ps step at tt and ss_hot. At wire scale 1 this kept the sampled-edge
tables within 0.07 ps of the 1 ps runs, and the detector null within 0.02 ps at tt. At ff_cold a
2 ps step moved a static skew by 0.14 ps and the null by 0.07 ps, so ff_cold runs at 1 ps. The
detector output is given at the reset codes (F = 32, four cells a buffer) and is read off the ±2 ps
line. It runs from about −64 mV at −10 ps to +55 mV at +10 ps, and beyond ±2 ps only its sign
matters to the loop.

In the lane the detector comparator is trimmed with DETCAL asserted, which takes the followers'
offset (about 23 mV with the fixed-seed mismatch) out of its inputs. The sweep takes the same offset,
measured on the detector with DETCAL asserted at each corner and wire scale, out of the comparator
input before it fits the detector's line. The trim's own residual (at most half a step, 0.03 to
0.24 ps in the quad bench's trimmed offsets) is left out.

Run: `make quad-sweep` (`python3 -m benches.quad_sweep --jobs 2`, all three corners at wire scales 1
and 2) at commit 8ec7a1f, 3896 CPU-s in all. Gain and null are schematic. The codes are the RTL's,
closed on schematic tables, and the error comes from the schematic tables at those codes.

| Corner | Wire scale | Gain | Followers' offset | Null | F, coarse I/Q at −8 ps | at 0 ps | at +8 ps | Worst error (skew) | CPU |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1 | 5.96 mV/ps | 23.33 mV | +0.04 ps | 24, 3/5 | 28, 4/4 | 58, 4/4 | 0.60 ps (+2) | 519 s |
| tt | 2 | 6.03 mV/ps | 23.32 mV | +0.11 ps | 22, 3/5 | 28, 4/4 | 58, 4/4 | 0.67 ps (−2) | 549 s |
| ss_hot | 1 | 5.76 mV/ps | 22.38 mV | −0.03 ps | 9, 4/4 | 28, 4/4 | 48, 4/4 | 1.03 ps (+4) | 535 s |
| ss_hot | 2 | 5.84 mV/ps | 22.35 mV | +0.09 ps | 9, 4/4 | 30, 4/4 | 48, 4/4 | 1.18 ps (+6) | 513 s |
| ff_cold | 1 | 6.00 mV/ps | 22.97 mV | −0.08 ps | 7, 3/5 | 30, 4/4 | 51, 5/3 | 0.39 ps (−2) | 921 s |
| ff_cold | 2 | 6.05 mV/ps | 22.98 mV | −0.03 ps | 9, 3/5 | 29, 4/4 | 51, 5/3 | 0.41 ps (0) | 839 s |

![Quadrature error after calibration and the loop's end codes against bench skew](plots/quad_sweep.png)

The plot is written by `benches/quad_sweep.py` in the same run. Every one of the 66 points
calibrates. The worst error, 1.18 ps at ss_hot with doubled wire loads and +6 ps, meets the
specification's 3 ps and the stretch row's 1.5 ps. Most of it is the loop's own dither: the averagers
and the DET flops lag the 8 ns decisions, so tracking spans several fine codes around the null, and
at that point the codes account for 1.01 ps against 0.09 ps of detector null and 0.09 ps of duty.
Doubling the wire loads moves the null by +0.07 ps (tt), +0.12 ps (ss_hot) and +0.05 ps (ff_cold),
the gain by about 1 %, and the worst error by +0.02 to +0.15 ps.

At ±8 ps and wire scale 1 the sweep agrees with the quad bench's transistor runs in the sign-off. The
end codes are equal or within three fine codes (58 against 61 at tt and +8 ps, 9 against 10 at
ss_hot and −8 ps, 51 against 52 at ff_cold and +8 ps), and the errors agree within 0.11 ps (0.43,
0.51, 0.77, 0.94, 0.34 and 0.26 ps against 0.49, 0.48, 0.77, 1.04, 0.30 and 0.34 ps at tt, ss_hot
and ff_cold, −8 and +8 ps). The Q buffer uses the I buffer's table, which it follows within 0.07 to
0.17 ps.

The earlier sweep, made before the detector's level shift was built (commit 3b499c1), gave nulls of
−0.11 to +0.12 ps and a worst error of 1.00 ps. Run again on the design with the level shift but
without the followers' offset taken out, it put every null near −3.8 ps and every point at 4.0 to
4.9 ps (see the failure note on the sweep without the followers' offset trim).

## Model

The link model in `model/` decides PRBS7 and PRBS15 bit by bit from figures measured on the blocks at one corner, and it gives the statistical BER that a 143-bit transistor run cannot. The data path starts from the pulse response at the hold node, which the front end's transistors give through the channel ladder (long channel at high boost, short channel at low boost). For bit n, held in slice k = n mod 4 at its own instant t_k, the linear hold-node voltage v[n] is the sum over all symbols s_m = ±1 of s_m p(t_k + (n − m) UI). We then pass it through the CTLE's large-signal DC transfer (scaled by its small-signal gain, so only large swings compress), add the CTLE offset at the DAC word in use, and let each held sample keep two shares of earlier ones. A slice starts tracking one window W before its sample from its own old sample, so it keeps a share c of that sample's distance from the front end's output at that moment. When a slice starts tracking, its old charge also kicks the CTLE output, and the slice that samples next keeps a share k of that kick. With f(t) the front end's output:

held[n] = f(t_n) + c (held[n − 4] − f(t_n − W)) + k (held[n − 3] − f(t_n − W + UI))

Each comparator switches at its nominal threshold plus its offset at its trim code, the capture logic's majority bubble correction is applied, and the codes clip at 0 and 7 beyond ±120 mV as the flash does. The codes go through `model/equalizer.py` with the mode's presets. Slices 1 and 3 (Q and Qb) move by the bench's I/Q skew plus the difference of the two buffers' sampled-edge delays at their codes, and every slice carries its static clock path skew.

### Whole pulse

The transient pulse run ends 16 UI after the pulse's bit starts, which holds the cursors near the main one with the front end's nonlinearity but cuts the channel's skin-effect tail. Past the window we continue the pulse with the linear cascade of the same path. The channel ladder of the mode (the ABCD matrices of the element table that generates the SPICE ladders, without the bulk delay, as in the pulse deck) is driven by the bench transmitter's 50 Ω a side and loaded by the pads' measured differential impedance. The hold node's response to the pads comes from an AC run of the pulse deck's front end and slices at the same corner with the same mismatch, driven at the pads through the board capacitors (`benches/frontend_ac.py`, 1 MHz to 100 GHz at 50 points a decade). The pulse of the cascade is the inverse FFT of that transfer times the transmitter's trapezoid symbol, on the window's 1 ps grid.

The two are joined where they agree best. From four UI after the main cursor to half a UI before the window's end we take the instant where the difference between transient and cascade, averaged over one UI, is least, and switch from one to the other there. The cascade then runs until a power law a n^−p fitted to the cursors in the second half of the kept tail leaves less than 0.5 % of the main cursor in its closed-form remainder, a ζ(p, N + 1) past cursor N. The FFT span doubles from 65.5 ns until that cursor lies within a quarter of it, so the tail's wrap-around stays far below the remainder. A tail that still holds 0.5 % of the main cursor 4,194 UI (524 ns) after it is an error, as is a missing or malformed AC table, and so is a cascade that differs from the transient window by more than 0.1 % of the main cursor rms over the overlap, which an AC table of another corner or boost does (0.2 to 0.7 %). The model bench then prints no BER.

Model, `python3 -m benches.run_lane --model-only --corner CORNER --figures FILE`, where FILE is the logic bench's block figures of the corner (`benches/logic/figures/CORNER.json`, from the model stage of the sign-off run of a clean clone of commit c3c5274) with the AC table of `python3 -m benches.frontend_ac --corner CORNER` added:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Join after the pulse's start, long / short | 1792 / 1903 ps | 1136 / 1914 ps | 1798 / 1893 ps |
| Transient against cascade at the join, long / short | 0.014 / 0.019 mV | 0.010 / 0.020 mV | 0.012 / 0.016 mV |
| Tail kept, long / short | 572 / 420 UI | 570 / 412 UI | 588 / 428 UI |
| Fitted exponent p at the tail's end, long / short (tt) | 3.0 / 2.3 | | |
| Remainder past the kept tail, share of the main cursor | 0.49 % / 0.49 % | 0.49 % / 0.50 % | 0.49 % / 0.50 % |
| Cursors past the transient window, share of the main cursor, long / short | 21.1 % / 7.3 % | 21.9 % / 7.0 % | 23.2 % / 7.9 % |

The main cursor of the cascade is 3 % above the transient one, because the one-symbol transient already meets the CTLE's compression, and in the overlap the two differ by 0.016 mV rms (long, tt). The exponent comes out steeper than the n^−1.5 of the skin effect because the ladder's skin branches stop at 10 MHz, below which its series resistance is flat. The board capacitors are left out of the continuation. They would add a droop with a time constant near 1.6 µs, which only a pattern with a long-run DC imbalance would see.

### Block figures

One JSON file a corner holds the figures, and `model/figures.py` loads it and rejects any missing, extra or malformed entry. `python3 -m benches.model_figures --corner CORNER` writes it into `build/model/CORNER/figures.json` from block runs with the fixed-seed mismatch.

| Key | Contents | Source |
|---|---|---|
| `corner`, `seed`, `wire_scale` | run context | |
| `comparator_offset_mv`, `comparator_trim_step_mv` | 4 × 7, slice k, comparator j, offset at trim code 0 and mean step | `benches.servo.comparator_offsets` |
| `comparator_trim_range_mv` | least range each way | same |
| `detector_comparator_offset_mv`, `detector_comparator_trim_step_mv` | the quadrature detector's comparator | same |
| `ctle_offset_mv` | `high` and `low` boost, at code 0 | `benches.blocks.ctle.offset_table` |
| `ctle_dac_mv` | per boost, `bits` and `bits_negative`: five shifts each, OFS0 first, for sign 0 and sign 1 | same |
| `detector_gain_mv_per_ps`, `detector_null_ps` | detector comparator input per ps of spacing error (positive when Q is late), and its null | `benches.blocks.quad_detector.detector_figures` |
| `qbuf_fine_ps`, `qbuf_coarse_ps` | one buffer's sampled-edge delay against fine code (64) and coarse cells on (9), from 0 | `benches.blocks.qbuf.sampled_edge_table` |
| `clock_path_skew_ps` | static T/H turn-off error of each slice, slice 0 is 0 | same |
| `track_hold_carry`, `track_hold_kick`, `track_hold_window_ps` | c, k and W above | `benches.blocks.track_hold.carry`, the front end with four clocked slices and the lane's mismatch |
| `pulse` | `long` and `short`, step in ps and response in mV from the pulse's bit start | `benches.frontend_pulse.pulse_response` |
| `ctle_transfer` | per boost, differential input and output of a DC sweep in mV | `benches.blocks.ctle.run_sweep` |
| `sample_phase_ps` | per mode, the eye center with that mode's presets | `model/presets.py` |
| `front_end_ac` | per boost, the sweep's frequencies, the pads' differential impedance (real and imaginary) and the hold node over the pads (real and imaginary) | `benches.frontend_ac`, the pulse deck's front end and slices in AC with the lane's mismatch |
| `source` | optional, where the file came from | |

The detector's gain comes from the detector alone on ideal clocks at −2 and +2 ps (20 ns each, quiet
averager, its lane mismatch, the settled input fitted over the last 12 ns). Runs of 30 ns, fitted
over their last 22 ns, gave the gain within 0.3 % and the ideal-clock null within 0.035 ps at the
three corners (waveforms of the clean-clone sign-off run of 24b8377 cut at 20 ns), and 16 ns left the
fit at the edge of its grid at ss_hot and ff_cold. The null comes from one
12 ns run of the whole clock path with its mismatch at zero bench skew, the averagers started at the
ideal-clock null and common mode, with that gain. At tt (schematic, `detector_figures` as it stood
with 40 ns ideal-clock runs, 294 CPU-s) this gave 6.37 mV/ps and +0.12 ps, against 6.11 mV/ps and
+0.01 ps from the two 12 ns clock-path runs it replaces. The comparator input of the clock-path run
was still moving by 0.23 mV over its last nanosecond (0.04 ps), because the clock path's own spacing
settles over tens of nanoseconds. A 6 ns run extrapolated with the ideal-clock time constant gave
+0.73 ps at 197 CPU-s, which the 12 ns trajectory does not support, so the 12 ns run stays.
Read period by period in the sign-off run of 24b8377, that run's averager input swings 5 to 6 mV
away from its start within 4 ns and then returns with a pole near 10 ns, so the null it gives can
sit several fine steps from the settled one (a fit over 4 to 12 ns gives −0.51 ps at tt against the
+0.065 ps it printed). The figure is repeatable but not settled (see the failure note on the
detector null read before the averagers settle).

The CTLE offset is taken at the CTLE output, which differs from the hold node only by the T/H's pedestal. The pulse, AC and carry runs carry the lane's fixed-seed mismatch, because the bias cell's mismatch moves every CTLE tail and changes the pulse's shape, not only its offset. The pulse deck keeps two T/Hs tracking, since in the lane only the sampling slice and the next one track as a sample is taken. The transfer is run with nominal devices.

### Statistical BER

The estimate is made twice, over PRBS7 and over PRBS15, each repeated four times so that each bit meets each slice, and the bench prints the worse of the two as `ber_long` and `ber_short`. With the whole pulse, PRBS7's short period folds the long tail onto the same few bits, where it moves ones and zeros alike, so PRBS15 stands in for independent random bits. For every bit of the pattern we take the noise-free held voltage of the three samples that the FFE combines. Each gets Gaussian noise of

σ² = (2 mV)² + (1 ps × slope)²

where the slope is that of its held voltage against the sampling instant. From σ we get the probability of each of the eight codes, and the bit's error rate is the total probability of the code triples that the FFE and DFE decide wrongly. The BER is the mean over the pattern. The estimate assumes that:

- The 2 mV rms is referred to the comparator inputs and is common to the seven comparators of a slice.
- The jitter and noise of different samples are independent, with Gaussian tails.
- The DFE's previous decision is right, so error propagation is left out.
- The comparators switch exactly at the thresholds of the figures file after trim.

We print the least distance, in σ, from any sample to a threshold whose crossing alone turns a decision wrong, as a cross-check on the rate. The phase margin is how far every slice's instant can move early or late together, to 1 ps up to half a UI, with the estimate staying at 1e-12 or below. The scan steps out 8 ps at a time and halves the failing step down to 1 ps. Where the estimate rises steadily away from the eye's center this gives the same margin as single steps, and it did for PRBS7 in both modes at tt and ff_cold with the whole pulse. The phase margin printed without a pattern's name is the smaller of the two patterns'. A bit whose FFE tap is zero drops out of the sum over code triples, since its code probabilities add up to one.

The eye height follows the lane's definition, the least gap between held ones and zeros that follow the same bit, over PRBS7. Beside it the model prints the worst-case (peak-distortion) eye of the whole pulse. For each slice and previous bit we set every other symbol against the sign of its cursor, with the cursors taken from the model itself with a linear CTLE, so the T/H carry is included. The held value of that pattern then comes from the whole model, CTLE transfer and offset included, and the worst-case eye is the least gap between the lowest such one and the highest such zero after the same bit.

### Figures at the three corners

Model, `python3 -m benches.run_lane --model-only --corner CORNER --figures FILE` with the figures files of the table under Whole pulse, and with the codes that the logic trained on each (bench skew +8 ps at tt and ff_cold, −8 ps at ss_hot). Before is the same command on the same block figures without the AC table, with the model as it stood before the pulse was continued, and its worst-case eye is that of the pulse cut at the window. After is the model with the whole pulse.

| Figure, long mode | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| Estimated BER, worse pattern | 1.2e-507 | 2.0e-425 | 1.8e-410 | 4.8e-300 | 2.5e-357 | 7.9e-287 |
| Estimated BER, PRBS7 | 1.2e-507 | 1.9e-506 | 1.8e-410 | 1.7e-404 | 2.5e-357 | 2.2e-350 |
| Estimated BER, PRBS15 | | 2.0e-425 | | 4.8e-300 | | 7.9e-287 |
| Eye height, PRBS7 | 206.8 mV | 205.6 mV | 204.9 mV | 202.2 mV | 165.1 mV | 166.9 mV |
| Worst-case eye | 194.2 mV | 143.5 mV | 192.0 mV | 139.7 mV | 157.2 mV | 112.8 mV |
| Main cursor at the hold node | 112.3 mV | 112.3 mV | 116.5 mV | 116.5 mV | 92.8 mV | 92.8 mV |
| Phase margin, PRBS7, early and late | 54, 45 ps | 54, 45 ps | 51, 47 ps | 51, 47 ps | 50, 50 ps | 50, 51 ps |
| Phase margin, PRBS15, early and late | | 51, 43 ps | | 47, 43 ps | | 48, 48 ps |

| Figure, short mode | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| Estimated BER, worse pattern | 7.3e-616 | 5.5e-562 | 2.6e-697 | 9.0e-637 | 1.1e-395 | 1.5e-359 |
| Estimated BER, PRBS7 | 7.3e-616 | 2.8e-611 | 2.6e-697 | 1.6e-692 | 1.1e-395 | 1.2e-392 |
| Estimated BER, PRBS15 | | 5.5e-562 | | 9.0e-637 | | 1.5e-359 |
| Eye height, PRBS7 | 227.2 mV | 229.0 mV | 237.8 mV | 239.5 mV | 184.0 mV | 185.5 mV |
| Worst-case eye | 221.5 mV | 201.6 mV | 232.1 mV | 212.6 mV | 179.1 mV | 162.0 mV |
| Main cursor at the hold node | 124.7 mV | 124.7 mV | 136.0 mV | 136.0 mV | 103.0 mV | 103.0 mV |
| Phase margin, PRBS7, early and late | 52, 52 ps | 52, 52 ps | 53, 49 ps | 53, 49 ps | 55, 51 ps | 55, 51 ps |
| Phase margin, PRBS15, early and late | | 52, 51 ps | | 52, 48 ps | | 54, 50 ps |

The whole model bench at tt, with every block stage run in the same command one stage at a time (`python3 -m benches.run_lane --model-only --corner tt`), gives the same figures at tt to the last printed digit, in 2841 CPU-s, of which the AC stage took 24.5 s and the model stage with training about 115 s. Training took 5.91 µs in both modes at tt and ss_hot and 5.96 µs at ff_cold, and no bit of the 508 was decided wrong without noise. The tail costs the long mode 44 to 52 mV of worst-case eye and 70 to 110 decades of BER at the three corners, and the BER stays far below 1e-12. The PRBS7 figures hardly move. With the CTLE load fault (`tests/faults/ctle_load_decade.patch`) at tt, where the CTLE's stages were run on the patched circuit and the other block figures taken from the tt file above, the long mode gives 1.4e-9 (PRBS15, 1.3e-9 over PRBS7) with a 24.4 mV eye and an 18.1 mV worst-case eye, so the fault still fails `ber_long`.

### Presets

`model/presets.py` chooses the presets from the pulse response at tt. The eye center is the phase whose worst margin within ±10 ps is largest, and the middle one where several tie. Short mode has no pre-cursor tap. `python3 -m benches.presets --mode MODE --write` writes one mode into `rtl/presets.svh` and keeps the other. Both modes were written from the pulse responses of the figures above.

A preset with taps is taken only where it raises the worst margin by more than 0.3 LSB (12 mV, the
comparator offset that the trim may leave) over the plain slicer, because a smaller gain would be lost
to the trim residual on the die. On today's short-mode pulse the search alone would pick a post tap of
−3 and a DFE threshold of −18 for a worst margin of 5.10 LSB against 5.00, a gain that comes from the
codes clipped at ±120 mV and not from the 5 mV cursors. With the rule, both modes keep the main tap
alone at a worst margin of 5.00 LSB (main cursors 112.3 mV long and 124.7 mV short, `make presets` at
commit 3f034fa, schematic pulse at tt), and `rtl/presets.svh` came out unchanged.

### Cost

The whole pulse takes 1 to 4 CPU-seconds a mode, most of it in the FFT spans of the cascade. Over PRBS15 one estimate takes about 1.8 CPU-seconds, and the phase scan about 20 of them a mode, so the model stage now takes 123 to 140 CPU-seconds from a figures file, against 51 to 62 before. The two trainings in Icarus take about 40 of those. The runs of the model bench at tt cost as below (`python3 -m benches.run_lane --model-only --corner
tt --workers 3 --servo-parallel 1` at commit 30b6566, a single run beside other work at a load of
about 7 on the 8 cores, 1239 CPU-s and 8.4 minutes in all). The clean-clone sign-off run of 24b8377
is beside it, at a load of 8 to 30.

| Run | CPU | Sign-off run of 24b8377 |
|---|---|---|
| Servo set, 29 comparators and the detector comparator's common mode | 426 s | 409 s |
| Detector gain and null | 229 s | 266 s |
| Sampled-edge tables of the quadrature buffers | 138 s | 266 s |
| Pulse responses, long and short mode | 142 s | 148 s |
| T/H carry and kick, front end with four clocked slices | 143 s | 146 s |
| CTLE DC transfer and offset table, both boosts | 6 s | 6 s |
| Front end in AC, both boosts | 26 s | 21 s |
| Training in both modes, side by side | 46 s | 31 s |
| Link model, long and short mode, side by side | 44 s and 41 s | 37 s and 40 s |

A deck's CPU seconds on this machine grow with the number of busy cores, by up to two times at the
sign-off's load, so the columns compare the work only roughly. The same T/H carry deck took 116 s
in another run at a load of about 5.

### Other mismatch seeds

The model bench takes its seed from `--seed` outside the sign-off (`python3 -m benches.run_lane
--model-only --seed NAME`), and the sign-off runs only the named seed. `make model-seeds` runs the
model bench at tt, ss_hot and ff_cold on the seeds thalweg-rx-1 to thalweg-rx-5, two runs at a time
with one block stage and one servo deck at a time each, in `build/model_seeds/CORNER_SEED`. The table
is that command at commit ff933ac (model, block figures from schematic block runs with each seed's
mismatch). The last row is the same bench on seed thalweg-rx-8 at ff_cold (`python3 -m
benches.model_seeds --corners ff_cold --seeds thalweg-rx-8 --jobs 1`, same commit).

| Corner | Seed | ber_long | ber_short | Training, long and short | CPU | Deck run again from the default solver's operating point |
|---|---|---|---|---|---|---|
| tt | thalweg-rx-1 | 1.64e-392 | 3.21e-567 | 5.91, 5.91 µs | 494 s | |
| tt | thalweg-rx-2 | 8.12e-382 | 2.44e-477 | 5.91, 5.91 µs | 518 s | |
| tt | thalweg-rx-3 | 1.40e-352 | 3.34e-392 | 5.91, 5.91 µs | 453 s | |
| tt | thalweg-rx-4 | 8.82e-358 | 2.99e-435 | 5.96, 5.96 µs | 460 s | |
| tt | thalweg-rx-5 | 6.37e-346 | 1.86e-410 | 5.91, 5.91 µs | 450 s | |
| ss_hot | thalweg-rx-1 | 1.53e-300 | 1.01e-638 | 5.91, 5.91 µs | 478 s | |
| ss_hot | thalweg-rx-2 | 6.54e-396 | 1.53e-572 | 5.91, 5.91 µs | 494 s | |
| ss_hot | thalweg-rx-3 | 6.49e-284 | 1.13e-432 | 5.91, 5.91 µs | 475 s | |
| ss_hot | thalweg-rx-4 | 9.49e-354 | 1.01e-502 | 5.91, 5.91 µs | 467 s | |
| ss_hot | thalweg-rx-5 | 9.85e-363 | 5.15e-483 | 5.91, 5.91 µs | 445 s | |
| ff_cold | thalweg-rx-1 | 2.22e-286 | 7.54e-359 | 5.96, 5.96 µs | 555 s | |
| ff_cold | thalweg-rx-2 | 1.81e-256 | 1.42e-342 | 5.96, 5.96 µs | 574 s | |
| ff_cold | thalweg-rx-3 | 8.79e-243 | 1.43e-301 | 5.96, 5.96 µs | 686 s | T/H carry |
| ff_cold | thalweg-rx-4 | 2.67e-258 | 3.34e-334 | 5.96, 5.96 µs | 610 s | |
| ff_cold | thalweg-rx-5 | 1.62e-257 | 1.42e-331 | 5.96, 5.96 µs | 569 s | |
| ff_cold | thalweg-rx-8 | 6.01e-249 | 5.90e-332 | 5.96, 5.96 µs | 613 s | T/H carry |

Every run gave all four figures, and every one meets its limit by a wide margin. On the named seed
the figures are those of the sign-off run in the tables above, to the printed digit. The T/H carry
deck's operating point failed under KLU at ff_cold on seeds thalweg-rx-3 and thalweg-rx-8, and in both
runs the deck ran again from the default solver's operating point, as the failure note on the KLU
operating point describes. That cost the carry stage 139 CPU-s on thalweg-rx-3 against 81 to 93 on
the other ff_cold seeds. The lane bench was not run on these seeds.

## Doubled wire loads

No analog block of this design is drawn, so every net carries an estimated wire load of
0.15 fF × cap_scale, and there is no extraction to check it against. The wire-load study runs the
quad, offset and model benches at each corner, and the whole lane at tt, with `wire_scale = 2`, so
every one of those loads is doubled, and sets the figures beside those at `wire_scale = 1`. All
figures are schematic, except BER, eye height and phase margin of the model. At wire scale 2 the
model's block figures come from block runs at wire scale 2, and training found its codes on that
model. Wire scale 1 is the sign-off run of a clean clone of commit c3c5274. Wire scale 2 is
`make wire-load` (`python3 -m benches.wire_load --wire-scale 2`), whose logs are in `build/wire/w2/`.
Its model and lane runs trained the logic while the logic bench's stand-in lane, which the training
drives, was being given the model's T/H carry and jitter, so their trained codes and training times
may differ by a step from a run on either version of it. The sign-off run of commit bed2961, on the
new version, gives 1.2e-507 and 7.3e-616 at tt at wire scale 1 instead of 9.5e-511 and 2.2e-627.

Quadrature error after calibration (quad bench, loop closed by the RTL on transistors), with the
detector comparator's trim code and the codes over the last 16 cycles:

| Corner, bench skew | Trim code, scale 1 / 2 | F, coarse I/Q, scale 1 | F, coarse I/Q, scale 2 | Error, scale 1 | Error, scale 2 | CPU, scale 2 |
|---|---|---|---|---|---|---|
| tt, −8 ps | +1 / +1 | 23, 3/5 | 24, 3/5 | 0.48 ps | 0.17 ps | 1728 s |
| tt, +8 ps | +1 / +1 | 60, 4/4 | 59, 4/4 | 0.48 ps | 0.34 ps | 1318 s |
| ss_hot, −8 ps | 0 / 0 | 11, 4/4 | 12, 4/4 | 0.77 ps | 1.09 ps | 1811 s |
| ss_hot, +8 ps | 0 / 0 | 48, 4/4 | 48, 4/4 | 0.93 ps | 0.50 ps | 1704 s |
| ff_cold, −8 ps | +1 / +1 | 7, 3/5 | 9, 3/5 | 0.12 ps | 0.33 ps | 1795 s |
| ff_cold, +8 ps | +1 / +1 | 53, 5/3 | 52, 5/3 | 0.20 ps | 0.32 ps | 1756 s |

Offsets before and after the RTL's trim (offset bench, fixed-seed mismatch):

| Figure | tt, scale 1 / 2 | ss_hot, scale 1 / 2 | ff_cold, scale 1 / 2 | Limit |
|---|---|---|---|---|
| Comparator offset, worst of 28, before trim | 42.2 / 42.2 mV | 55.4 / 54.4 mV | 41.9 / 41.9 mV | |
| Comparator offset, worst of 28, after trim | 3.2 / 3.2 mV | 4.2 / 4.8 mV | 3.9 / 4.9 mV | 12 mV |
| Least trim range toward the needed sign | 76 / 67 mV | 81 / 69 mV | 63 / 56 mV | |
| CTLE offset before trim, high boost | −6.81 / −6.81 mV | −8.48 / −8.48 mV | −4.74 / −4.74 mV | |
| CTLE offset after trim, code | −2.16 / −2.16 mV, +1 | −0.06 / −0.06 mV, +2 | +0.29 / +0.29 mV, +1 | 3 mV |
| Detector comparator before and after trim | −1.5, −0.5 / −1.5, −0.5 mV | −0.5, −0.5 / −0.5, −0.5 mV | −2.5, −0.5 / −2.5, +0.5 mV | |
| CPU at scale 2 | 1335 s | 1365 s | 1254 s | |

The model's margin, from block figures measured at each wire scale (model):

| Figure | tt, scale 1 / 2 | ss_hot, scale 1 / 2 | ff_cold, scale 1 / 2 | Limit |
|---|---|---|---|---|
| Estimated BER, long channel | 9.5e-511 / 5.9e-510 | 1.8e-410 / 9.7e-417 | 2.5e-357 / 1.2e-346 | 1e-12 |
| Estimated BER, short channel | 2.2e-627 / 9.3e-632 | 2.6e-697 / 9.8e-693 | 1.1e-395 / 1.1e-391 | 1e-12 |
| Eye height, long channel | 206.7 / 206.5 mV | 204.9 / 201.3 mV | 164.9 / 164.6 mV | |
| Eye height, short channel | 227.1 / 227.2 mV | 237.8 / 236.2 mV | 183.8 / 183.8 mV | |
| Phase margin at 1e-12, early and late, long | 54, 45 / 53, 47 ps | 51, 47 / 53, 45 ps | 50, 50 / 49, 51 ps | |
| Phase margin at 1e-12, early and late, short | 52, 52 / 54, 50 ps | 53, 49 / 55, 47 ps | 54, 51 / 54, 51 ps | |
| Training time from reset, long | 5.96 / 5.91 µs | 5.91 / 5.91 µs | 5.96 / 5.96 µs | 200 µs |
| CPU of the model bench at scale 2 | 1923 s (model stage of the lane run) | 1939 s | 1863 s | |

The whole lane at tt on the long channel, with the codes that training found at wire scale 2:

| Figure | Scale 1 | Scale 2 | Limit |
|---|---|---|---|
| PRBS7 bit errors, bits compared | 0 of 144 | 0 of 143 | 0 |
| Eye height at the comparator inputs | 206.7 mV | 205.4 mV | |
| Model against transistors, eye height | 0.0 % | 0.5 % | 20 % |
| Analog energy | 0.376 pJ/bit | 0.384 pJ/bit | 1.5 pJ/bit |
| CPU | 2950 s | 3070 s | |

Every figure holds its limit at both wire scales, and the quadrature error also stays under the
stretch goal of 1.5 ps. The offsets before trim do not move, because a wire load does not change a DC
threshold. What moves is the comparator's trim range. Its trim capacitors work against the
integrating nodes DP and DN, and a larger wire load there dilutes each code, so the least range toward
the needed sign falls by 7 to 12 mV. At ff_cold it is 56 mV, still above the largest offset that the
trim must cancel there (41.9 mV), and the trimmed offsets stay within 5 mV. The quadrature errors
move by up to 0.43 ps either way. The generator sweep in the clock path section puts the null's own
move at 0.05 to 0.12 ps, so most of that is the loop's tracking dither landing on another code. The
model's eye heights move by less than 2 % and its phase margins by 2 ps at most.

## Logic layout

The logic (`rtl/thalweg_logic.sv` and every module under it) goes through the kit's stock
OpenROAD-flow-scripts on asap7 with one command, `make flow`, which runs the flow bench
(`python3 -m benches.flow`). The configuration is `flow/config.mk`, the constraints `flow/thalweg.sdc`,
four small hooks in `flow/` handle the word clock and the per-corner report, and `flow/routing.tcl`
sets the routing layers and the global router's track share. Yosys reads the
SystemVerilog through read_slang and synthesizes at the slow corner (CORNER = WC), with sums on the
platform's full-adder cells (ADDER_MAP_FILE). Placement, the
clock tree and routing then repair timing at the slow and the fast corner together (CORNERS = slow
fast, from the WC and BC NLDM libraries), with a hold margin of 20 ps. The tree is built first, the
SDC is read again with propagated clocks, and only then is timing repaired (SKIP_CTS_REPAIR_TIMING
and POST_CTS_TCL). The flow runs in the bench's own folder and writes nothing into the flow's
installation.

Eight cells are kept out of the whole flow (DONT_USE_CELLS): OA211x2, AO221x1, OA33x2, AO33x2,
OA222x2, AO32x1, AND5x1 and OA22x2. With them in, the detailed router's first iteration left 0.7 to
2.5 violations an instance on them, above all end-of-line keep-out on M2. The platform's own list
is set after the design's configuration is read, so `flow/config.mk` restates it under `override`
with the eight added.

### Floorplan

The core is a square of about 57.1 µm a side (3,261 µm²) at 45 % utilization after synthesis, with
the flow's default pin placement and power grid. Synthesis gives 11,888 instances with 1,112 flops,
all of them DFFASRHQNx1, the kit's only flop with an asynchronous reset, and 1,478 µm² of cells.
The equalizer takes its FFE products from one eight-entry table a tap, loaded on every word clock,
so the sums left in each symbol are short enough for the adder map's ripple-carry chains at the slow
corner. With a sum of shifted taps in every symbol the logic had 16,035 instances and 986 flops.

### Clocks and constraints

Times are in ps and loads in fF, as the asap7 Liberty has them. The constraints are a
pre-layout budget between the logic and the analog slice.

| Clock or port | Constraint | Reason |
|---|---|---|
| ck[0] to ck[3] | 500 ps, falling at 0, 125, 250 and 375 ps | slice k samples on the fall of its T/H clock at k × 90°; one quadrature generator drives all four, so their crossings are timed |
| word_clk | generated from ck[0], rising on every second fall (edges 2, 6, 10), 2 ns | the divider flop's output through the inverter behind it, since a generated clock on the flop's own pin stops the tree builder |
| all clocks | 20 ps setup and 10 ps hold uncertainty | quadrature buffer jitter and tree skew |
| all paths | timing derate 0.95 early and 1.05 late, cells and nets | on-chip variation |
| ck0 to word_clk | hold moved back one symbol (multicycle −hold 1 −start) | the deserializer word and the raw trim bits load at word phase 3, two symbols before the word clock rises and two after, so 1 ns of hold is there and 500 ps is claimed |
| comp[7k+6:7k] | input delay 150 ps max and 30 ps min after the fall of ck[k], driven by INVx1 | comparator and SR latch delay at the slow corner; the latch holds until the next decision |
| rst_n, det | 1 ns max delay, no hold check, driven by INVx1 | asynchronous; rst_n is synchronized in both domains, DET passes two word flops |
| reg_addr, reg_wdata, reg_write | 400 ps max and 50 ps min on word_clk | the host runs on the forwarded word clock and gets 20 % of the word |
| reg_rdata, status, codes, decisions, prbs_* | 400 ps max and 0 min output delay on word_clk, 5 fF | as above |
| hold, cal, trim, detcal, det_trim, ctle_offset, boost, fine and coarse codes, det_fast, partner requests | 1 ns max and 0 min output delay on word_clk, 2 fF (HOLD 5 fF) | static levels into inverters and switch gates; a new code is followed by at least one word before any decision depends on it |

Two hooks keep the word clock whole. Port buffering would put a buffer on the word clock net where
it leaves for the host, and the tree builder skips a clock net that already has one, so the net is
left untouched until the tree is built. The flow also clones every clock inverter next to its
registers before the tree, which would move the word flops off the generated clock. The inverter
that carries the word clock is therefore kept whole (doc/failures/flow-word-clock-gate-cloned.md).
The final report counts registers that no clock reaches, and the bench fails if there are any.

### Results

The figures come from one run of the flow bench at commit 4f40d6e (`python3 -m benches.flow --folder
build/flow_final`, 3 cores, on a machine shared with other benches), which ended normally in 1,176 s.
The same flow at 442aa34 gave the same slack, cells and violations. Slack is from OpenSTA in the flow's final report,
with parasitics from the routed database and the 5 % derates. They are layout figures of the logic
alone.

| Figure | Slow corner (WC) | Fast corner (BC) |
|---|---|---|
| Worst setup slack | 56.39 ps | 83.58 ps |
| Worst hold slack | 34.86 ps | 18.54 ps |

| Figure | Value |
|---|---|
| Route violations after detailed routing | 0 (2,621 after the router's first iteration, 332, 158, then 0) |
| Registers, all clocked | 1,112 |
| Instances in the final netlist (signal cells) | 13,589 |
| Instances with taps and fillers | 30,119 |
| Cell area | 1,601 µm² after the clock tree, core 3,261 µm² |
| Netlist check | 0 differences, 0 unrouted nets |

The same bench on the logic before the tables (2b8131d, `--folder build/flow_base`) ran on the same
machine just before, so the two columns compare.

| Stage | CPU, logic of 2b8131d | CPU, logic of 4f40d6e |
|---|---|---|
| Synthesis | 50.9 s | 38.1 s |
| Floorplan | 34.1 s | 37.2 s |
| Placement | 174.7 s | 184.0 s |
| Clock tree and its repair | 87.5 s | 122.3 s |
| Global and detailed route | 3,235.0 s (1,599 s of wall time) | 2,376.6 s (848 s of wall time) |
| Finish (fill, final report, GDS) | 95.3 s | 107.5 s |
| Netlist check | 2.5 s | 2.0 s |
| Total | 3,680.0 s in 1,935 s | 2,867.7 s in 1,176 s |

The flow's CPU budget is half of the earlier run on the same machine (architecture, section Benches
and CPU). This run takes 22.1 % less, so the budget is not met. The route stage is still 83 % of it.
The detailed router's first three iterations take 6 to 13 CPU-minutes each. Fewer cells and fewer
violations made them cheaper, but far from in proportion. FAx1, the adder map's own cell, now starts
132 of the 332 violations left after the first iteration (see the failure note on the detailed
router's cost). The global route has no overflow (15.6 % of the routing resource used).

The flow bench runs inside the sign-off, once, and its three rows are among the first that the
sign-off starts, so the router does not set the end of the run. `make flow` runs it alone.

### Layout bench through global routing

The layout bench (`python3 -m benches.layout`, or `make layout`) takes the same logic and the same
`flow/config.mk` through synthesis, floorplan, placement, the clock tree and global routing only,
the flow's targets up to `5_1_grt`, at two threads. It is the sign-off's view of the layout, and it
carries the layout fault. Its makefile, `flow/layout.mk`, includes the flow's configuration and
changes only the global route stage:

- The global router runs with `-allow_congestion`, because the stock router stops with an error
  when overflow remains, and the bench would then have no figure to judge.
- There is no timing repair after the global route (SKIP_INCREMENTAL_REPAIR), and a hook
  (`flow/layout_congestion.tcl`) leaves out the stock script's empty incremental route. Under
  overflow each incremental route ran for minutes and did not leave usable routes
  (doc/failures/layout-incremental-route-congestion.md).
- After the route a hook (`flow/layout_corners.tcl`) writes the worst setup and hold slack at the
  slow and fast corners with the global route's parasitics, so the slack is that of the layout as
  the clock tree's repair left it.

The routing resources are in `flow/routing.tcl`: signals on M2 to M7, clocks on M4 to M7, and a
quarter of each layer's tracks held back. These are the platform's own settings, written out so that
the design owns them. The bench reads the total overflow from the router's final congestion report.
It fails when a stage fails, when the whole run passes 1,450 s (twice its slowest run), when the
route log holds other than one congestion report or a line in it that it cannot read, and when the
corner report is missing, cut short or has a register that no clock reaches.

The figures below come from one run at commit ac98842 (`python3 -m benches.layout --folder
build/layout_check`, 2 threads, beside the layout fault's copy and a lane bench). They are timed on
the placed netlist with the global route's estimated parasitics (no extraction) and the flow's 5 %
derates.

| Figure | Slow corner (WC) | Fast corner (BC) |
|---|---|---|
| Worst setup slack | 16.55 ps | 85.26 ps |
| Worst hold slack | 20.02 ps | 19.76 ps |

| Figure | Value |
|---|---|
| Overflow of the global route | 0 |
| Registers, all clocked | 1,112 |

| Stage | CPU |
|---|---|
| Synthesis | 32.7 s |
| Floorplan | 36.0 s |
| Placement | 151.8 s |
| Clock tree and its repair | 162.5 s |
| Global route and the corner report | 319.1 s, most of it the detailed router's pin-access analysis that the stock stage runs before the route |
| Total | 702.2 s in 441 s |

The setup slack at the slow corner is 40 ps below the flow's, because the flow repairs timing again
on the global route's parasitics and the bench does not. On the logic of 8cf15a7, before the
equalizer's tables, the same bench gave 65.82 ps of setup and 5.98 ps of hold slack in 656 CPU-s.
The bench costs about a quarter of the flow's 2,868 CPU-s on the same logic, against the plan's
tenth, mostly because of the pin-access analysis.

### Netlist check in place of LVS

The flow's `make lvs` fails as installed. On the run above it stopped while writing the CDL netlist (`can't read "::env(CDL_FILE)": no such variable`), because the asap7 platform here sets neither a CDL file nor a KLayout LVS deck. So the bench runs its own check after
the final report. OpenROAD reads the routed database and lists every instance with signal pins, its
master and the net on each pin, and every signal net with two or more ends that has no routed wire.
The bench compares that list with the flow's final Verilog netlist, instance by instance and pin by
pin, and fails on any difference or any unrouted net. It compares connections, not drawn geometry,
so it would not catch a short between two routed wires, which the router's own check does. On
`tests/test_flow.py` it finds a swapped pin, a lost cell and an unrouted net in small cases.

![Routed logic](plots/logic_routed.png)

The picture is the flow's own routing view of the run above, scaled down by `flow/plot.py` as `make flow-plot` does.

## Budgets not met

| Budget | Figure | Source | Status |
|---|---|---|---|
| Duty of I against Ib and of Q against Qb, 0.3 ps sigma | 1.29 and 1.40 ps at ss_hot over 40 seeds | schematic, `python3 -m benches.blocks.duty` (`make duty`) | a duty trim closed by a detector pair that includes Qb is needed and not built |
| Detector null, 0.3 ps | 0.41 ps at ss_hot, 0.374 and 0.349 ps at ss_cold and ss_hot_rc_low, all read at 12 ns | schematic, nominal devices, `python3 -m benches.blocks.quad_detector` | settled, −0.02 ps at ss_hot and −0.005 ps at tt (one 40 ns run each, `benches.blocks.quad_detector --settled`); the block run and the model still read the null at 12 ns |
| Short-mode main cursor, 100 mV ± 25 % | 124.7 mV at tt, 136.0 mV at ss_hot | model stage of bench `lane`, schematic pulse with the fixed-seed mismatch, sign-off runs of f3e67a5 and afc9766 | the low boost's gain or the short-mode ladder step is not changed yet |
| Ladder center within 10 mV of the CTLE output common mode | 21.2 mV (tt), 17.6 mV (ss_hot) and 24.6 mV (ff_cold) with the fixed-seed mismatch | schematic, bench `offset`, same runs | the replica's own mismatch; 0.24 mV with nominal devices. A replica built from its units met it at tt and ss_hot but moved the worst tap pair further off, and is not in this release (doc/failures/ladder-replica-mismatch.md) |
| Comparator trim range toward the needed sign, 75 mV | 62.5 mV at ff_cold with the fixed-seed mismatch | schematic, bench `offset`, same runs | every comparator there still ends within 3.9 mV of its tap |
| T/H bandwidth well above 4 GHz | 4.28 GHz at ss_hot | schematic, `python3 -m benches.blocks.track_hold` | marginal; the CTLE's output resistance dominates |
| Constant-gm bias | 83.3, 78.2 and 86.3 % of the current from the resistor to the supply (tt, ss_hot, ff_cold) | schematic, nominal devices, `python3 -m benches.blocks.bias` | see the front-end section |
| Crossed corners | CTLE peaking, CTLE DAC range at ss_cold, comparator trim range at ff_hot_low and step at ss_cold and ff_cold_rc_high | schematic, block runs at the crossings | see the crossed-corner tables |

All of these are plan budgets. Each stays listed in `signoff/pending` until it is met. The CPU
budgets that are missed are in the section on simulation cost.

## Planted faults

Each fault below is a patch in `tests/faults/` that the sign-off's fault check applies to a copy of
the project. It then reruns the bench of the named row at every corner, and the fault counts as
caught only when an item of that row turns from pass to fail while the bench still ends normally.
The figures in the last column come from the bench's command on a patched copy at one corner. In the
sign-off run of a clean clone of commit a0abc22 the fault check caught all five in 626 s: the CTLE
fault with ber_long at 4.7e-10 to 1.1e-6 at the three corners (model), the trim capacitor fault with
largest steps of 19.8 to 21.2 mV (schematic), the logic faults with 25 and 8 failed checks, and the
layout fault with an overflow of 142 on the global route (OpenROAD), its bench ending normally.

| Fault | The slip | Row that catches it | Figure on the patched copy |
|---|---|---|---|
| trim_reads_corrected_bits | the comparator trim reads the bubble-corrected bits | logic_bench | 25 failed checks, every case at the end of its comparator trim with its worst comparator 38.9 to 51.6 trim steps off (RTL in Icarus, `python3 benches/run_logic.py --jobs 2`, 77 CPU-s, 42 s) |
| ctle_load_decade | CTLE load resistors of 27 Ω instead of 270 Ω, so the gain drops nearly tenfold and the output common mode rises to 0.68 V | ber_long | 2.8e-10 at tt, long-mode eye 24.5 mV (model, `python3 -m benches.run_lane --model-only --corner tt`, 2060 CPU-s) |
| trim_extra_cap_decade | the extra capacitors of trim bit 0 at 1.738 fF instead of 0.1738 fF | comparator_trim_step | largest step 21.22 mV at tt (schematic, `python3 -m benches.blocks.strongarm`, 231 CPU-s) |
| coarse_cells_same_way | at the top of the fine range the quadrature loop adds a coarse cell to both buffers | logic_bench | 8 failed checks, the ff_cold acquisition at +8 ps and the coarse exhaustion case (`python3 benches/run_logic.py --jobs 2`, 261 CPU-s, 2.2 min) |
| layout_track_share_inverted | the global route's layer adjustment at 0.75 in `flow/routing.tcl`, meant as the share of each layer's tracks left to the router, where the command takes the share that it holds back | layout_overflow | overflow 142, hold slack −16.77 ps and setup slack 21.73 ps at the slow corner; the bench ended normally (`python3 -m benches.layout` on a patched copy of commit ac98842, 2 threads, 1,005 CPU-s, 10.4 min). On the logic of 8cf15a7 the overflow was 197 (M4 76, M2 49, M6 48, M3 14, M5 5, M7 5) |
| flow_aspect_ratio_decade | the logic's core drawn with an aspect ratio of 10 instead of 1, a strip 20.7 µm wide and 206.8 µm high | none found | not caught as far as it was run: the patched copy through the clock tree and its repair (`make cts` with the patched configuration, 3 cores, about 9 minutes) kept 50.01 ps of setup slack against 66.06 ps at the same point on the logic itself, and needed 804 hold buffers against 274 to reach 20 ps of hold slack. It is therefore not listed as a fault in the sign-off configuration. On the layout bench (a patched copy of commit a7c8c17, `python3 -m benches.layout`, 2 threads, 772 CPU-s, 8.6 min) it gave no overflow, 44.35 ps of setup slack and −15.49 ps of hold slack at the slow corner (−7.56 ps at the fast one), against 5.98 ps on that logic itself, so it would have turned layout_hold_slack from pass to fail. That slack is read before the hold repair that the flow makes after the global route, the patch was not run on the logic with the equalizer's tables, and it stays listed here as a miss of the flow's rows |

Single value slips in the CTLE move the model's BER less than one would expect. A boost capacitor
of 40 fF instead of 400 fF still gave 4.2e-46 at tt, and a degeneration resistor of 95 Ω or 9.5 kΩ
kept the estimate below 1e-12 in screening runs of the model at tt (6.3e-15 with 95 Ω). Of the
slips tried, only the tenfold loss of gain closes the eye.

## Simulation cost

Every bench prints its CPU seconds by stage (`cpu_s_STAGE`, or `cpu_s` with the stage's name for the
quad bench) and in all (`cpu_s`), ngspice and Icarus included, so a log shows each stage that ran and
what it cost. No bench takes a result from another: the lane and model benches each run every block
stage, the offset bench runs its own untrimmed servo set, and each quad run its own detector trim.

The figures below come from the sign-off run of `.ci/run` on a clean clone of commit 094e305
(schematic, one 8-core machine without SMT, an empty HOME, nothing else running), a corner or cell
at a time. Wall time is from the bench's start to its end in that run, and the start is counted from
the first bench. The run ended SIGNOFF PASS after 81.1 minutes: 707 project tests in 111 s, 3,971 s
of the specification check (28 of 28 items) and 780 s of the fault check (5 of 5 faults caught),
with 563.3 minutes of user and 15.5 minutes of system time from `time`. An earlier clean-clone run
of the same commit on the same machine ended SIGNOFF PASS after 92.8 minutes, with 633.4 and 18.3
minutes of user and system time, 4,560 s of specification check and 879 s of fault check, so the
same decks cost about 13 % more CPU in that run. Its bench logs were not kept. This machine takes
about 1.54 times the CPU seconds of the machine of the earlier runs for the same ngspice work, and
about 2.0 times for the flow (doc/failures/ci-wall-time.md). The clean-clone run of 83be9e8 on a
faster machine, shared with about four other simulations, ended after 67.5 minutes with 317.8
minutes of user time.

| Bench | CPU by stage | CPU | Start, wall | Budget |
|---|---|---|---|---|
| flow, once | synthesis 42, floorplan 53, placement 232, clock tree 242, route 4,505, finish 196, netlist check 4 s | 5,275 s | 0, 36.6 min | 1,840 s on the earlier machine |
| lane, each corner | model stage 1,014 to 1,062 s (servo set 325 to 365, detector gain and null 193 to 211, sampled-edge tables 116 to 191, pulses 115 to 144, T/H carry 118 to 138, CTLE offsets and transfer 7 to 10, AC runs 10 to 25, training 13 to 21, link model 24 to 34 a mode), clock path 61 to 68 s a mode, one transient deck a mode of 733 to 833 s (long) and 655 to 751 s (short), both side by side | 2,580 to 2,775 s | 0, 59.5 to 62.2 min | 1,000 s model stage, 1,200 s a deck, 25 min |
| quad, each corner and skew | clock pin, detector gain and trim decks 333 to 405 s, quad deck 978 to 1,719 s, in one process | 1,327 to 2,068 s | 0 (five cells) or 22.5 min, 22.5 to 34.9 min | 1,300 s, 25 min |
| offset | untrimmed servo set 296 to 343 s, trimmed set 161 to 212 s, CTLE table and trim about 3 s | 461 to 558 s | 25.2 to 32.0 min, 32.9 to 38.9 min | 700 s |
| model | servo set 264 to 355 s, detector gain and null 177 to 212 s, sampled-edge tables 106 to 176 s, pulses 93 to 131 s, T/H carry 104 to 148 s, CTLE offsets and transfer 8 to 9 s, AC runs 7 to 25 s, training 11 to 12 s, link model 21 s a mode | 926 to 982 s | 35.2 to 47.8 min, 11.8 to 18.4 min | 1,000 s |
| return_loss | one AC run | under 1 s | 34.9 min, under 1 min | |
| logic, once | reset test and build 1 s, 25 cocotb cases in four Icarus groups of 27 to 32 s | 123 s | 48.4 min, 0.6 min | about 200 s |
| layout, once | synthesis 46, floorplan 55, placement 264, clock tree 207, global route 137 s | 708 s | 49.0 min, 16.5 min | about 281 s |
| strongarm | thresholds 202 to 245 s, delay 19 to 21 s | 221 to 267 s | 54.7 to 61.4 min, 4.0 to 7.6 min | about 250 s |
| detector_comparator | level shift 40 to 41 s, followers' offset 7 to 8 s, thresholds and delay 23 to 25 s | 70 to 73 s | 62.2 to 63.4 min, 1.2 min | about 100 s |

| Fault | Bench rerun | CPU by stage | CPU |
|---|---|---|---|
| ctle_load_decade | model at three corners | servo set 280 to 291 s, detector gain and null 157 to 184 s, sampled-edge tables 93 to 175 s, pulses 94 to 116 s, T/H carry 89 to 125 s, AC runs 10 to 27 s, training 11 to 12 s, link model 2 to 13 s a mode | 763 to 866 s each, 2,484 s |
| layout_track_share_inverted | layout | synthesis 53, floorplan 60, placement 253, clock tree 195, global route 599 s | 1,159 s |
| trim_extra_cap_decade | strongarm at three corners | thresholds 202 to 203 s, delay 18 to 20 s | 220 to 223 s each, 665 s |
| coarse_cells_same_way, trim_reads_corrected_bits | logic | four Icarus groups of 38 to 40 s and of 11 to 20 s | 158 and 65 s |

Every ngspice run, and each of the flow's stages with a slot for each of its threads, waits for a
simulator slot (`simulation/slots.py`): at most one a core on the machine, served in queue order,
the quad cells and the small block benches before the benches that run many decks side by side.
The flow, the layout bench and the layout fault took 119.0 CPU-minutes of the 578.9. The same
benches without them, carried over from a0abc22's run by the side decks' factor of 1.54, would take
about 541 CPU-minutes here, so the whole run took about 1.07 times that, against a budget of 0.8 and
never more than 1.0 times. The budget is missed after six recorded attempts
(doc/failures/ci-wall-time.md), and that figure is an estimate, since the earlier benches were not
run on this machine.

The flow's rows come first in the locked limits, so the flow started with the first benches and
ended after 37 minutes. The lane benches started at the same time and were the longest chain: their
model stages waited for slots behind the quad cells, and their decks ended 60 to 62 minutes in. The
offset benches' decks waited in the queue behind the lane and model benches' decks, so they took 33
to 39 minutes for about 500 CPU-s each. The specification check kept about 7.5 cores busy on
average, so its length here is set by the CPU, not by a chain. The time-outs sit at about twice the
slowest run seen: 145 minutes for the lane bench, 92 for the offset bench, 83 for the flow, 33 for
the layout bench.

`make plots` is not part of the sign-off. On the tt lane folder of the sign-off run of afc9766 it took
about 240 CPU-s: 196 to 210 CPU-s for the bathtub's 252 model estimates in two processes, 10 to
13 CPU-s for the training in Icarus, and a few seconds each for the channels' AC run and the eyes.
