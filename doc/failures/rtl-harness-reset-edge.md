# RTL: reset that never fell in the cocotb harness

The first training run in the cocotb harness stopped after 6 ns with every output of the logic unknown. The harness declared `rst_n` with an initial value of 0, so no falling edge ever reached the asynchronous resets and no flop was cleared. We now leave `rst_n` undeclared at time zero and drive it low from an initial block, so the reset sees a falling edge. The Icarus reset test of the whole logic (`tests/rtl/logic_reset_tb.sv`) drives reset the same way and counts every unknown output.

A second effect showed up in the same harness. A register write in the first word clocks after reset was lost, because the register block leaves reset two word clocks after the data path. The bench now writes the mode until it reads back.
