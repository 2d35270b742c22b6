# Trim range short at ff_cold

The first trim sizing held 81 mV of range at tt but only 64 mV at ff_cold and gave 3.4 mV steps at ss_hot, with every corner simulated at a 0.45 V input common mode. A capacitive trim moves the threshold in proportion to the input pair's current over its transconductance, which rises with temperature, so the trim gain spread over the corners is wider than the window the budget leaves (steps of at most 3 mV and 31 of them reaching 75 mV allow a spread of 1.24). We now drive each corner at the CTLE's own output common mode (0.43 V at ss_hot, 0.46 V at tt, 0.49 V at ff_cold), which narrows the spread because the higher supply also raises the common mode, and we tuned each capacitor until the steps at ss_hot sat within a few percent of each other. With stiff sources on the inputs that left 76.3 mV of range at ff_cold and steps of at most 2.96 mV at ss_hot. Behind a real T/H the trim gain drops by a few percent more at ff_cold than at ss_hot. We have not yet separated the two likely causes, kickback onto the hold node and the T/H pedestal, which puts the hold node's common mode 8 to 19 mV below the taps. The block run ends at 72.1 mV of range at ff_cold (ss_hot: 2.93 mV largest step), so the range budget is still missed there by 3 mV.

We then moved the bank's weight from the least significant bit toward the upper bits. The block run showed that the largest step at ss_hot sat at the bottom of the range (codes 0 to 1 and 7 to 8), while codes 15 to 16 and the top of the range stepped less, so scaling every capacitor alike would have pushed the bottom steps past 3 mV first (the 4 % scaling estimated in the datasheet gave 3.06 mV). The extra capacitors went from 0.170, 0.268, 0.445, 0.804 and 1.502 fF to 0.1712, 0.2814, 0.4673, 0.8379 and 1.5719 fF, which is the LSB 4 % down, bits 3 and 4 about 0.5 % down, and the whole bank 5 % up, with the home ratio of 1.45 kept. `python3 -m benches.blocks.strongarm` on a trial copy of the cell gave a largest step of 2.93 mV at ss_hot (range ±89.8 mV) and a range of ±75.7 mV at ff_cold (largest step 2.39 mV), so both budgets are met with little margin. The steps are measured at nine code pairs, so a pair outside them could still step a little more.
