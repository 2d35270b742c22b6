# Lane: unpowered behind a long instance line

The first lane with transistor clock buffers gave no clock edges at all, although each buffer
switched on its own bench. The supply source delivered no current, and the operating point listed
a node named `{vdd}` inside the lane.

ngspice 45 mishandles an instance line of 100 or more nodes when one of the nodes has the name of
a parameter: the lane's supply net VDD was taken for the parameter vdd, and every device of the
lane hung on a new, floating node. A subcircuit with 99 ports, or a supply net with another name,
works.

The lane bench now names the supply net `vsupply`. The cells keep their VDD ports, since their
instance lines are short.
