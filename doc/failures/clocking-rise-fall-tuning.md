# Clocking: one tuned node tuned rising and falling edges differently

The first quadrature buffer had one tuned node per side, after the first inverter. In an exploratory ngspice sweep (schematic, 15 fF base load and 10 fF added, 16 to 20 fin drivers) the rising and falling output edges moved by different amounts per fF: -18 % at ss_hot and +16 % at ff_cold for the fin ratio that was best at tt. A falling tuned edge is set by the NMOS and a rising one by the PMOS, and their ratio moves with temperature, so no fixed fin ratio met the 5 % of review finding R1 at every corner. Cross-coupled inverters on the tuned nodes did not help (still -11 to -13 % at ss_hot). We now tune two nodes in series on each side with the same bank, so every edge falls on one node and rises on the other. The same sweep then gave -3 to +1 %, and benches/blocks/qbuf.py prints the figure for the finished cell.
