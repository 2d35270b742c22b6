# Capture testbench found no alignment

The first run of the capture and deserializer testbench reported that no valid word matched the sent codes, although the printed word was plainly symbols 16 to 31 of the sequence. The search loop declared its flag as `bit found = 1;` inside a `for` loop in an `initial` block. Such a variable is static in Icarus, so the initializer ran once at time zero and the flag stayed 0 after the first mismatch. Icarus does warn about this ("Static variable initialization requires explicit lifetime"). We now declare such variables without an initializer and assign them on the next line, and the benches compile without that warning.
