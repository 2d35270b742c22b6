Design review findings
======================

The plan went through a review before design work, from the requirements and the plan alone, by
hand calculation and without simulation. Each finding below names a failing case and the fix that
the plan now carries. The last column names the run or test that covers the finding in this tree,
or says that the part it concerns is not built yet. The second table holds the cases of a second
reading of the plan, both about the training sequencer. The third holds the findings of a review of
the first lane, and the fourth those of a review of the amended plan. The next two hold the findings
of a review of the trained lane and of the plan amended after it, the next two those of a review of
the lane in both modes and of the plan amended after that, and the last three those of a review of
the whole sign-off and of the plan amended after it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - NMOS-only bank switches tune rising edges about three times as far as falling edges, so the
       detector's null of both edges leaves 4 to 5 ps at the sampled edge with 8 ps of bench skew.
     - serious
     - Transmission-gate switches in every fine and coarse cell, rise and fall tuning mismatch
       within 5 % of the correction, and the model uses the sampled edge's delay.
     - ``benches.blocks.qbuf`` prints rise and fall delay against code and their mismatch, and its
       sampled-edge table gives the model the delay of the T/H turn-off. The quad bench
       (``benches.quad``) measures the four T/H turn-off instants at every corner and skew of the
       sign-off.
   * - R2
     - A ladder centred on a fixed fraction of VDD sits up to 60 mV away from the CTLE output common
       mode, which gives the four-input comparator a 30 to 40 % gain error between its pairs.
     - serious
     - The string hangs from a replica of one CTLE output branch; center within 10 mV of the CTLE
       output common mode.
     - ``benches.blocks.ladder`` prints the difference at each corner. The offset bench drives the
       signal inputs at the CTLE's operating common mode and prints the difference with the
       fixed-seed mismatch (21.2 mV at tt, over the budget, listed as pending).
   * - R3
     - A self-synchronizing PRBS7 checker passes an all-zero stream, so a dead lane would pass.
     - serious
     - The lane compares decisions with the sent sequence at the one latency that matches, and the
       checker declares loss of lock on seven zeros.
     - ``tests/test_lane_measure.py`` (stuck and inverted decision streams count errors) and the
       prbs cases of ``tests/test_rtl.py`` (all-zero, all-one and 1010 words fail, one flipped bit
       counts three).
   * - R4
     - XOR(I, Q) against XOR(I, Qb) adds the gate's pin-to-pin delay difference into the null twice.
     - serious
     - Second product XOR(Q, Ib) with the earlier phase on the same pin, equal dummy loads.
     - ``benches.blocks.quad_detector`` prints the null at exact quadrature and at ±2 ps (0.28,
       0.41 and 0.13 ps at tt, ss_hot and ff_cold; ss_hot is over the 0.3 ps budget and pending).
   * - R5
     - A 5-bit fine bank with a 0.5 ps step reaches only 11.9 ps at ff_cold, so +8 ps plus mismatch
       exhausts the coarse cells.
     - serious
     - 6-bit fine bank, coarse step within 0.45 of the fine range, eight coarse cells, about 24 ps
       planned at ff_cold.
     - ``benches.blocks.qbuf`` prints step, fine range, coarse ratio and total range. The logic
       bench acquires at ±8 ps at every corner's figures, and its +60 ps case must end in a
       calibration failure.
   * - R6
     - The quad bench from reset runs past the run limit when both skews share one command.
     - serious
     - One run for each skew sign, detector trim on every decision, averagers started at their
       common mode.
     - ``benches.quad`` takes the skew through ``--skew-ps`` or the row's condition and prints its
       simulated ns and CPU seconds: 549 to 573 ns and 1542 to 1989 CPU-s a run at the three
       corners, with the trim deck at a 2 ps step.
   * - R7
     - During the detector comparator's trim the averagers still drive its inputs, so it trims away
       part of the skew.
     - serious
     - Switches at the detector outputs open during DETCAL.
     - The switches are in ``lane/quad_detector.sp``. The quad bench's trim codes at −8 and +8 ps
       are equal at each corner (+1 at tt and ff_cold, 0 at ss_hot).
   * - R8
     - The long-channel run level at ff_cold exceeds a 250 mVppd CTLE linear range.
     - serious
     - CTLE 1 dB range of at least 350 mVppd at every corner, and a large-signal CTLE transfer in
       the model.
     - ``benches.blocks.ctle`` prints the 1 dB compression point at each corner, and the model
       takes the CTLE's DC transfer from a sweep at the same corner.
   * - R9
     - The CPU plan left out repeated characterization, the lane's device count and the fault reruns.
     - minor
     - Offsets by a bench servo, split quad runs, lane without the lossless bulk delay.
     - The lane bench leaves out the bulk delay, every bench prints ``cpu_s``, and the offset servo
       costs about 20 CPU-s a comparator. A whole sign-off run's CPU is recorded in the datasheet.
   * - R10
     - No port could hold the T/H open during trim, so the CAL switch fought the CTLE.
     - serious
     - HOLD on clkbuf parks CK low and CKB high while the comparator clock runs.
     - ``tests/test_clocking.py`` checks HOLD, and the offset servo runs every comparator with HOLD
       parking its T/H. The slice transient with CAL on a live line is not built yet.
   * - R11
     - The CTLE's own offset, about 24 mV sigma at high boost, is seen by no trim.
     - serious
     - A 5-bit current DAC at the CTLE outputs, trimmed with the partner idle and after every mode
       change.
     - ``benches.blocks.ctle`` prints the DAC's step and range, and the logic bench's mode-change
       case checks that the DAC is retrimmed at the new boost.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - After a change from long to short mode, the CTLE offset is trimmed at the old boost, and the
       boost changes afterwards. The degeneration sets how much tail mismatch reaches the output,
       so the trimmed offset moves by about 8 mV against a 3 mV budget.
     - serious
     - The sequencer applies the new mode's boost before the CTLE offset trim and waits for it to
       settle. FFE and DFE presets stay in the preset step.
     - ``rtl/train_seq.sv`` applies the boost and waits 512 words before the offset trim. The logic
       bench's long → short → long case checks the retrim at each boost.
   * - S2
     - Training needs an idle partner for the CTLE offset trim and PRBS7 for the check, but nothing
       tells the partner when to change. A bench that watches the sequencer's state would pass
       while a real partner would not.
     - serious
     - The sequencer has outputs that request idle before the offset trim and PRBS7 before the
       check, each followed by a stated wait, under a time-out. The bench transmitter follows only
       these outputs.
     - ``rtl/train_seq.sv`` has ``partner_idle_req`` and ``partner_prbs_req`` with their waits and
       time-outs. The logic bench's partner follows only these, and its cases with a partner that
       never follows end in a partner time-out status.

Review of the first lane
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The CTLE's own offset is 21 to 27 mV sigma at high boost, and the first DAC reached only 1.6
       to 2.0 sigma, so a 60 mV draw at ff_cold left 13 mV after its last code.
     - serious
     - Sign and 5-bit DAC of unit current cells, one device a unit, about 4 mV a step. Both boosts
       share one degeneration resistor, so the offset does not move with the boost.
     - ``benches.blocks.ctle`` prints sigma over 40 seeded draws, range over sigma (4.96, 5.46 and
       4.78 at tt, ss_hot and ff_cold) and the fixed-seed residual after trim.
   * - L2
     - The long channel's main cursor was 131 to 143 mV, and in short mode nearly every sample
       clipped.
     - serious
     - DC gain lowered to 0.56 in both modes, with the boost capacitors alone setting the peaking.
       Main cursors 88 to 108 mV (long) and 92 to 118 mV (short) over the corners.
     - ``benches.blocks.ctle --main-cursor`` at each corner. The model prints the main cursor and
       the share of clipped codes for each mode.
   * - L3
     - A lane bit cost 12.5 CPU-s, and the full plan would pass CI's cut.
     - serious
     - Every bench prints ``cpu_s``. The lane decks use KLU. Model stages run side by side.
     - ``benches.klu_check`` at tt: 381 CPU-s with KLU against 486 without, edges within 0.005 ps,
       held values within 0.0001 mV, supply charge within 0.02 %. The CPU of a whole sign-off run
       is in the datasheet.
   * - L4
     - A slice's T/H keeps 5 % of its previous sample at ss_hot, which no FFE tap reaches.
     - minor
     - The model carries the T/H's tracking error.
     - The model bench measures the carry in the front end with four clocked slices (0.083 % at
       ss_hot, where a single T/H from a 1500 ohm source had given 5.1 %), and a second share, the
       kick that a slice's old charge gives the slice sampling next (1.44 % at ss_hot). The model
       applies both. ``eye_agreement`` at every corner (0.0, 0.7 and 2.8 % in the lane runs named
       in the datasheet).
   * - L5
     - ``channel/`` and ``model/`` imported the ngspice runner from ``benches/``.
     - minor
     - The runner, corners and mismatch moved to ``simulation/``.
     - ``grep -rn "from benches" channel model`` finds nothing.

Review of the amended plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The logic ran on the T/H clocks, which HOLD parks, so the trim froze with its time-outs. The
       trim read bubble-corrected counts, which an untrimmed neighbour corrupts.
     - serious
     - The logic's clocks are the quadrature buffers' outputs, and ``capture`` hands the raw
       comparator bits to ``trim_fsm``.
     - The logic bench's case that parks the T/H under HOLD with every +40 mV comparator at
       −45 mV. The planted logic fault reads the corrected bits and fails it.
   * - M2
     - The detector never sees Qb, so the Q chain's duty error reaches two spacings in full.
     - serious
     - Where the duty sigma over 40 seeds exceeds 0.3 ps, a duty trim closed by a detector pair
       that includes Qb.
     - ``benches.blocks.duty`` at ss_hot over 40 seeds: 1.29 ps (I against Ib) and 1.40 ps (Q
       against Qb). The duty trim is not built yet and is pending.
   * - M3
     - The model knew only the CTLE offset at code zero and the nominal DAC step, so the trained code
       could leave about 7 mV on the transistors.
     - serious
     - The block run measures every DAC bit and the sign at the fixed seed, and the model uses that
       table.
     - ``benches.blocks.ctle`` prints the table and the residual at the best code (−2.16, −0.06 and
       +0.29 mV), and the offset bench prints the CTLE offset before and after the RTL's trim.
   * - M4
     - The quad deck with real comparator clock loads costs 40 to 80 CPU-min a run.
     - serious
     - Comparator clock pins stood in for by their measured capacitance (1.72 fF at ff_cold), and
       the detector comparator trimmed in its own deck.
     - ``benches.quad`` measures the pin in the same command (1.36 to 1.80 fF). A run costs 1542 to
       1989 CPU-s with the trim deck at a 2 ps step, about 300 s less at the 5 ps step now used.
   * - M5
     - A sign-magnitude search can stop a whole step from the null, 1.2 ps at 2.5 mV/ps.
     - minor
     - Detector gain of at least 5 mV/ps at the comparator.
     - ``benches.blocks.quad_detector``: 6.11, 5.88 and 6.25 mV/ps at tt, ss_hot and ff_cold. The
       quad bench prints the detector comparator's trimmed offset in ps from a ramp after its own
       trim deck, at each corner and skew.

Review of the trained lane
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Benches shared results through ``build/cache``, so R7's check compared a code with itself,
       a bench printed CPU for runs it did not make, and a changed kit returned old figures.
     - serious
     - The cache is gone. Every bench runs every deck its figures come from, in its own run
       folder, and the CPU comes back from cheaper servo decks, sampled-edge tables, detector runs
       and a faster quadrature search.
     - Every bench prints ``cpu_s_STAGE`` for each stage it ran, in the clean-clone sign-off's logs.
       The quad bench prints the detector trim code from its own trim deck at each skew. The
       clean-clone sign-off of f3e67a5 took 77 minutes against 75, so CI's wall time stays pending
       with the quad cell's and the model stage's CPU.
   * - T2
     - The detector comparator sat at the averagers' 0.24 to 0.26 V common mode, so it took 285 ps
       at 1 mV at ss_hot and made no decision at ss_cold.
     - serious
     - A PMOS follower on each averager output and a matched one on the reference pair lift the
       comparator's inputs to the data comparators' common mode. DETCAL ties the followers'
       inputs to the averagers' common mode, so the trim covers their offset.
     - The ``detector_comparator`` bench and its ``detector_comparator_delay`` row at the three
       corners, ``benches.blocks.detector_comparator`` at the four crossings, and the quad bench at
       ss_cold at −8 and +8 ps (``make quad-ss-cold``: trim code +8 in both runs, 1.28 and 0.58 ps).
   * - T3
     - A retrain during steps 1 to 3 skipped the comparator trim and still ended trained.
     - serious
     - A start from the sequencer ends any running trim job and starts again from the first
       comparator.
     - The logic bench's ``request_during_training`` cases with a start in steps 1, 2 and 3 after
       every comparator drifted by +6 mV (worst comparator 0.57 to 0.85 steps from its trim, and
       2.88 to 2.98 steps with the earlier trim block).
   * - T4
     - Three checks of the logic bench could not fail: the parked-T/H check read the stand-in's
       state, the reset test looked only for X, and the 1024-bit check read the design's own
       counters.
     - serious
     - HOLD and CAL are checked at the logic's ports, every register's reset value is compared
       with the register table, and the decisions are compared with the partner's bits at the
       matched latency.
     - ``benches/logic/checks.py`` and the tests in ``tests/test_logic.py`` that show each check
       failing on a wrong input.
   * - T5
     - The model's pulse stopped 2 ns after it started, so PRBS7 hid about 16 % of ISI and the
       worst-case eye at tt was 35 mV smaller than the model gave.
     - serious
     - The pulse continues with the linear cascade of channel, CTLE and T/H from AC runs at the
       same corner. The model prints the worst-case eye, and the BER and phase margin over PRBS7
       and PRBS15, with the worse as ``ber_long`` and ``ber_short``.
     - ``tests/test_model_pulse.py`` (an exponential tail continued to its known sum, and a long
       tail whose worst-case eye is smaller than the PRBS7 eye by the known amount), and the model
       bench's ``worst_eye_mv``, ``ber_prbs7`` and ``ber_random`` at each corner.
   * - T6
     - The node shunt of 1 Gohm holds the floating bank and trim plates, so fitted capacitor values
       depend on a simulator option.
     - minor
     - A designed DC level for every switched plate, with the buffers' rework for the duty trim.
     - Not in this tree. The plate ties were built with the duty trim and gave the same qbuf figures
       with and without the shunt at tt (doc/failures/clocking-four-phase-not-taken.md).
   * - T7
     - The bias takes most of its current from a resistor to the supply, so the tails move with
       VDD.
     - minor
     - The constant-gm core carries the whole current.
     - ``benches.blocks.bias`` prints the resistor's share (78 to 86 %) and the current's supply
       sensitivity (1.38 to 1.53 % a percent). The fix is not built, and the row bias_constant_gm
       stays pending.
   * - T8
     - The word clock was an unnamed counter bit, and the raw trim word changed on the edge that
       raised it, so RTL and gates could sample different symbols.
     - minor
     - One named divider flop, ``word_clock`` in ``capture``, and the raw word loaded at word
       phase 3.
     - ``tests/test_rtl.py`` finds the flop by name after synthesis in yosys. The flow's SDC with
       the generated clock comes with the logic's flow.
   * - T9
     - The quadrature loop sees I, Q and Ib only, so the Q chain's duty error lands on the Ib–Qb
       spacing (4.55 ps with seed ``thalweg-rx-3`` at ss_hot).
     - serious
     - A duty trim in each buffer closed by a fall-to-fall detector, and search decisions on
       settled averages.
     - The search on settled averages is built (the fast averager below, U3). The duty trim is built
       with the four-phase detector but not in this tree
       (doc/failures/clocking-four-phase-not-taken.md), and duty_trim stays pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - U1
     - An XOR average sees the midpoint of a clock's rise and fall, so it misses a chain whose
       mismatch moves its two edges apart.
     - serious
     - Duty trims closed on the spacing between falling edges, run before the I–Q search.
     - Not in this tree. Toggles on each phase's falling edge feed the four-phase detector, which is
       built but not taken (doc/failures/clocking-four-phase-not-taken.md).
   * - U2
     - A divider cannot make the level shift without losing 45 % of the gain, and a follower a
       side adds 14 to 20 mV of offset that no trim sees if CAL shorts the comparator after it.
     - serious
     - A matched follower on the reference pair, and DETCAL tying the followers' inputs to the
       averagers' common mode, so the trim covers the followers.
     - The offset bench trims the detector comparator through its followers, and the quad bench
       prints the trimmed offset in ps at each corner and skew.
   * - U3
     - Settled decisions make the quad deck longer, not shorter, so the quad budget cannot hold
       with the quiet averager alone.
     - serious
     - A fast averager (DETFAST) for every search, switched to the quiet one for tracking, and
       budgets restated from measured rates. The cell still misses its 1,300 CPU-s after three
       recorded attempts (the fast averager, the trim deck's step, the quad deck's step and solver
       options), so the budget stands as pending with its best figure.
     - The quad bench's ``cpu_s`` by stage and its decision counts at every corner and skew; the
       datasheet's CPU table from the clean-clone sign-off.
   * - U4
     - If any mode request aborted the running job, a request in step 1 or 2 would leave
       comparators untrimmed.
     - serious
     - A start restarts training from the first comparator; a mode request in step 1 or 2 is held
       until step 3.
     - The logic bench's ``request_during_training`` cases with a mode request in steps 1, 2 and 3
       (worst comparator 0.88 to 0.91 steps from its trim).
   * - U5
     - Stopping the tail where one cursor falls below 0.1 % still drops about 5 % of the tail's sum.
     - minor
     - Stop on the remaining sum, with the closed-form remainder of a power law fitted to the
       tail's end.
     - ``tests/test_model_pulse.py`` (the power-law remainder in closed form, a tail that never
       settles), and the model bench's ``tail_remainder_share`` at each corner.

Review of the lane in both modes
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The sign-off's length depends on the machine by a factor of three, and the flow stood outside
       it. The same benches took 36.8 minutes on one 8-core machine and 110 on another, and declared
       inside, the flow started 18 minutes in and set the end of the specification check.
     - serious
     - The flow inside the sign-off, started among the first benches, with fewer cells and fewer
       pin-access violations. A short layout bench through global routing carries the layout fault.
       The lane's PRBS decks take a 5 ps step of their own once shown equal. Every time-out at twice
       the slowest run seen.
     - The flow bench is declared in ``signoff/thalweg.toml``, and its locked rows come first, so it
       started with the first benches in the clean-clone sign-off of a0abc22 and ended after 20
       minutes. Its CPU fell from 3,680 to 2,807 CPU-s on the same machine, not to half, and
       cpu_flow_bench stays pending. The layout bench (``benches/layout.py``) carries the layout
       fault. The lane's PRBS decks take a 4 ps step of their own, because 5 ps missed the eye
       criterion at ss_hot (doc/failures/lane-deck-step.md), and one deck a mode. That run ended
       SIGNOFF PASS in 56.4 minutes on 8 cores. The clean-clone sign-off of f9963c8 ended SIGNOFF
       PASS in 85.9 minutes on a slower 8-core machine, with the flow ending 39 minutes in.
   * - V2
     - The digital equalizer changes no decision on either channel. At tt the long-mode cursors
       beside the main one are under 4 mV against a 40 mV code, so the best presets are a plain
       slicer in both modes.
     - serious
     - After the first release, a reach study on the model that lengthens the twinax until the
       CTLE alone no longer closes the eye, and a third channel mode run on transistors. The
       datasheet says now why the presets are a slicer.
     - The datasheet's channel modes and presets sections, with the cursors from ``make presets``.
       The preset search keeps the slicer unless taps gain more than 0.3 LSB
       (``tests/test_model_equalizer.py``). The reach study and the third mode are not built; they
       come after the first release.
   * - V3
     - With seed ``thalweg-rx-8`` at ff_cold the T/H carry deck's operating point fails under
       ``.option klu``, so the model and lane benches give no figure.
     - serious
     - Each deck that uses KLU reaches its operating point on any seed.
     - A deck whose operating point fails under KLU runs again from the default solver's operating
       point (``simulation/kit.py``, doc/failures/klu-operating-point.md).
       ``tests/test_klu_operating_point.py`` runs the carry deck's operating point at ff_cold on
       ``thalweg-rx-8``. ``make model-seeds`` closed the model bench on ``thalweg-rx-1`` to
       ``thalweg-rx-5`` at the three corners, and on ``thalweg-rx-8`` at ff_cold. The lane bench has
       run on the named seed only, and lane_other_seeds stays pending.
   * - V4
     - The quadrature error misses 3 ps on further seeds (3.53 and 3.86 ps at ss_hot on
       ``thalweg-rx-13``), with the Ib–Qb spacing 3.5 ps long.
     - serious
     - The duty trims of the four-phase work.
     - Not in this tree. The duty trims are built but not taken
       (doc/failures/clocking-four-phase-not-taken.md), and duty_trim stays pending.
   * - V5
     - After the trim, comparators read 2 to 5 mV above what their untrimmed offset and code
       predict, because each code is decided with every neighbour at code 0.
     - minor
     - Find the shared node, then model the interaction or make a second trim pass with the
       neighbours at their codes.
     - Not built. It is planned for the first release, with the offset bench on the five seeds.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - A cap of 1.15 times the CPU of the run before cannot keep the slower machine inside CI's cut,
       and the 30-minute aim cannot be met by ordering.
     - serious
     - A whole run with the flow, the layout bench and its fault at no more than 0.8 times the
       earlier CPU on the same machine, never above 1.0 times; the aim restated as about 240
       CPU-minutes.
     - The clean-clone ``.ci/run`` of a0abc22 under ``time`` took 416.6 CPU-minutes, about 1.19
       times the same benches without the flow, the layout bench and its fault. After six recorded
       attempts (doc/failures/ci-wall-time.md), the last the simulator slots, the clean-clone
       ``.ci/run`` of f9963c8 took 616.0 CPU-minutes on a machine that takes about 1.54 times the
       CPU for the same decks, about 1.14 times the same benches without them there (an estimate
       through that factor). The budget is missed, and cpu_whole_run stays pending with that
       figure. The datasheet's simulation cost gives each bench's CPU by stage from that run.
   * - W2
     - A quad cell started from codes trained on the model saves almost nothing once the cell
       makes its own tables, and reads its figure on the fast averager.
     - serious
     - The trained start is not a cut. A quad cell gets cheaper only through fewer or shorter
       decisions on transistors.
     - The quad bench's ``cpu_s`` by stage in the clean-clone sign-off. No trained start was built,
       and cpu_quad_cell stays pending.
   * - W3
     - A fall-to-fall latch detector has half the XOR detector's gain, so a comparator a full trim
       step from its null leaves 1.1 ps on each duty pair.
     - serious
     - Chop each duty detector, or give it four times the gain ahead of its comparator, and print
       each duty detector's offset in ps.
     - Not in this tree. The chop built with the four-phase detector changes the sign of the
       comparator's offset and the duty pairs' toggle delays only (detector block run at tt,
       doc/failures/clocking-four-phase-not-taken.md).
   * - W4
     - The stock global router stops on overflow, so a layout bench through global routing gives
       zero or no figure, and a slack row mostly catches a cut clock period.
     - serious
     - The layout bench allows congestion, so overflow is a figure, and the layout fault is a slip
       in the design's own flow configuration that the bench catches while it ends normally.
     - The layout bench (``benches/layout.py``) allows congestion and prints the overflow. On a
       patched copy the fault layout_track_share_inverted raised the overflow from 0 to 142 while
       the bench ended normally, and the fault check of the clean-clone sign-off counts it.
   * - W5
     - A sign-magnitude CTLE offset DAC that sinks from one output only would lower the output
       common mode by half the corrected offset.
     - not accepted
     - None. The built DAC pushes into one output and pulls from the other, with push and pull
       devices ratioed so the two currents match, so the correction leaves the common mode in place.
     - The offset bench prints the ladder-to-CTLE common-mode difference at the trained DAC code.

Review of the whole sign-off
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - X1
     - The quadrature row misses 3 ps at ss_hot on two held-out dies (3.40 and 3.60 ps at −8 ps),
       once because the I–Q loop nulls its XOR products with the falling-edge spacings 5.5 ps apart,
       once because the Ib–Qb spacing carries a duty error that no loop sees.
     - serious
     - Every loop on falling edges: toggles on each phase's fall feeding the XOR/XNOR detector, the
       parity of the four toggles for the fine code, I–Ib and Q–Qb pairs for two duty trims, chopped.
     - Not in this tree. Built, with ``make quad-seeds`` for the five-seed sweep, but not taken
       (doc/failures/clocking-four-phase-not-taken.md); duty_trim stays pending.
   * - X2
     - The model and lane benches stop at ss_hot on a held-out die, because the detector's settling
       fit returns its grid's smallest time constant when the averagers start near their final value.
     - serious
     - A settling read that holds for a settled start, with a test of one.
     - ``settled_value`` in ``benches/blocks/quad_detector.py`` takes the mean of the last four
       periods when the fitted amplitude is within the residuals' spread or the best time constant is
       the grid's shortest, and refuses when those periods move by more than 0.2 mV; tests of a
       settled start, a start settled before the first mean and a drift beyond the grid. The
       detector stage alone at ss_hot gave 6.061 mV/ps and +0.138 ps on ``thalweg-rx-1`` and
       6.037 mV/ps and +1.015 ps on ``thalweg-rx-2`` (schematic, ``detector_figures`` at 83be9e8).
       The die of the finding is not named in the project, so it was not rerun.
   * - X3
     - Two more searches would add about 3,500 CPU-s to the six quad cells, and CI on the slower
       machine would pass 90 minutes.
     - serious
     - The duty searches decide in the same words as the fine search, bit by bit.
     - Not in this tree. The built loop searches all three codes in the same decisions, but the
       ff_cold, +8 ps cell took 3,364 CPU-s before it failed, against 1,062 for the whole cell on the
       landed design on the same machine.
   * - X4
     - On the held-out dies the lane at tt closes both modes and the offset bench at ss_hot gives
       6.03 mV after the trim (worst of 28).
     - none
     - V3's restart stands.
     - Not rerun here. ``make lane-seeds`` and ``make offset-seeds`` are not built yet, and
       lane_other_seeds stays pending.
   * - X5
     - The pending row track_hold_bandwidth states 4.28 GHz at ss_hot but no budget.
     - minor
     - Give the number that the model's carry assumes, or drop the row.
     - Not done. The row stays pending as it is.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Y1
     - Adaptation placed after the CTLE trim runs on an idle line, where no tap can reach a value that
       changes a decision.
     - serious
     - Ask the partner for PRBS7 before adaptation and adapt against the locked checker's reference.
     - Not built. Adaptation comes after the first release.
   * - Y2
     - The FFE post tap and the DFE tap move in lockstep, many tap values give the same decisions, and
       clipped codes push the side taps toward zero.
     - serious
     - Adapt the DFE tap with the post tap at its preset, skip clipped codes, and judge by the model's
       BER and worst eye and by agreement with the model's LMS.
     - Not built. Adaptation comes after the first release.
   * - Y3
     - An agreement taken on the equalized eye in tap units is quantized by a whole code step.
     - serious
     - Agree on each held value's distance in mV from its threshold, with the count of differing
       codes beside it.
     - Not built. It goes with the reach mode.
   * - Y4
     - A third lane deck at every corner adds 40 to 48 CPU-minutes on the slower machines.
     - serious
     - Pay for the deck with cuts first, and run it at tt in CI until then.
     - Not built. It goes with the reach mode.
   * - Y5
     - A flash-range rule checked at tt alone misses short mode, whose main cursor is 136 mV at
       ss_hot, and a ladder scaled on a mode change leaves every comparator trimmed at its old
       threshold.
     - serious
     - The main cursor within 100 mV ± 25 % at every corner in every mode, and a mode change that
       moves the ladder reruns the comparator trim.
     - Not met. main_cursor_short stays pending with two recorded attempts.
   * - Y6
     - A release that must end SIGNOFF PASS cannot carry a row out of reach.
     - minor
     - A release ends SIGNOFF PASS, or OPEN with only rows out of reach, whose ``out_of_reach``
       entries the lock's owner writes.
     - No release is cut yet.
   * - Y7
     - The source tree gave no home to the shared cocotb harness and left out tests/, signoff/ and
       scripts/.
     - minor
     - measure/cosim/ for the harness, and the three folders listed.
     - Not done. The tree keeps its present layout.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Z1
     - Chopping with one-bit decisions only makes a dead band as wide as the comparator's offset, and
       a swap behind the toggles never reaches their own mismatch.
     - serious
     - One search in each chop state, the swap ahead of the toggles and at the comparator together,
       and the mean of the two codes held.
     - Not in this tree. Built, but the swap of I with Ib and Q with Qb leaves the gates' and
       averagers' offsets unchopped, and the output swap behind the followers turns their offsets with
       the signal, so both quad cells run failed in chop state 1
       (doc/failures/clocking-four-phase-not-taken.md).
   * - Z2
     - A fine pair of I–Q against Q–Ib moves with every trial step of the Q duty search.
     - serious
     - The fine code from the parity of the four toggles, which a symmetric duty step does not move.
     - Not in this tree. Built as the parity pair of the four-phase detector.
   * - Z3
     - A duty pair at 2 GHz through averagers sized for 4 GHz has 7.9 times the ripple.
     - serious
     - One more pole on the duty averagers and tracking on the quiet averager.
     - Not in this tree. Built with a fourth pole; the quiet ripple read 0.004 mV at tt and 0.001 mV at
       ss_hot, and ff_cold was not run.
   * - Z4
     - An XNOR fed from an inverted toggle output nulls half an inverter delay from half a period.
     - serious
     - Complements built symmetric, with XOR plus XNOR printed in ps.
     - Not in this tree. Built, with XOR plus XNOR of −0.30, +1.09 and −0.08 ps at tt (fine, duty I,
       duty Q).
   * - Z5
     - Stepping on pairs of decisions, a search again after a coarse move, a stop only on a turn and
       two more trim decks make a cell cost 3,100 to 3,400 CPU-s.
     - serious
     - A search a chop state, one deck that trims every detector comparator, a stop on a turn or four
       decisions that hold, and the cell at most 1.5 times today's.
     - Not in this tree. Built, but the ff_cold, +8 ps cell took 3.2 times the landed cell on the
       same machine before it failed.
   * - Z6
     - A fine pair of XOR outputs averages near a quarter of VDD, twice the level shift of the duty
       pairs.
     - minor
     - The parity pair, at half VDD with the duty pairs.
     - Not in this tree. Built; every pair's averagers sit at 0.322 to 0.324 V at tt.
   * - Z7
     - An out-of-step toggle inverts its pairs' sense, and no decision can tell.
     - minor
     - Latch the four toggles once after release and compare them with the expected pattern.
     - Not in this tree. Built in the logic, with a status code of its own and a cocotb case with a
       toggle released out of step (model).
