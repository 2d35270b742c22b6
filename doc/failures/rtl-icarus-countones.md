# RTL: $countones of a variable part-select in Icarus

The trim_fsm testbench reported two CAL bits in slice 0 although the printed CAL word had exactly one bit a slice. Icarus 13 returns a wrong count for `$countones(cal[7 * k +: 7])` when k is a loop variable (11 for a one-hot group in a small test). The testbench now copies each slice's group into a 7-bit variable and counts that. The RTL uses no `$countones` on a variable select, and prbs.sv counts whole vectors only.
