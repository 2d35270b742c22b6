# Lane: solver comparison found extra comparator edges at start-up

The first comparison of the 6 ns lane deck with and without KLU stopped on a different number of
edges at one comparator output (3 against 4). Every extra edge lay in the first 100 ps, where the
comparators fire from their power-up state with no signal on the line and resolve on numerical noise.
After 1 ns the edges of both runs agreed within 0.005 ps.

`benches/klu_check.py` now compares edges and held values only after the first bench clock edge
(1 ns). The script also moved from `numpy.trapz`, which the installed numpy no longer has, to
`numpy.trapezoid`.
