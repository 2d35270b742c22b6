# Training logic

The lane logic (`rtl/thalweg_logic.sv`) holds the data path (capture, deserializer, FFE and DFE, PRBS7 checker) and the four modules that train the lane from reset: `trim_fsm`, `quad_loop`, `train_seq` and `regs`. Every flop runs on clocks taken from the quadrature buffers' outputs (CLKI, CLKQ, CLKIB, CLKQB), which keep running while HOLD parks the T/H switches. The training modules and the register block run on the 500 MHz word clock, so one word is 2 ns and every wait and time-out below is counted in words.

## Word clock

The symbol clock is slice 0's capture clock (the falling edge of CLKI). It is divided by four in `capture`, and the word clock is the output of one flop, `word_clock`, which drives nothing but the word clock. The word phase is taken from a complement flop, `phase_high_n`, and `phase_low`, so the clock net never turns into data. The flow's SDC declares it as a clock generated from CLKI, divided by four. After `synth` and `autoname` in yosys the flop is the only `$_DFF` cell driving the net `datapath.capture.word_clock` (it is named `datapath.capture.word_clock_$_DFF_NN0__Q`), so the SDC can reach its output pin through that net. A test in `tests/test_rtl.py` synthesizes the logic and fails unless exactly one flop drives that net.

Every value that goes from the symbol clock to the word clock is loaded at word phase 3, as the phase goes from 3 to 0, while the word clock rises as it goes from 1 to 2. The deserializer's word and the raw comparator bits for the trim are both handed over this way, so they are stable for a whole symbol on either side of the word clock's edge, and RTL simulation and gates take the same symbol.

## Equalizer

The equalizer (`rtl/equalizer.sv`) takes one 16-symbol word of 3-bit codes on every word clock. A code c stands for the odd level 2c − 7, so each tap has only eight products. On every word clock the eight products of each tap are loaded into a table of its own, three tables of eight 9-bit entries (216 bits). Each symbol then picks its pre, main and post products from the tables by the codes of its neighbours and itself, adds them, and compares the sum with +h1 and −h1 for the two DFE candidates. For example, with main = 16 the main table holds −112, −80, −48, −16, 16, 48, 80 and 112, and code 5 picks 48.

A tap change (TAPS, the tap override or a mode's presets) reaches the decisions one word later than it reaches the tables' inputs, and the 32-word wait of step 5 covers it. `tests/rtl/equalizer_tb.sv` checks the equalizer against a symbol-serial reference, and one of its cases flips the main tap together with a word and expects the decisions to change from that word on. The tables sit beside the data path, so a word's decisions leave on the same word clock as before.

The tables take the place of three sums of shifted taps in every symbol. With those sums the equalizer made 10,214 of the logic's 16,769 cells (hierarchical synthesis), and with the platform's adder map they missed the word clock at the slow corner. With the tables the sums that remain are short, so the flow maps them onto the platform's full-adder cells and meets the word clock. The layout figures are in the datasheet, section Logic layout.

## Training sequence

After reset the sequencer runs six steps in order. Each step shows its number in the status register while it runs.

1. Comparator trim. HOLD is asserted and each slice asserts CAL on one comparator at a time, j = 0 to 6, with the four slices in parallel. The six-bit sign-magnitude code is found by successive approximation, sign first. Each trial waits 8 words for the code to settle and then takes 16 votes, one a word, from the raw comparator bit (never the bubble-corrected count, because an untrimmed neighbour would outvote it).
2. Detector comparator trims, the same routine with DETCAL asserted. The three detector comparators (fine pair, duty I, duty Q) are trimmed side by side, each on its own DET bit, so the step takes as long as one trim.
3. CTLE offset. The boost of the mode being entered is applied and we wait 512 words for it to settle. Then partner_idle_req is asserted, we wait 256 words, and the partner counts as idle once 64 words in a row have every code within a span of two. The DAC word is found like a comparator trim, with the 64 votes a trial coming from the four 0 mV comparators (j = 3).
4. Quadrature and duty acquisition, described in the next section.
5. Mode presets. Long mode uses high boost and three FFE taps, short mode low boost and the main and post-cursor taps, from `rtl/presets.svh`. The step waits 32 words for the equalizer pipeline.
6. PRBS7 check. partner_prbs_req is asserted and we wait 256 words. The checker then restarts on every error or loss of lock until 64 clean bits in lock show that the partner sends PRBS7. The counted check restarts the checker once more and runs until at least 1024 bits, and it passes only if the checker stayed locked throughout with no error.

## Quadrature and duty loops

`quad_loop` closes three loops on the detector's three pairs: the fine code F (I buffer on F, Q buffer on 63 − F), and the duty codes of the I and Q buffers (`duty_i`, `duty_q`), which move Ib against I and Qb against Q. Every pair decides on falling edges only, through a toggle flop on each phase. A decision of 1 asks for a higher code in chop state 0 (a higher F delays I and advances Q, and a higher duty code shortens the I-to-Ib or Q-to-Qb spacing). CHOP leaves the products' sense alone and swaps only each output pair at its comparator, so every decision inverts and the loop inverts DET back while CHOP is high.

The detector holds every averager's charge while the toggles are cleared. Series switches between the products and the averagers open while DETCLR is asserted and close again with the retimed release, so a clear does not pull the averagers anywhere and a chop swap does not disturb them. The loop therefore waits after a release only for the DET pipeline and the toggle check.

One acquisition runs as follows, counted in words from the start of step 4:

1. DETCLR is asserted for one word with CHOP low, clearing the four toggles, and then released.
2. The toggle latch is armed one word after the release and takes TOGI..TOGQB at the next falling edge of the I clock (`ck[0]`). Two words later the loop reads it. The four toggles must be equal. If they are not, training stops with the toggle mismatch status and no code moves.
3. One successive approximation sets F and both duty codes in the same decisions, each code from 32, bit 5 first. A decision falls every 4 words (8 ns), and the first one falls 4 words after the release, on the word of the toggle check. The six decisions take 24 words, so a search in one chop state takes 25 words with its clear.
4. If a duty code ends at 0 or 63, training stops with the duty range status, and the register shows the code that ran out. If F ends at 0 or 63, one coarse cell moves as before (toward I after 63, toward Q after 0, only the other buffer when one has no cell left, a calibration failure when neither has), and the acquisition starts again from item 1 with CHOP low.
5. With every code inside its range after the search in chop state 0, the codes are kept, CHOP is raised, and items 1 to 4 run again from 32.
6. After the search in chop state 1, each loop takes the mean of its two codes, rounded down, and the step ends.

For example, with the fine pair's null between codes 42 and 43 in chop state 0 and between 46 and 47 in chop state 1, the searches end at 42 and 46 and F is set to 44. An offset ahead of the chop swap (the toggles' clock-to-output mismatch, a comparator left a trim step from its null) moves the two nulls apart by twice its size, and the mean takes it out.

A good acquisition without coarse moves takes 50 words (100 ns). Counting the word clock that takes the start as word 0, the first search clears on word 0, releases on word 1 and decides on words 5, 9, 13, 17, 21 and 25. The second search clears on word 25 and decides on words 30 to 50, and the loop tracks from word 50 with its first decision on word 55.

The loops then track on the quiet averagers. Tracking cannot keep a single chop state, because in one chop state the decisions pull the applied code to that state's null and away from the mean. Instead CHOP swaps at every tracking decision. Each swap clears the toggles for one word, releases and checks them as in items 1 and 2, and the decision falls 4 words after that release, so a tracking decision comes every 5 words (10 ns). Successive decisions are in opposite chop states, and a code steps by one at a decision only when that decision and the one before it ask for the same direction. Otherwise it holds. The first decision after the acquisition has no partner, so it steps nothing. A code therefore stays where it is while it lies between its two nulls, and it follows a drift that takes both nulls past it, by at most one code every 10 ns. A step never takes a code past the null of the decision that made it. A toggle mismatch during tracking stops the loops with their codes held.

Note that comparator noise moves a code that sits near one of its nulls. Near the chop state 1 null, for example, the decisions in chop state 1 come out either way while those in chop state 0 point toward the middle, so the code walks in until both states point apart. A mean that ended at one null would therefore be hidden by tracking within a few hundred nanoseconds, and the chop offsets case checks the spacings as the acquisition ends.

DET reaches the loop through two synchronizing flops, so a decision sees the detector about 4 ns after the code or the chop state changed. The toggle latch runs on the I clock and the loop on the word clock. The latch is armed a word before it is taken and read two words after, so neither crossing needs a single-cycle path.

The step's time-out is 4096 words (8.19 µs). The longest sequence that still ends by itself moves the coarse cells four times and runs both searches at each of the five settings, 250 words (0.5 µs), so the time-out leaves a margin of about 16 times. A loop that keeps moving cells back and forth ends in a time-out.

Every trim ends with two more trials, one at the code found and one a step beyond it, and keeps the code whose votes split more evenly. The successive approximation alone stops on the near side of the null and can leave a whole step. Comparator noise makes the vote count a measure of the distance to the null. In a noiseless simulation both trials vote unanimously and the code found is kept.

Writing the retrain bit (a start request) restarts training from step 1 at any time. The job that runs is ended at once, the 28 comparator codes go back to zero, and the comparator trim begins again with comparator 0. The trim block starts a job afresh whenever the sequencer starts one, whatever job still runs, so no step can end on the end of a job that an earlier step started.

Writing a new mode from step 3 on, or after training has ended, reruns steps 3 to 6 with the new boost applied before step 3. A mode written during step 1 or 2 is held until step 3 begins, and the boost of that mode is then applied. A mode request therefore never cuts the comparator or detector trim short. For example, a mode written while comparator 3 is under trim lets comparators 3 to 6 and the detector comparator finish, and the lane then trains in the new mode from step 3.

## Ports

| Port | Width | Direction | Function |
|---|---|---|---|
| ck | 4 | in | CLKI, CLKQ, CLKIB, CLKQB from the quadrature buffers |
| rst_n | 1 | in | asynchronous reset, active low |
| comp | 28 | in | slice k comparator j at bit 7k + j |
| det | 3 | in | detector comparator outputs (bit 0 fine pair, 1 duty I, 2 duty Q), each synchronized by two flops |
| tog | 4 | in | TOGI, TOGQ, TOGIB, TOGQB (bit k for slice k) |
| hold | 1 | out | parks every T/H during the comparator trim |
| cal | 28 | out | CAL of comparator 7k + j |
| trim | 168 | out | TRIM5..0 of comparator 7k + j at bits 6(7k + j) + 5 .. 6(7k + j), bit 5 raises the threshold |
| detcal | 1 | out | DETCAL during the detector comparator trims |
| det_trim | 18 | out | DTRIM5..0 in bits 5..0, DTRIMI5..0 in 11..6, DTRIMQ5..0 in 17..12, each the same code as TRIM |
| ctle_offset | 6 | out | OFS5..0, OFS5 set lowers OUTP − OUTN |
| boost | 1 | out | high boost (long mode) when asserted |
| fine_i, fine_q | 6 each | out | FINEI = F and FINEQ = 63 − F |
| coarse_i, coarse_q | 8 each | out | thermometer coarse cells, cell 0 first |
| duty_i, duty_q | 6 each | out | DUTYI5..0 and DUTYQ5..0, 32 from reset |
| det_fast | 1 | out | fast averagers, high until the loops track |
| detclr | 1 | out | DETCLR, clears the toggles |
| chop | 1 | out | CHOP, swaps the detector's phases and outputs |
| partner_idle_req, partner_prbs_req | 1 each | out | requests to the link partner |
| reg_addr, reg_wdata, reg_write | 8, 32, 1 | in | register port, sampled on the rising word clock |
| reg_rdata | 32 | out | read data, valid one word clock after the address |
| status | 8 | out | result in bits 7..4, step in bits 3..0 |
| word_clk, codes, codes_valid, decisions, decisions_valid, prbs_word, prbs_locked, prbs_lock_lost, prbs_pass, prbs_bits, prbs_errors | | out | data path outputs of rx_datapath |

## Registers

| Address | Name | Access | Reset | Contents |
|---|---|---|---|---|
| 0x00 | CONTROL | read and write | 0x00000000 | bit 0 mode (0 long, 1 short), bit 1 tap override, bit 2 three taps under override, bit 3 PRBS7 generator enable, bit 4 retrain (reads 0) |
| 0x01 | STATUS | read | 0x00000001 | step in bits 3..0, result in bits 7..4 |
| 0x02 | TAPS | read and write | 0x00000000 | override taps: pre 5..0, main 13..8, post 21..16, h1 31..24 |
| 0x03 | OFFSETS | read | 0x00010000 | CTLE offset word 5..0, fine pair's detector trim 13..8, boost 16 |
| 0x04 | QUADRATURE | read | 0x000F0F20 | F 5..0, coarse_i 15..8, coarse_q 23..16 |
| 0x05 | CHECK_BITS | read | 0x00000000 | bits counted in the last PRBS7 check |
| 0x06 | CHECK_ERRORS | read | 0x00000000 | errors in the last PRBS7 check (three for each line error) |
| 0x07 | TRAIN_TIME | read | 0x00000000 | words from reset, retrain or mode change until trained or failed |
| 0x08 | ACTIVE_TAPS | read | long-mode presets | taps in use: pre 5..0, main 13..8, post 21..16, three taps 22, h1 31..24 |
| 0x09 | DUTY | read | 0x00002020 | duty code of I 5..0, of Q 13..8 |
| 0x0A | DETECTOR_TRIMS | read | 0x00000000 | detector comparator trims: fine pair 5..0, duty I 13..8, duty Q 21..16 |
| 0x20 + 7k + j | TRIM | read | 0x00000000 | trim code of slice k comparator j in bits 5..0 |

Every other address reads 0. The reset column gives what a read returns at the first word clock after reset, before training moves anything. Training starts at once, so STATUS shows step 1, QUADRATURE shows F at 32 with four coarse cells on in each buffer, OFFSETS shows the high boost of long mode, and ACTIVE_TAPS shows the long-mode presets of `rtl/presets.svh` with three taps.

## Status, waits and time-outs

| Step | Code | Wait | Time-out | Nominal length |
|---|---|---|---|---|
| Comparator trim | 1 | | 4096 words (8.19 µs) | 1344 words |
| Detector comparator trims | 2 | | 1024 words (2.05 µs) | 192 words |
| CTLE offset, boost settling | 3 | 512 words (1.02 µs) | | |
| CTLE offset, idle partner | 3 | 256 words (0.51 µs) after the request | 4096 words (8.19 µs) after the wait | 64 words |
| CTLE offset, trim | 3 | | 1024 words (2.05 µs) | 192 words |
| Quadrature and duty acquisition | 4 | | 4096 words (8.19 µs) | 25 words a search, two searches |
| Mode presets | 5 | 32 words | | 32 words |
| PRBS7, partner | 6 | 256 words (0.51 µs) after the request | 4096 words (8.19 µs) after the wait | |
| PRBS7, counted check | 6 | | 256 words (0.51 µs) | about 66 words |
| Trained | 7 | | | |

| Result | Code | Meaning |
|---|---|---|
| running | 0 | the step shown is under way |
| passed | 1 | trained, F tracking |
| time-out | 2 | the step shown ran out of time |
| calibration failure | 3 | every coarse cell used up in the needed direction |
| partner time-out | 4 | the partner never went idle (step 3) or never sent PRBS7 (step 6) |
| check failed | 5 | the counted PRBS7 check saw an error or a loss of lock |
| duty out of range | 6 | a duty search ended at code 0 or 63 |
| toggles out of step | 7 | the latched toggles were not all equal after a release |

For example, 0x17 is trained and passed, 0x43 is a partner that never went idle, 0x34 is a calibration failure in the quadrature step and 0x64 a duty code out of range there.

## Testbench

`python3 benches/run_logic.py` runs the Icarus reset test (`tests/rtl/logic_reset_tb.sv`), then the cases below with cocotb on Icarus against a stand-in for the analog lane (`benches/logic/lane.py`). It prints every check, `failures`, `unknown_outputs`, the worst training time of each mode, the CPU seconds of each stage (`cpu_s_reset_test`, `cpu_s_build`, `cpu_s_group1` to `cpu_s_group5`) and `cpu_s` for all of them, and it exits non-zero when the simulation cannot run or a figures file is missing or garbled.

The cases run in five groups, each in an Icarus process and a folder of its own (`group1` to `group5` in the run folder), all five side by side unless `--jobs` sets fewer. The groups are balanced on the cases' CPU time, and the last one takes every case that the others do not name, so a new case always runs. `--cases` runs the named cases as one group. A case ends at the first word after one of its checks has missed, instead of running on to the logic's time-outs, because its outcome is then decided. Every training is also checked where the comparator trim hands over to the detector trim: each comparator must then be within 1.5 trim steps, at the offsets of that moment. The trims stay as they are until the next comparator trim, so a wrong trim ends the case there, 2.7 µs after reset, and not at the partner time-out near 12.8 µs that it would otherwise cause. A passing case runs in full. The model bench's training (below) does not end early, because it hands its codes to the lane whatever they are.

The stand-in is built from each corner's measured block figures in `benches/logic/figures/`. These files are generated. They come from `python3 -m benches.model_figures --corner CORNER` at commit ad24a62 with every stage (schematic block runs with the fixed-seed mismatch, about 1,500 CPU-s a corner on the loaded machine), and the detector stage was run again at commit 68064e3, once its null was taken ahead of the detector's followers. Each file names its generator and that run in its `source` and `run` fields. `make logic-figures` writes them again. `--figures DIR` takes another folder with one `<corner>.json` a corner. The unit tests of the stand-in use the stand-in figures that `tests/cases/make_logic_figures.py` writes from the datasheet's nominal figures with offsets drawn from fixed seeds.

The stand-in models each comparator's offset and trim step, the T/H parked under HOLD while the logic's clocks keep running, the CTLE offset at both boosts with its DAC table, the bench I/Q skew, the qbufs' sampled-edge delay against code, the detector's gain, null and averager, and the partner. Its held samples are those of the link model. Each sample sees the pulse response at its slice's instant through the CTLE transfer and keeps the model's T/H carry from its own slice and kick from the slice that samples next, through the model's own `track_hold_terms`. The stand-in sums them on plain floats in the order of the model's `carried`, so it gives the same numbers at about half the cost of a word. It adds 1 ps rms of sampling jitter through the held signal's slope, as the model does, and 2 mV rms of noise to every comparator decision. Three figures have no block run yet and are set in the stand-in: the boost's settling time constant (100 ns), the detector averagers' time constants (6 ns quiet and 3.3 ns fast, the slowest pole at tt) and the partner's response time (300 ns).

The detector's three pairs are modelled from the sampling instants of the four slices. Each buffer has a duty error (the I-to-Ib or Q-to-Qb spacing minus 250 ps at code 32, zero unless a case sets it), which moves its two edges apart by half of it each, and its duty code moves the spacing through the bank's table `qbuf_duty_ps`. The fine pair sees the mean of the I-to-Q and Ib-to-Qb spacing errors, so a duty error does not move it. Each pair has its gain and null from the figures, and the duty pairs get a second averager pole at a third of the first one's time constant. Each pair also has a toggle offset ahead of the chop swap (0.3 ps on the fine pair, +0.4 and −0.4 ps on the duty pairs). The averagers are kept in the products' sense, and CHOP inverts only what reaches the comparator, so it inverts the signal there but not this offset. While DETCLR is asserted the averagers do not move. The three comparators take their untrimmed offsets from `detector_comparator_offset_mv` and `duty_comparator_offset_mv`, all with the trim step `detector_comparator_trim_step_mv`. The toggles themselves are flops in `benches/logic/logic_harness.sv` on the four clocks' falling edges, with the release retimed on slice 3's fall. A case can name toggles that the release lets go one event late.

The stand-in needs the figures keys `duty_gain_mv_per_ps`, `duty_null_ps`, `qbuf_duty_ps` and `duty_comparator_offset_mv`, and the bench stops with "cannot run" on a figures file without them. The measured figures in `benches/logic/figures/` do not carry them yet, so the bench does not run on them until `make logic-figures` writes them again.

| Case | Checks |
|---|---|
| acquisition at tt, ss_hot and ff_cold, at −8, 0 and +8 ps | trained, every comparator within 1.5 trim steps, every detector comparator within 1.5 steps, CTLE offset within 3 mV, I/Q spacing within 1.5 ps, I-to-Ib and Q-to-Qb spacings within 1.5 ps, 1024 PRBS7 bits without error, decisions equal to the partner's bits, registers agree with the ports, HOLD and CAL at the ports, both partner requests made |
| acquisition at tt, at −8, 0 and +8 ps, with duty errors of +2.8 ps on I and −2.8 ps on Q, or the reverse | every check of a training, and each duty code moved from 32 against its buffer's error |
| toggle offsets of 2 ps in every pair, so the two chop states' nulls lie 4 ps apart | I/Q, I-to-Ib and Q-to-Qb spacings within 1.5 ps at the ports on the first word of step 5, every check of a training |
| duty error of +8 ps on I, beyond the bank's range | duty out of range in step 4 (0x64), duty I code at 63, within the step's time-out |
| Ib toggle released one event late | toggles out of step in step 4 (0x74), no search decision taken, within the step's time-out |
| parked T/H with every +40 mV comparator at −45 mV | HOLD and CAL at the ports, the 0 mV comparators trim within 1.5 steps, trained |
| start request in step 1, 2 or 3, every comparator drifted by +6 mV just before | trained, every comparator retrimmed within one trim step, HOLD and CAL at the ports through the new comparator trim |
| mode request in step 1, 2 or 3 of a retraining started right after a +6 mV drift | trained in short mode at low boost, every comparator retrimmed within one trim step, HOLD and CAL at the ports |
| +60 ps at ff_cold | calibration failure in step 4, all eight cells moved to I, within the step's time-out |
| mode change long, short, long, with the low boost's CTLE offset put 15 mV above the high boost's | after each switch STATUS shows the CTLE offset step, then the PRBS7 check, then trained, the retraining passes every check of a training with the CTLE offset within 3 mV at the new boost, and the two boosts end on different words |
| short mode from reset | trained at low boost |
| partner that never follows, partner that never sends PRBS7 | partner time-out in step 3 and step 6 |
| all-zero, all-one and 1010 words during the counted check, one flipped bit | check failed, and three errors for the flipped bit |

Every case that trains also checks the PRBS7 step against the line and the ports, not against what the logic says of itself. The decisions of every word in step 6 whose bits came from the partner's PRBS7 are compared with the bits the partner sent, at the latency (in bits, found modulo 127) where the two agree best, and the check needs at least 1024 bits compared without an error. HOLD and CAL are read at the logic's ports on every word: CAL is only asserted under HOLD and on one comparator a slice, the same in every slice, HOLD is only asserted in step 1 and covers it but for four words at each end, and in the last pass of the comparator trim CAL takes comparators 0 to 6 in turn for at least six trials each. The requests during training come 600 words into step 1 (comparator 3), 50 words into step 2, and 50 words into the CTLE trim's job in step 3.

The reset test reads every register, and four unused addresses, at the first word clock after a reset of its own and compares each value with the Reset column of the register table above. A missing column, an entry that is not a hexadecimal word and a register that was not read all fail the bench. `tests/test_logic.py` shows each of these checks failing on a wrong input: port records without HOLD, with HOLD outside step 1, with two comparators under CAL or one skipped; a copy of this document with one reset value changed; and decisions with one flipped bit, all zeros, all ones or too few bits. It also shows the check at the end of the comparator trim failing on an untrimmed comparator, on trims of the wrong sign and on one comparator two steps off, a bench run whose figures put one comparator at 200 mV ending that case at 2.7 µs, and each case name falling in exactly one group.

The measured CTLE offsets of the two boosts differ by less than 0.01 mV at every corner, so the mode change case moves the low boost's to show that the word follows the boost.

The check registers keep the last PRBS7 result until the next counted check latches its own, so after a mode change they read the same whether or not the check ran again. The mode change case therefore also reads the steps that STATUS shows after each switch. We ran the case alone (`python3 benches/run_logic.py --cases mode_change`, tt figures, model) on two copies of the RTL. On a copy whose mode change skipped the CTLE offset step it missed the step order, the 3 mV residual (12.84 mV at low boost) and the retrim. On a copy that reported trained in short mode straight after the presets, STATUS still ended at 0x17 and the check registers still read 1033 bits without an error, and the case missed the step order and the decisions against the partner's bits.

`python3 benches/run_logic.py --jobs 2` at commit 455ded7 on the measured figures (model) gave no failed check and no unknown output in its 25 cases, 276 checks and the reset test, in 212 CPU seconds and 1.8 minutes on a machine with a load of 6 to 7 on 8 cores. The training times from reset were:

| Mode | Training time |
|---|---|
| long | 5.96 µs (worst of 11 cases) |
| short | 5.91 µs |

A retraining after a mode change takes 2.83 µs.

The bench cannot run on the measured figures since the duty loops came in, because they carry no duty keys yet. `python3 benches/run_logic.py --figures FOLDER --jobs 2` at commit f436d26 ran on a development copy of them in the build folder (not committed), with the keys added by hand: 2.6 mV/ps for both duty pairs, nulls at 0 ps, the bank at −0.2 ps a code from code 32, and each duty comparator's untrimmed offset equal to that corner's detector comparator offset (0.5 mV). It gave no failed check and no unknown output in 34 cases, 395 checks and the reset test, in 92.0 CPU seconds and 54 s (model). Training took 6.01 µs in long mode (worst of 18 cases) and 5.96 µs in short mode, and a retraining after a mode change 2.88 µs. The I/Q spacing ended within 0.71 ps and the I-to-Ib and Q-to-Qb spacings within 0.6 ps in every training. These figures must be taken again once `make logic-figures` writes the duty keys. We also ran the whole bench on a copy of the RTL whose trim reads the bubble-corrected bits (the planted fault `tests/faults/logic_trim_corrected_bits.patch`, measured figures, model). Every case ended where its comparator trim did, with its worst comparator 38.9 to 51.6 trim steps off, so the bench missed 25 checks in 77 CPU seconds and 42 s. Before cases ended at their first miss, the same copy missed 130 checks in 553 CPU seconds, and in the case with the −45 mV neighbour a 0 mV comparator was left 36 trim steps off and the CTLE offset 20.7 mV off. On a copy with the trim block of the earlier release, which took no start while a job ran, the six request cases missed 16 checks, with comparators left 2.88 to 2.98 trim steps off.

Two short Icarus testbenches check the modules on their own. `tests/rtl/trim_fsm_tb.sv` trims 28 noiseless data comparators, the three detector comparators and the CTLE offset and checks the sign convention, the codes, and that CAL is one comparator a slice and only under HOLD. `tests/rtl/quad_loop_tb.sv` gives each pair a null in each chop state and checks the clear and release, CHOP through both searches, the means, tracking that holds between the two nulls and follows a drift of both, the move toward I after the second search ends at 63 with the new start in chop state 0, the one-sided move when one bank is at its end, the calibration failure, the duty range failure and the toggle mismatch. The one-sided move cannot happen from the 4 and 4 start, because differential moves bring both banks to their ends together, so that testbench sets the cells directly.

Each new check of the bench was run on a copy of the RTL with a planted fault from `tests/cases/logic_faults/`, at commit f436d26 with `--cases` on the development copy of the measured figures described above (the detector trim fault on the stand-in figures of `tests/cases/`, whose three detector comparators have offsets apart), model:

| Fault | Case | Checks missed |
|---|---|---|
| decisions not inverted under CHOP (`chop_not_undone`) | duty errors ±2.8 ps at 0 ps | training (0x64), duty spacings (9.20 and −9.00 ps), duty codes moved against the errors (−32 and +31), PRBS7 |
| toggle check never fails (`toggles_unchecked`) | Ib toggle late | status 0x74 (trained instead), no search decision, failure within the time-out |
| duty range reported as used-up cells (`duty_range_as_cells`) | duty error +8 ps | status 0x64 (0x34 instead), failure within the time-out |
| codes of chop state 1 kept instead of the mean (`chop_one_codes`) | toggle offsets of 2 ps | spacings as the acquisition ends (I/Q 1.49 ps, Q-to-Qb −3.20 ps), and only that check, because tracking walks the codes back in before training ends |
| every detector trim voting on the fine pair (`detector_trims_one_vote`) | acquisition at tt, 0 ps | training (0x64), detector comparators (4.61 and 7.40 steps), duty spacings, PRBS7, partner requests |
| DUTY register with I and Q swapped (`duty_register_swapped`) | duty errors ±2.8 ps at 0 ps | registers against the ports, duty spacings and codes moved (both read from the register) |

`tests/test_logic.py` also shows the figures without any of the four duty keys failing, garbled duty figures failing, and the stand-in's duty sign, bank, chop, clear and detector trims against known answers.

## Training on measured figures

The model bench trains the RTL from reset through `benches.logic.harness.train(figures, mode, skew_ps, folder)`, where `figures` is a figures file, `mode` is `"long"` or `"short"` and `folder` is a build folder of its own. It returns a dictionary with the trims (4 × 7 signed codes), `det_trim` (signed, the fine pair's), `det_trims` (the three detector trims, signed, fine pair first), `ctle_word` (the six-bit OFS word), `boost`, `fine`, `coarse_i` and `coarse_q` (cells on), `duty_i` and `duty_q`, `check_bits`, `check_errors`, `passed`, `status` and `training_us`. It raises `HarnessError` when the logic does not build or the training does not finish. The same call from a shell is `python3 benches/logic/harness.py FIGURES MODE SKEW_PS FOLDER`.
