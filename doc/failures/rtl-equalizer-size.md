# Equalizer synthesized to 12,600 cells

The first equalizer passed its testbench but Yosys mapped it to 12,652 generic cells, more than 90 % of the data path. It multiplied each 6-bit tap by the level 2c - 7 as a 12-bit by 12-bit product, 48 times a word, and Yosys built a general multiplier for each. The level only takes eight values, so we now form the product as -7 times the tap plus twice the tap for code bit 0, four times for bit 1 and eight times for bit 2. This brought the equalizer to about 6,800 cells with the same results on every test vector. A version built from -7 (pre + main + post) and one product per code came out larger (8,700 cells) and was dropped. We then also removed the register stage between the FFE and the DFE comparisons, which saves one word of latency and brings the equalizer to 6,250 cells. The flow's slack has yet to confirm that the merged stage fits the 2 ns word cycle at the slow corner.
