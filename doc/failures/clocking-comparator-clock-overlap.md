# Clocking: comparator clock overlapped the switch clock

The first clock buffer made CKCMP as NOR(CKIN, CK) followed by two inverters, which delays its rise until CK has fallen but not its fall. On a rising CKIN, CK rose after a NAND, a pass gate and an inverter while CKCMP fell after the NOR and two inverters, so both were high for a few ps. The clkbuf transistor test in tests/test_clocking.py caught it at tt. The switch clock's NAND now also takes the buffered comparator clock (fire_b), so CK can rise only after CKCMP has started to fall. The two clocks now form a non-overlapping pair, with about 15 ps between CKCMP falling and CK rising at tt (benches/blocks/clkbuf.py, schematic).
