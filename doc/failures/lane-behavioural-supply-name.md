# Behavioural cells: the supply node read as the supply parameter

The first behavioural lane did not reach an operating point, and a node named `{vdd}` showed up
in the matrix. Once that was fixed by a divider in place of a controlled source, the behavioural
clock buffers still gave 0 V.

ngspice's parameter substitution replaces the word `vdd` inside controlled-source lines and
behavioural expressions with the parameter of the same name, so `V(VDD)` became the voltage of a
node that does not exist, and a controlling node VDD became a new node.

The behavioural cells now use the parameter `vdd` directly in their expressions, and the
termination's center tap comes from a resistive divider. The transistor cells are not affected,
because their supply appears only as a device terminal.
