# Operating point failed at ff_cold with the trim bank

With the bottom-plate trim bank, a deck of seven comparators failed at ff_cold before the first time step ("timestep too small", every node NaN), while each comparator alone and every deck at tt and ss_hot ran. The floated bottom plates and the sign nodes of the trim bank have no DC path except the leakage of off PMOS switches, which at -40 C is too small to define them, so the matrix became singular once the deck was large enough. The simulator's shunt option fixed it at 1 Gohm to ground but not at 1 Tohm, which pointed at those nodes. We gave every plate and sign node of the bank 1 Gohm to VDD inside the cell, so any deck that holds it converges without options. With 2 fF on a plate the time constant is microseconds, so a floated plate still floats during a decision.
