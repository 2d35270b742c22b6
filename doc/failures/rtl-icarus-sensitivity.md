# Icarus warnings on bit selects in always_comb

Icarus printed "sorry: constant selects in always_* processes are not fully supported" for the FFE and for both PRBS loops, which unrolled a shift register inside `always_comb` and read single bits of a variable that the same block writes. The simulation results were right, but the warnings would bury real ones in every test log. We rewrote those loops as generate blocks of continuous assignments over a chain of intermediate values (`gen_chain`, `history_chain`, `filled_chain`), and counted bits with `$countones`. Icarus and Verilator now build the data path without warnings.
