# Capture retiming failed setup at the slow corner

The first capture block passed its testbench but failed setup in a pre-layout timing run (Yosys mapped to the ASAP7 RVT slow libraries, OpenSTA with ideal clocks). Slice 3's word, caught on the fall of ck[1], went through bubble correction and the 7-bit count into the group register on slice 0's next fall, 375 ps later, and missed by 113 ps. The count alone took about 300 ps there. Slice 1's word, caught on the fall of ck[3] and moved on slice 0's fall 125 ps later, missed by 1.4 ps with no logic in the path at all, because the reset flop's clock-to-output delay is about 85 ps. We now move slice 1 on the fall of ck[2] (375 ps), keep the majority gates out of the 250 ps paths, and count the ones in two register stages. In the same run the comparator inputs now keep 75 ps of slack, every retiming and counting path at least 120 ps, and the word clock domain more than 350 ps. What is left is the unbuffered fan-out of the deserializer's load enable and of the reset, which the flow's buffering must fix.
