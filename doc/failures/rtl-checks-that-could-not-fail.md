# RTL: three bench checks that could not fail

The review of the trained lane found three checks of the logic bench that passed whatever the logic did. The parked T/H check compared the stand-in lane's held sample with itself while HOLD was asserted, but the stand-in only moves that sample with HOLD low, and the check stopped at the first word without HOLD. The reset test only looked for unknown values, so the register table could say that every register resets to 0 while QUADRATURE reads 0x000F0F20 and OFFSETS 0x00010000. The 1024-bit check read the logic's own checker counters and never looked at the bits on the line.

The checks now read what the logic drives and what the partner sent. HOLD and CAL are taken at the logic's ports on every word. The reset test reads each register at the first word clock after its own reset and compares it with the Reset column of the register table, which now gives the true values. The decisions of the PRBS7 step are compared with the partner's bits at the latency where they agree. The checks live in `benches/logic/checks.py`, apart from cocotb, and `tests/test_logic.py` feeds each of them a wrong input that must fail.
