Design review findings
======================

The plan went through a review before design work, from the requirements and the plan alone, by
hand calculation and without simulation. Each finding below names a failing case and the fix that
the plan now carries. The last column names the run or test that covers the finding in this tree,
or says that the part it concerns is not built yet. The second table holds the cases of a second
reading of the plan. Both cases concern the training sequencer, which is not built yet, so neither
has been simulated.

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
     - ``benches.blocks.qbuf`` prints rise and fall delay against code and their mismatch. The quad
       bench that measures the T/H turn-off instants is not built yet.
   * - R2
     - A ladder centred on a fixed fraction of VDD sits up to 60 mV away from the CTLE output common
       mode, which gives the four-input comparator a 30 to 40 % gain error between its pairs.
     - serious
     - The string hangs from a replica of one CTLE output branch; center within 10 mV of the CTLE
       output common mode.
     - ``benches.blocks.ladder`` prints the difference at each corner. The offset bench is not
       built yet.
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
     - Not built yet (quad_detector).
   * - R5
     - A 5-bit fine bank with a 0.5 ps step reaches only 11.9 ps at ff_cold, so +8 ps plus mismatch
       exhausts the coarse cells.
     - serious
     - 6-bit fine bank, coarse step within 0.45 of the fine range, eight coarse cells, about 24 ps
       planned at ff_cold.
     - ``benches.blocks.qbuf`` prints step, fine range, coarse ratio and total range. The model case
       at ff_cold is not built yet.
   * - R6
     - The quad bench from reset runs past the run limit when both skews share one command.
     - serious
     - One run for each skew sign, detector trim on every decision, averagers started at their
       common mode.
     - Not built yet (quad bench).
   * - R7
     - During the detector comparator's trim the averagers still drive its inputs, so it trims away
       part of the skew.
     - serious
     - Switches at the detector outputs open during DETCAL.
     - Not built yet (quad_detector).
   * - R8
     - The long-channel run level at ff_cold exceeds a 250 mVppd CTLE linear range.
     - serious
     - CTLE 1 dB range of at least 350 mVppd at every corner, and a large-signal CTLE transfer in
       the model.
     - ``benches.blocks.ctle`` prints the 1 dB compression point at each corner. The model's
       large-signal transfer is not built yet.
   * - R9
     - The CPU plan left out repeated characterization, the lane's device count and the fault reruns.
     - minor
     - Offsets by a bench servo, split quad runs, lane without the lossless bulk delay.
     - The lane bench leaves out the bulk delay and logs its CPU seconds. A whole sign-off run's CPU
       is recorded in the datasheet.
   * - R10
     - No port could hold the T/H open during trim, so the CAL switch fought the CTLE.
     - serious
     - HOLD on clkbuf parks CK low and CKB high while the comparator clock runs.
     - ``tests/test_clocking.py`` checks HOLD. The slice transient with CAL on a live line is not
       built yet.
   * - R11
     - The CTLE's own offset, about 24 mV sigma at high boost, is seen by no trim.
     - serious
     - A 5-bit current DAC at the CTLE outputs, trimmed with the partner idle and after every mode
       change.
     - ``benches.blocks.ctle`` prints the DAC's step and range. The trim sequence is not built yet.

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
     - Not built yet (train_seq). The rule is in the pending row for the sequencer.
   * - S2
     - Training needs an idle partner for the CTLE offset trim and PRBS7 for the check, but nothing
       tells the partner when to change. A bench that watches the sequencer's state would pass
       while a real partner would not.
     - serious
     - The sequencer has outputs that request idle before the offset trim and PRBS7 before the
       check, each followed by a stated wait, under a time-out. The bench transmitter follows only
       these outputs.
     - Not built yet (train_seq). The rule is in the pending row for the sequencer.
