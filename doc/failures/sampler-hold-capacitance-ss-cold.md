# Hold capacitance run failed at ss_cold

The crossed-corner run of `benches.blocks.track_hold` at ss_cold stopped in the hold-capacitance deck: the operating point failed with "timestep too small" at the T/H input node. In that deck the switch is open, so the hold node is held only by leakage, and at −40 °C on the slow process there is too little of it for the solver. The lane decks met the same trouble at ff_cold. The deck now takes the lane decks' 1 Gohm node shunt. Beside the hold node's 10 kohm at 1 GHz it moves the capacitance reading by about one part in 100,000.
