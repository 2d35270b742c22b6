# Front end: floating node behind the boost capacitor

At low boost the node between each boost capacitor and its open switch had no DC path. At ff_cold the leakage is so small that the operating point failed ("timestep too small", trouble with node padp) in the CTLE low-boost run. We added a 2-fin switch that ties that node to its pair source whenever BOOST is low. It carries no current in operation and only gives the node a defined DC level.
